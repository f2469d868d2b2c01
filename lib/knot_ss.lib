library (knot_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  operating_conditions (knot_ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : knot_ss;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
    index_2 ("0.0186, 0.6408, 2.5074");
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_power_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
  }
  cell (knot_maj3_1) {
    area : 50.8032;
    cell_leakage_power : 905.616;
    leakage_power () {
      when : "!A&!B&!C";
      value : 582.674;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 751.427;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 735.459;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 1096.5;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 751.994;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 1242.69;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 1395.32;
    }
    leakage_power () {
      when : "A&B&C";
      value : 688.856;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00610161;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00258723, -0.00269252, -0.00272297, -0.00273454, -0.00274413"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00283422, 0.00282539, 0.00282907, 0.00283152, 0.00283386"
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00749617;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.0025546, -0.00261612, -0.00263128, -0.00263631, -0.00264067"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00289549, 0.00290692, 0.00290943, 0.00291079, 0.0029115"
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00341783;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-6.22997e-05, -7.2669e-05, -6.91557e-05, -6.75028e-05, -6.55697e-05"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00131841, 0.00132618, 0.00132758, 0.00132808, 0.00132857"
          );
        }
      }
    }
    pin (VGND) {
      direction : inout;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.156939, 0.266552, 0.446677, 0.944575, 1.46273", \
          "0.225928, 0.33545, 0.515765, 1.01367, 1.53272", \
          "0.379867, 0.496319, 0.677078, 1.17494, 1.69408", \
          "0.507338, 0.638776, 0.820765, 1.31903, 1.83777", \
          "0.669921, 0.826705, 1.01408, 1.51324, 2.03198"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0402106, 0.170128, 0.424601, 1.13759, 1.88161", \
          "0.0402442, 0.17014, 0.424175, 1.13645, 1.8793", \
          "0.0497154, 0.172968, 0.424504, 1.13695, 1.87921", \
          "0.0644343, 0.181996, 0.426913, 1.13763, 1.88015", \
          "0.0894587, 0.206249, 0.435392, 1.13879, 1.88225"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.195968, 0.304774, 0.462248, 0.888371, 1.32576", \
          "0.250267, 0.358956, 0.516411, 0.942473, 1.38115", \
          "0.385673, 0.500235, 0.658781, 1.08481, 1.52541", \
          "0.503058, 0.629015, 0.789826, 1.2168, 1.65793", \
          "0.656792, 0.803439, 0.969521, 1.39695, 1.83948"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0446422, 0.148478, 0.346539, 0.913478, 1.50518", \
          "0.0445977, 0.148465, 0.346495, 0.913278, 1.50651", \
          "0.0524353, 0.152725, 0.34812, 0.913311, 1.50564", \
          "0.0676808, 0.16565, 0.352854, 0.91592, 1.5069", \
          "0.0925902, 0.191978, 0.366505, 0.918924, 1.50936"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.160298, 0.272637, 0.452468, 0.951639, 1.46995", \
          "0.225638, 0.337629, 0.517716, 1.01565, 1.53501", \
          "0.375187, 0.492778, 0.674539, 1.17394, 1.69273", \
          "0.503328, 0.63419, 0.816727, 1.31712, 1.83583", \
          "0.671274, 0.82859, 1.01284, 1.51389, 2.03384"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0407798, 0.17028, 0.424691, 1.1381, 1.88003", \
          "0.0406533, 0.170098, 0.424472, 1.13801, 1.8801", \
          "0.0532564, 0.176425, 0.425278, 1.1363, 1.8813", \
          "0.0711683, 0.187961, 0.430002, 1.13835, 1.88177", \
          "0.097369, 0.215432, 0.441538, 1.14198, 1.88555"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.208168, 0.317152, 0.474678, 0.900867, 1.33822", \
          "0.259768, 0.368451, 0.525909, 0.95196, 1.39045", \
          "0.415671, 0.531154, 0.689854, 1.11589, 1.55625", \
          "0.543473, 0.671263, 0.832541, 1.26146, 1.70266", \
          "0.703985, 0.855025, 1.02016, 1.44926, 1.89371"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0461259, 0.149869, 0.346756, 0.913613, 1.50501", \
          "0.0458975, 0.149902, 0.346453, 0.91331, 1.50524", \
          "0.0553613, 0.160797, 0.349371, 0.913679, 1.50499", \
          "0.0715485, 0.175002, 0.360573, 0.917185, 1.50695", \
          "0.0967759, 0.202795, 0.377783, 0.922925, 1.51299"
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.131038, 0.240638, 0.420855, 0.91857, 1.43718", \
          "0.19364, 0.302887, 0.483177, 0.981246, 1.5003", \
          "0.336188, 0.45374, 0.634633, 1.13312, 1.65173", \
          "0.448027, 0.580651, 0.761901, 1.2607, 1.77979", \
          "0.592075, 0.7543, 0.940042, 1.43795, 1.95705"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0426828, 0.169647, 0.422721, 1.13523, 1.87888", \
          "0.0431282, 0.169631, 0.42271, 1.13607, 1.88025", \
          "0.0645191, 0.176481, 0.424208, 1.13667, 1.87938", \
          "0.0880315, 0.188957, 0.427686, 1.13773, 1.87971", \
          "0.121253, 0.218037, 0.437509, 1.13934, 1.88029"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.160718, 0.269934, 0.426901, 0.850273, 1.28703", \
          "0.217941, 0.327011, 0.484107, 0.907786, 1.34554", \
          "0.358963, 0.475526, 0.635196, 1.05885, 1.49815", \
          "0.466522, 0.598028, 0.761285, 1.18687, 1.62625", \
          "0.599654, 0.758816, 0.930983, 1.35683, 1.79879"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0480303, 0.150319, 0.344587, 0.909801, 1.50256", \
          "0.0482139, 0.150459, 0.344601, 0.909648, 1.50256", \
          "0.0664644, 0.159477, 0.348223, 0.910188, 1.50292", \
          "0.0886066, 0.174666, 0.356149, 0.913567, 1.50329", \
          "0.119946, 0.205041, 0.370488, 0.917614, 1.50585"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0043374, 0.00456249, 0.00458262, 0.00446908, 0.00342461", \
          "0.00413728, 0.00434541, 0.00437629, 0.00426852, 0.0033314", \
          "0.00413566, 0.00425839, 0.00430391, 0.00422109, 0.00353346", \
          "0.00445776, 0.00451633, 0.00454161, 0.00444938, 0.00403888", \
          "0.00558126, 0.00549313, 0.00550807, 0.00539223, 0.00518948"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0144588, 0.0146936, 0.0147795, 0.0148092, 0.0149657", \
          "0.0142789, 0.0145069, 0.0145888, 0.014624, 0.0149007", \
          "0.0142907, 0.0144358, 0.0145353, 0.0145964, 0.0149661", \
          "0.0146468, 0.0146975, 0.0147876, 0.014863, 0.0151443", \
          "0.0158917, 0.0157956, 0.0158452, 0.0159238, 0.0160267"
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00448804, 0.00474312, 0.00475448, 0.00462969, 0.0036125", \
          "0.00395682, 0.00417202, 0.00420223, 0.00409851, 0.00317908", \
          "0.00386152, 0.0039773, 0.00402462, 0.00395015, 0.00327705", \
          "0.00428691, 0.004324, 0.00434586, 0.00424602, 0.00384048", \
          "0.00561007, 0.00548705, 0.0054896, 0.00540481, 0.00517989"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0144629, 0.0147213, 0.0147772, 0.014801, 0.0149655", \
          "0.0139223, 0.0141548, 0.0142328, 0.0142605, 0.0145395", \
          "0.0139195, 0.0140527, 0.0141495, 0.0142095, 0.0145801", \
          "0.0144013, 0.0144315, 0.0145164, 0.0145877, 0.0148684", \
          "0.0158354, 0.0157054, 0.0157483, 0.0158196, 0.0159256"
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00450785, 0.00474413, 0.00474524, 0.00462541, 0.00365642", \
          "0.00425373, 0.00444347, 0.00447209, 0.00437426, 0.00350215", \
          "0.00451452, 0.00459566, 0.00462063, 0.00454487, 0.0039614", \
          "0.00527159, 0.00525977, 0.00527718, 0.00516513, 0.00479483", \
          "0.00709506, 0.00690019, 0.00688962, 0.00680487, 0.00661328"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0107683, 0.0110159, 0.0110789, 0.011096, 0.0112297", \
          "0.010516, 0.0107318, 0.0108107, 0.0108474, 0.0110949", \
          "0.0108123, 0.0109078, 0.0109989, 0.0110662, 0.0114088", \
          "0.0115534, 0.0115327, 0.0116031, 0.0116736, 0.0119326", \
          "0.01332, 0.0131223, 0.0131403, 0.0132081, 0.0132963"
          );
        }
      }
    }
  }
  cell (knot_rdff_1) {
    area : 135.475;
    cell_leakage_power : 1452.86;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 2101.04;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 1510.12;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 2833.5;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 1364.63;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 2583.29;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 1971.93;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 2720.53;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 1748.41;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 245.959;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 249.45;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 50.9573;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 54.4427;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00959541;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.428414, 0.838906, 1.54475"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.158672, 0.551281, 1.01374"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.000432256, -0.000651327, -0.000256338, 0.000538075, 0.00242489"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0109017, 0.0106848, 0.0110455, 0.0118054, 0.0136318"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00555421;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.143531, 0.320234, 0.563281", \
          "0.384281, 0.601875, 0.837586", \
          "0.844922, 1.0953, 1.77469"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0717656, 0, -0.0563281", \
          "0.320234, 0.24075, 0.257719", \
          "0.675938, 0.644297, 0.709875"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "-0.0717656, -0.256188, -0.450625", \
          "-0.256188, -0.521625, -0.708727", \
          "-0.450625, -0.837586, -1.59722"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0640469, 0.112656", \
          "-0.128094, -0.1605, -0.128859", \
          "-0.168984, -0.322148, -0.532406"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.000527585, -0.000594498, -0.000273613, 0.000292753, 0.0015053"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00560716, 0.0055435, 0.00577083, 0.00622885, 0.00728315"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00479979;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "0"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "0"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0104438, 0.0105123, 0.0105185, 0.0105289, 0.0105552"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00853561, 0.00842723, 0.00839988, 0.00839106, 0.00837926"
          );
        }
      }
    }
    pin (VGND) {
      direction : inout;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      three_state : "!SLEEP";
      capacitance : 0.00704231;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.215288, 0.348748, 0.545974, 1.07409, 1.61848", \
          "0.283902, 0.417209, 0.614504, 1.14286, 1.68736", \
          "0.466596, 0.603521, 0.800577, 1.32961, 1.87449", \
          "0.62605, 0.785287, 0.98699, 1.51591, 2.06098", \
          "0.823966, 1.02574, 1.24262, 1.77328, 2.31926"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0746472, 0.211089, 0.460791, 1.17761, 1.9274", \
          "0.0749198, 0.211392, 0.460834, 1.17754, 1.92709", \
          "0.0875021, 0.215808, 0.462071, 1.17804, 1.92484", \
          "0.116126, 0.239994, 0.470987, 1.17955, 1.92711", \
          "0.160833, 0.294893, 0.498143, 1.18682, 1.93167"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.244354, 0.376745, 0.548813, 0.944306, 1.35058", \
          "0.318626, 0.450777, 0.622806, 1.01838, 1.42469", \
          "0.47364, 0.603334, 0.774925, 1.17056, 1.57681", \
          "0.592453, 0.722554, 0.892951, 1.28662, 1.69285", \
          "0.748189, 0.878905, 1.05007, 1.44419, 1.84875"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0802807, 0.198363, 0.365671, 0.849524, 1.3809", \
          "0.0801704, 0.19834, 0.365896, 0.849458, 1.38073", \
          "0.0782321, 0.196524, 0.365065, 0.848926, 1.38009", \
          "0.0790629, 0.196486, 0.362459, 0.84683, 1.37961", \
          "0.0808322, 0.197926, 0.364951, 0.845532, 1.37651"
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.969982, 1.22516, 1.49163, 2.06504, 2.62898", \
          "1.05326, 1.3088, 1.57529, 2.14883, 2.71299", \
          "1.3073, 1.56356, 1.83054, 2.40556, 2.97095", \
          "1.65247, 1.90911, 2.17697, 2.75426, 3.32161", \
          "2.34985, 2.6081, 2.87755, 3.45906, 4.02946"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.227496, 0.372342, 0.602335, 1.28858, 2.04493", \
          "0.227565, 0.372327, 0.602426, 1.28886, 2.04571", \
          "0.227047, 0.372323, 0.603516, 1.29081, 2.04814", \
          "0.225988, 0.371648, 0.604966, 1.29377, 2.05246", \
          "0.226613, 0.372903, 0.607552, 1.3006, 2.05974"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.22473, 2.48728, 2.7321, 3.22026, 3.66814", \
          "2.30532, 2.56746, 2.81166, 3.29895, 3.74607", \
          "2.55353, 2.81509, 3.05845, 3.54332, 3.98964", \
          "2.89451, 3.15643, 3.39973, 3.88458, 4.33139", \
          "3.58711, 3.85029, 4.09393, 4.57921, 5.02636"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.206647, 0.308793, 0.493698, 1.0113, 1.55966", \
          "0.20634, 0.308518, 0.491917, 1.00707, 1.55487", \
          "0.20586, 0.307013, 0.487737, 1.00041, 1.54642", \
          "0.206263, 0.307079, 0.487252, 0.998818, 1.54586", \
          "0.207707, 0.307235, 0.487355, 0.999517, 1.54606"
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.35282, 2.35447, 2.35979, 2.36802, 2.36506", \
          "2.4255, 2.43082, 2.43889, 2.44552, 2.43749", \
          "2.5275, 2.54018, 2.54715, 2.6515, 2.57763", \
          "2.85259, 2.86551, 2.87294, 2.87794, 2.87927", \
          "3.50689, 3.52082, 3.52846, 3.53413, 3.53567"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.872746, 0.870192, 0.869606, 0.877593, 0.885233", \
          "0.863563, 0.861969, 0.863915, 0.87501, 0.882897", \
          "0.857325, 0.858158, 0.862823, 0.877499, 0.885229", \
          "0.878113, 0.880202, 0.889804, 0.902189, 0.902027", \
          "0.800834, 0.809972, 0.813415, 0.816054, 0.816702"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.922237, 0.922935, 0.923494, 0.924188, 0.924512", \
          "1.00194, 1.00268, 1.00323, 1.00396, 1.00429", \
          "1.24435, 1.24507, 1.24561, 1.24629, 1.24663", \
          "1.57055, 1.57122, 1.57175, 1.57243, 1.57274", \
          "2.22796, 2.22877, 2.22931, 2.22991, 2.23018"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.0188, 1.02856, 1.03161, 1.03326, 1.03387", \
          "1.01882, 1.02895, 1.03148, 1.03324, 1.03381", \
          "1.01911, 1.02902, 1.03167, 1.03332, 1.03394", \
          "1.01826, 1.02801, 1.03126, 1.03316, 1.03369", \
          "1.12089, 1.13093, 1.1343, 1.13597, 1.13663"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0244149, 0.0247125, 0.0249842, 0.0247063, 0.0242862", \
          "0.0242085, 0.0244513, 0.024728, 0.0244756, 0.02408", \
          "0.0247846, 0.0247552, 0.0249667, 0.0247716, 0.0244175", \
          "0.0263532, 0.0260455, 0.0260916, 0.025882, 0.0255383", \
          "0.030066, 0.0292591, 0.0290825, 0.0287308, 0.0283063"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316526, 0.0319726, 0.0321885, 0.0324348, 0.0325523", \
          "0.0313809, 0.0316695, 0.0318699, 0.0321331, 0.0322649", \
          "0.0316855, 0.0319201, 0.0320924, 0.0323799, 0.0325428", \
          "0.032586, 0.032778, 0.0329283, 0.033228, 0.0334142", \
          "0.0347844, 0.0349127, 0.0350332, 0.0353413, 0.0355623"
          );
        }
      }
    }
  }
  cell (knot_footer_w8) {
    area : 63.504;
    cell_leakage_power : 36.2345;
    leakage_power () {
      when : "!SLEEP";
      value : 36.2345;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0110692;
      max_transition : 2.5074;
    }
    pin (VGND) {
      direction : inout;
    }
  }
}
