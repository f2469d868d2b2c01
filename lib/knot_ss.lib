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
  power_lut_template (passive_power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.6408, 2.5074");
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
      value : 245.96;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 249.449;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 50.9574;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 54.4428;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00959472;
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
          "-0.000552789, -0.000780473, -0.000402877, 0.000371659, 0.0022151"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0107405, 0.0105159, 0.0108586, 0.0115971, 0.0133814"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00555414;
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
          "-0.000654791, -0.000726153, -0.00042094, 0.000124933, 0.0012961"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00544605, 0.00538015, 0.00559175, 0.00602764, 0.00704116"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00480211;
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
          "0.0102837, 0.01038, 0.0104209, 0.0103311, 0.0103453"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00837877, 0.00827012, 0.00822522, 0.0081965, 0.00814945"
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
      capacitance : 0.00703974;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.213193, 0.346647, 0.543839, 1.07196, 1.61674", \
          "0.281997, 0.415282, 0.612574, 1.14092, 1.68576", \
          "0.464819, 0.601889, 0.798982, 1.32796, 1.87309", \
          "0.624109, 0.783564, 0.985303, 1.51423, 2.0595", \
          "0.821989, 1.02403, 1.241, 1.77168, 2.31783"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0746369, 0.211227, 0.460816, 1.17768, 1.92582", \
          "0.0749204, 0.211469, 0.460936, 1.17769, 1.92538", \
          "0.0879057, 0.216036, 0.461927, 1.1781, 1.9257", \
          "0.116523, 0.240294, 0.47066, 1.17966, 1.92685", \
          "0.1613, 0.295343, 0.498433, 1.18689, 1.93243"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.244345, 0.376752, 0.548803, 0.944303, 1.35058", \
          "0.318639, 0.45078, 0.622808, 1.01837, 1.42469", \
          "0.473632, 0.603345, 0.774914, 1.17056, 1.57682", \
          "0.592456, 0.722556, 0.892947, 1.28662, 1.69285", \
          "0.74817, 0.878904, 1.05006, 1.44417, 1.84876"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0802916, 0.19844, 0.365883, 0.849514, 1.38089", \
          "0.0801561, 0.198374, 0.365899, 0.849472, 1.38073", \
          "0.0782618, 0.196524, 0.36508, 0.848926, 1.3801", \
          "0.0790453, 0.196496, 0.36247, 0.846817, 1.37976", \
          "0.080814, 0.197949, 0.364609, 0.845733, 1.37595"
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
          "0.969895, 1.22499, 1.49158, 2.065, 2.62897", \
          "1.05315, 1.3087, 1.57521, 2.1488, 2.71304", \
          "1.30727, 1.56346, 1.8305, 2.40555, 2.97108", \
          "1.6524, 1.909, 2.1768, 2.75419, 3.32142", \
          "2.34985, 2.60809, 2.87755, 3.45905, 4.0294"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.227482, 0.371946, 0.602148, 1.28896, 2.04615", \
          "0.227625, 0.37233, 0.602646, 1.28898, 2.04626", \
          "0.226957, 0.372319, 0.603622, 1.2906, 2.04893", \
          "0.22592, 0.372287, 0.604625, 1.29374, 2.0522", \
          "0.226561, 0.372803, 0.607482, 1.3, 2.05866"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.22471, 2.48731, 2.7319, 3.22034, 3.66821", \
          "2.30531, 2.5674, 2.81169, 3.2988, 3.74597", \
          "2.55351, 2.81503, 3.05837, 3.54331, 3.98965", \
          "2.8945, 3.15644, 3.39974, 3.8846, 4.33136", \
          "3.58722, 3.85035, 4.09392, 4.57945, 5.02635"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.206575, 0.308776, 0.493336, 1.01083, 1.55974", \
          "0.206293, 0.308541, 0.491914, 1.00706, 1.55512", \
          "0.205845, 0.306673, 0.488321, 1.00039, 1.54641", \
          "0.206227, 0.306858, 0.487314, 0.998804, 1.54585", \
          "0.207698, 0.307256, 0.487368, 1.00017, 1.54603"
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
          "2.3529, 2.35483, 2.3601, 2.3682, 2.36525", \
          "2.42548, 2.43056, 2.43905, 2.44584, 2.43784", \
          "2.52776, 2.54027, 2.54728, 2.65201, 2.58069", \
          "2.85283, 2.86558, 2.87312, 2.87799, 2.87949", \
          "3.50725, 3.52083, 3.52865, 3.53425, 3.53584"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.872678, 0.870181, 0.869928, 0.877816, 0.885142", \
          "0.862995, 0.862306, 0.864023, 0.874936, 0.88295", \
          "0.857656, 0.857958, 0.862821, 0.87759, 0.885258", \
          "0.878105, 0.880388, 0.88972, 0.90226, 0.902074", \
          "0.801335, 0.809877, 0.813978, 0.816446, 0.816635"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.922247, 0.923007, 0.92353, 0.924257, 0.924571", \
          "1.00194, 1.00271, 1.0033, 1.00402, 1.00433", \
          "1.24439, 1.24507, 1.24561, 1.24634, 1.24668", \
          "1.57068, 1.57139, 1.57175, 1.57248, 1.5728", \
          "2.22802, 2.22883, 2.22933, 2.22992, 2.23021"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.01876, 1.02852, 1.03165, 1.03327, 1.03401", \
          "1.01883, 1.02916, 1.03177, 1.03375, 1.03428", \
          "1.0188, 1.02839, 1.03151, 1.03374, 1.03431", \
          "1.01844, 1.02794, 1.03096, 1.03361, 1.03412", \
          "1.1197, 1.13027, 1.1327, 1.13493, 1.13534"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0237455, 0.0240391, 0.0242982, 0.0240101, 0.0237414", \
          "0.0235308, 0.0237679, 0.0240337, 0.0237765, 0.0235178", \
          "0.0240901, 0.0240549, 0.0242594, 0.024057, 0.0238499", \
          "0.0256164, 0.0253016, 0.0253378, 0.0251274, 0.0249315", \
          "0.0292058, 0.0283923, 0.0282105, 0.0278578, 0.0276089"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316526, 0.0319726, 0.0321892, 0.0324359, 0.0325556", \
          "0.0313821, 0.031669, 0.0318703, 0.0321325, 0.0322657", \
          "0.0316854, 0.0319195, 0.0320924, 0.0323801, 0.0325433", \
          "0.0325853, 0.0327785, 0.0329284, 0.0332278, 0.0334142", \
          "0.0347819, 0.0349122, 0.0350334, 0.03534, 0.0355642"
          );
        }
      }
    }
  }
  cell (knot_tmrdff_1) {
    area : 495.331;
    cell_leakage_power : 3735.62;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 4448.39;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 4496.96;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 6643.83;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 4060.93;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 5895.24;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 5882.95;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 6306.99;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 5212.4;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 807.347;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 817.85;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 122.035;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 132.499;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0361629;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.90443, 1.1505, 1.54475"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.174539, 0.551281, 1.01374"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.00316468, 0.00357575, 0.0110558"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0352425, 0.0355152, 0.0427235"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0287641;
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
          "0.0478437, 0, -0.112656", \
          "0.320234, 0.24075, 0.257719", \
          "0.675938, 0.579867, 0.709875"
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
          "-0.256188, -0.4815, -0.708727", \
          "-0.450625, -0.773156, -1.41975"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0960703, 0.225313", \
          "-0.0640469, -0.1605, -0.0644297", \
          "0.0563281, -0.193289, -0.443672"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "-0.00538498, -0.0046406, -0.000161986"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0165937, 0.017148, 0.020929"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0258841;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "0.078125"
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
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0239868, 0.0243973, 0.0238907"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0300564, 0.0302363, 0.0315479"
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
      capacitance : 0.00564706;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.526197, 0.643494, 0.846646, 1.39432, 1.95145", \
          "0.591069, 0.708146, 0.910952, 1.45807, 2.0149", \
          "0.748106, 0.864974, 1.06746, 1.61401, 2.17052", \
          "0.889263, 1.00589, 1.20846, 1.75501, 2.3116", \
          "1.07343, 1.18889, 1.38951, 1.93473, 2.49244"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0449817, 0.188966, 0.459511, 1.18778, 1.9346", \
          "0.0449178, 0.18858, 0.458682, 1.18694, 1.9342", \
          "0.0448548, 0.188321, 0.458525, 1.18611, 1.93261", \
          "0.0448781, 0.188171, 0.458635, 1.18623, 1.93265", \
          "0.0451384, 0.186332, 0.455656, 1.18631, 1.93315"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.523431, 0.618236, 0.772366, 1.18992, 1.61695", \
          "0.596591, 0.69131, 0.845273, 1.26254, 1.68938", \
          "0.758937, 0.853038, 1.00601, 1.42146, 1.84723", \
          "0.888265, 0.981762, 1.13383, 1.54763, 1.9725", \
          "1.05913, 1.15219, 1.30364, 1.71559, 2.13893"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0401572, 0.142085, 0.338301, 0.875491, 1.41614", \
          "0.0401047, 0.141919, 0.337988, 0.874892, 1.41566", \
          "0.0397478, 0.140856, 0.335846, 0.872273, 1.4131", \
          "0.0395136, 0.139974, 0.334428, 0.869927, 1.41091", \
          "0.0393232, 0.139574, 0.332975, 0.866535, 1.40745"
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
          "2.8047, 3.35757, 3.83655, 4.64339, 5.29549", \
          "2.87607, 3.42929, 3.90815, 4.71499, 5.36681", \
          "3.09669, 3.65015, 4.12904, 4.93587, 5.58785", \
          "3.40381, 3.95757, 4.43656, 5.24346, 5.89538", \
          "4.04634, 4.60032, 5.07934, 5.88647, 6.53845"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.374213, 0.60888, 0.876713, 1.51643, 2.17862", \
          "0.374591, 0.608991, 0.876345, 1.51752, 2.17867", \
          "0.374862, 0.608273, 0.8774, 1.51738, 2.17886", \
          "0.375326, 0.60927, 0.877005, 1.51726, 2.17881", \
          "0.375454, 0.609479, 0.877701, 1.51666, 2.17875"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "6.6678, 7.19679, 7.6206, 8.28871, 8.80237", \
          "6.74001, 7.26912, 7.69287, 8.36046, 8.87518", \
          "6.96392, 7.49264, 7.91643, 8.58483, 9.09909", \
          "7.27333, 7.80241, 8.22634, 8.89408, 9.40846", \
          "7.91727, 8.44617, 8.87021, 9.5382, 10.0524"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.377608, 0.555067, 0.745218, 1.18833, 1.64879", \
          "0.377545, 0.555649, 0.746972, 1.18868, 1.65046", \
          "0.377059, 0.555287, 0.745462, 1.19013, 1.65138", \
          "0.376624, 0.555316, 0.745364, 1.18908, 1.65063", \
          "0.377081, 0.554134, 0.747351, 1.18981, 1.65032"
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
          "7.30909, 7.31051, 7.31266, 7.31987, 7.32819", \
          "7.38766, 7.38931, 7.39197, 7.39993, 7.40829", \
          "7.63243, 7.63423, 7.63801, 7.64646, 7.65479", \
          "7.96669, 7.96857, 7.97284, 7.98098, 7.98925", \
          "8.64647, 8.64882, 8.65273, 8.66019, 8.66733"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.21914, 2.2186, 2.21885, 2.21633, 2.21519", \
          "2.21775, 2.21658, 2.21555, 2.21544, 2.21349", \
          "2.21076, 2.21088, 2.21028, 2.2092, 2.20639", \
          "2.203, 2.20179, 2.20233, 2.19965, 2.19897", \
          "2.18914, 2.18863, 2.18867, 2.18823, 2.18661"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.60937, 3.60897, 3.60894, 3.609, 3.60899", \
          "3.67882, 3.67879, 3.67879, 3.67887, 3.67878", \
          "3.89215, 3.8921, 3.89218, 3.89222, 3.89197", \
          "4.18569, 4.18572, 4.18571, 4.18575, 4.18524", \
          "4.7946, 4.79457, 4.79472, 4.79449, 4.79232"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.28256, 3.28238, 3.28163, 3.28135, 3.28168", \
          "3.28394, 3.28196, 3.28195, 3.28177, 3.282", \
          "3.28428, 3.28316, 3.28263, 3.28221, 3.28246", \
          "3.28466, 3.28417, 3.2833, 3.28312, 3.28333", \
          "3.28553, 3.28549, 3.28471, 3.2844, 3.28491"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0932778, 0.0937492, 0.0940374, 0.0937666, 0.0933943", \
          "0.0922872, 0.0927677, 0.0930549, 0.0927825, 0.0924036", \
          "0.0924691, 0.0929469, 0.0932343, 0.0929618, 0.0925801", \
          "0.0955444, 0.095996, 0.096292, 0.0960353, 0.0956536", \
          "0.103691, 0.104147, 0.104428, 0.104203, 0.103807"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.110113, 0.110648, 0.110838, 0.110945, 0.110928", \
          "0.109466, 0.110014, 0.110193, 0.110299, 0.110294", \
          "0.111277, 0.111831, 0.112005, 0.112107, 0.11211", \
          "0.114391, 0.114938, 0.11512, 0.115224, 0.115237", \
          "0.12145, 0.122005, 0.122178, 0.122286, 0.122313"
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
