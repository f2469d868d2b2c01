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
      capacitance : 0.00957651;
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
          "-0.000378167, -0.000612442, -0.00023388, 0.000543213, 0.0023861"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.010743, 0.0105299, 0.0108754, 0.0116155, 0.0134041"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00555262;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.119609, 0.320234, 0.563281", \
          "0.384281, 0.601875, 0.837586", \
          "0.844922, 1.0953, 1.77469"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0478438, 0, -0.0563281", \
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
          "-0.000669125, -0.000744594, -0.000439148, 0.000107841, 0.00128281"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00545308, 0.00538843, 0.00560071, 0.00603876, 0.00705458"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00480037;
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
          "0.0103479, 0.0103773, 0.0103957, 0.0103761, 0.0104124"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00837744, 0.00827382, 0.00824074, 0.00820915, 0.00816918"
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
      capacitance : 0.00704343;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.213452, 0.346903, 0.544076, 1.07221, 1.617", \
          "0.282235, 0.415515, 0.612823, 1.14115, 1.68599", \
          "0.465036, 0.6021, 0.799163, 1.32817, 1.87328", \
          "0.624217, 0.78377, 0.985517, 1.51443, 2.05972", \
          "0.822244, 1.02422, 1.24119, 1.77188, 2.31803"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.074653, 0.21122, 0.460971, 1.1777, 1.92481", \
          "0.0749331, 0.211469, 0.460667, 1.17767, 1.92494", \
          "0.0878402, 0.216014, 0.461891, 1.17809, 1.92589", \
          "0.116269, 0.240163, 0.47078, 1.17965, 1.92702", \
          "0.161234, 0.295315, 0.498491, 1.18688, 1.93266"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.244358, 0.376752, 0.548802, 0.944301, 1.35058", \
          "0.318618, 0.450779, 0.622806, 1.01838, 1.42468", \
          "0.473624, 0.603345, 0.774914, 1.17056, 1.57682", \
          "0.592458, 0.722547, 0.892951, 1.28663, 1.69286", \
          "0.748167, 0.878905, 1.05006, 1.44417, 1.84875"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0802974, 0.19834, 0.365884, 0.849506, 1.38089", \
          "0.0801727, 0.198323, 0.365896, 0.849457, 1.38073", \
          "0.0783071, 0.196525, 0.365085, 0.848926, 1.3801", \
          "0.0790568, 0.196489, 0.362454, 0.846697, 1.37949", \
          "0.0808143, 0.19794, 0.364844, 0.845733, 1.37602"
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
          "0.969845, 1.22501, 1.4915, 2.06498, 2.62902", \
          "1.05311, 1.30863, 1.57517, 2.1488, 2.71301", \
          "1.30721, 1.56343, 1.83045, 2.40552, 2.97094", \
          "1.65236, 1.90892, 2.17681, 2.75432, 3.32155", \
          "2.34981, 2.60799, 2.87746, 3.45903, 4.02939"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.227515, 0.372332, 0.60203, 1.28902, 2.04521", \
          "0.227634, 0.372334, 0.602898, 1.28901, 2.04584", \
          "0.226897, 0.372317, 0.602901, 1.29073, 2.04791", \
          "0.225944, 0.37156, 0.604691, 1.29377, 2.05215", \
          "0.226454, 0.372982, 0.60707, 1.30059, 2.05949"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.22477, 2.48734, 2.73198, 3.22036, 3.66818", \
          "2.30554, 2.56749, 2.81175, 3.29878, 3.74597", \
          "2.55351, 2.81502, 3.05828, 3.54331, 3.98976", \
          "2.89454, 3.15658, 3.39973, 3.88458, 4.33135", \
          "3.58727, 3.85028, 4.09395, 4.5791, 5.02635"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.206647, 0.309078, 0.493856, 1.01155, 1.55962", \
          "0.206255, 0.308176, 0.491809, 1.00724, 1.55482", \
          "0.205878, 0.306667, 0.488525, 1.00037, 1.54657", \
          "0.206032, 0.306928, 0.487239, 0.998792, 1.54583", \
          "0.20769, 0.307246, 0.487336, 0.998823, 1.54604"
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
          "2.35294, 2.35478, 2.36038, 2.36851, 2.36543", \
          "2.4253, 2.4308, 2.43929, 2.44605, 2.43808", \
          "2.52782, 2.54049, 2.54752, 2.65202, 2.57736", \
          "2.85298, 2.86572, 2.87315, 2.87816, 2.87965", \
          "3.50719, 3.52128, 3.52882, 3.53436, 3.53593"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.873228, 0.870597, 0.869694, 0.877779, 0.885242", \
          "0.863638, 0.862679, 0.8646, 0.875124, 0.883029", \
          "0.857117, 0.857645, 0.863, 0.87752, 0.885321", \
          "0.878086, 0.880271, 0.88979, 0.902348, 0.902105", \
          "0.801531, 0.809977, 0.813497, 0.816095, 0.816752"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.922265, 0.923041, 0.923575, 0.924296, 0.924621", \
          "1.00198, 1.00276, 1.0033, 1.00405, 1.00439", \
          "1.24444, 1.2451, 1.24564, 1.24639, 1.24671", \
          "1.57057, 1.57127, 1.57165, 1.57233, 1.57283", \
          "2.22797, 2.22874, 2.22936, 2.22996, 2.23023"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.01876, 1.02848, 1.03151, 1.03328, 1.03389", \
          "1.01927, 1.02857, 1.03196, 1.03373, 1.03429", \
          "1.01884, 1.0283, 1.03147, 1.03346, 1.0343", \
          "1.01829, 1.02854, 1.03097, 1.03286, 1.03403", \
          "1.1216, 1.12977, 1.13277, 1.13613, 1.13608"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0238551, 0.0241474, 0.0243978, 0.0241185, 0.0238468", \
          "0.0236401, 0.0238763, 0.0241426, 0.0238867, 0.0236263", \
          "0.0242024, 0.0241677, 0.0243737, 0.0241728, 0.0239494", \
          "0.0257377, 0.0254235, 0.0254607, 0.0252509, 0.0250574", \
          "0.0293483, 0.0285377, 0.0283496, 0.0280014, 0.0277437"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316545, 0.0319742, 0.0321905, 0.0324344, 0.0325578", \
          "0.0313813, 0.031669, 0.0318699, 0.0321335, 0.032266", \
          "0.0316869, 0.0319196, 0.0320924, 0.0323801, 0.0325423", \
          "0.0325858, 0.0327784, 0.0329286, 0.0332273, 0.0334143", \
          "0.0347819, 0.0349129, 0.0350337, 0.03534, 0.0355642"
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
      capacitance : 0.0360901;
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
          "0.00363357, 0.00398387, 0.0114335"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0351594, 0.0354519, 0.0426368"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0287599;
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
          "0.0478438, 0, -0.112656", \
          "0.288211, 0.24075, 0.257719", \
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
          "-0.00554827, -0.00482635, -0.000387746"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0164861, 0.0170239, 0.0207606"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0258702;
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
          "0.0239588, 0.0243482, 0.023789"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0299404, 0.0301581, 0.0314839"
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
      capacitance : 0.00564704;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.526032, 0.643379, 0.846567, 1.39436, 1.95152", \
          "0.590923, 0.708013, 0.910905, 1.45807, 2.01494", \
          "0.747933, 0.864804, 1.06736, 1.61392, 2.17043", \
          "0.889103, 1.00568, 1.20827, 1.75488, 2.31143", \
          "1.07329, 1.18875, 1.38935, 1.93459, 2.49231"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0449803, 0.189011, 0.459477, 1.18792, 1.93235", \
          "0.0448788, 0.188667, 0.458985, 1.18705, 1.93426", \
          "0.044823, 0.188382, 0.458511, 1.18619, 1.93307", \
          "0.0447942, 0.188192, 0.458513, 1.18627, 1.93216", \
          "0.0451497, 0.186426, 0.455559, 1.18632, 1.93378"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.52343, 0.618246, 0.772354, 1.18992, 1.61695", \
          "0.596595, 0.691306, 0.845278, 1.26253, 1.68936", \
          "0.758936, 0.853035, 1.00602, 1.42146, 1.84725", \
          "0.888254, 0.981776, 1.13383, 1.54764, 1.9725", \
          "1.05912, 1.15217, 1.30364, 1.7156, 2.13892"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0401631, 0.142088, 0.337839, 0.875524, 1.41611", \
          "0.0400994, 0.141919, 0.337865, 0.87505, 1.41568", \
          "0.0397492, 0.140908, 0.335884, 0.872261, 1.41302", \
          "0.0394865, 0.139994, 0.334674, 0.869816, 1.41089", \
          "0.0393108, 0.139594, 0.332972, 0.866541, 1.40744"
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
          "2.80455, 3.35766, 3.83648, 4.64341, 5.29522", \
          "2.8759, 3.42915, 3.90821, 4.71485, 5.36665", \
          "3.09667, 3.65008, 4.12885, 4.93592, 5.58778", \
          "3.40376, 3.95757, 4.43633, 5.24327, 5.89528", \
          "4.04636, 4.60037, 5.07953, 5.88646, 6.53846"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.374263, 0.608848, 0.876945, 1.51658, 2.17926", \
          "0.374452, 0.608814, 0.876304, 1.51753, 2.17887", \
          "0.374988, 0.607335, 0.877477, 1.51648, 2.17879", \
          "0.375228, 0.609027, 0.877509, 1.51733, 2.17905", \
          "0.375454, 0.609379, 0.876341, 1.51689, 2.17874"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "6.6678, 7.19678, 7.62061, 8.28871, 8.80239", \
          "6.7399, 7.26912, 7.69285, 8.36055, 8.87468", \
          "6.9638, 7.49266, 7.91649, 8.58475, 9.09867", \
          "7.27337, 7.80221, 8.22631, 8.89409, 9.40822", \
          "7.91728, 8.44647, 8.8702, 9.53856, 10.0524"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.377606, 0.555069, 0.745215, 1.18835, 1.64879", \
          "0.377721, 0.55563, 0.746709, 1.18769, 1.64835", \
          "0.377575, 0.5553, 0.745974, 1.19001, 1.64986", \
          "0.376524, 0.555474, 0.745316, 1.18899, 1.65139", \
          "0.377079, 0.555449, 0.747325, 1.18764, 1.65055"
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
          "7.30726, 7.30863, 7.3108, 7.31801, 7.32641", \
          "7.38605, 7.3875, 7.3904, 7.39816, 7.40664", \
          "7.63093, 7.63296, 7.63673, 7.64519, 7.65351", \
          "7.96581, 7.96766, 7.97178, 7.98011, 7.98844", \
          "8.64642, 8.64805, 8.65214, 8.65969, 8.66673"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.21971, 2.21825, 2.21863, 2.21648, 2.21409", \
          "2.21766, 2.21635, 2.21573, 2.2146, 2.21339", \
          "2.21109, 2.2109, 2.21014, 2.20913, 2.20609", \
          "2.20295, 2.2018, 2.20226, 2.19961, 2.19883", \
          "2.19037, 2.18873, 2.18866, 2.18821, 2.18677"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.60718, 3.60716, 3.60714, 3.60716, 3.60715", \
          "3.67684, 3.67676, 3.67676, 3.67684, 3.67676", \
          "3.89055, 3.89051, 3.8906, 3.89061, 3.89036", \
          "4.18452, 4.18455, 4.18454, 4.18458, 4.18406", \
          "4.79412, 4.79414, 4.79423, 4.79397, 4.79179"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.28252, 3.28223, 3.28168, 3.28138, 3.28171", \
          "3.28387, 3.2819, 3.28189, 3.28171, 3.28194", \
          "3.28429, 3.28311, 3.28272, 3.28219, 3.28243", \
          "3.28463, 3.28393, 3.28319, 3.28304, 3.28325", \
          "3.28557, 3.28544, 3.28472, 3.28449, 3.285"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0925913, 0.0930737, 0.0933574, 0.093088, 0.0926623", \
          "0.0915912, 0.0920734, 0.0923596, 0.092086, 0.0917129", \
          "0.0917199, 0.0922, 0.0924865, 0.0922149, 0.0918457", \
          "0.0947119, 0.0951712, 0.0954637, 0.095204, 0.0948467", \
          "0.102693, 0.103145, 0.10343, 0.103204, 0.102799"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.110114, 0.110658, 0.110826, 0.110936, 0.110929", \
          "0.109467, 0.110014, 0.11019, 0.110298, 0.110293", \
          "0.111275, 0.11183, 0.112005, 0.112107, 0.112109", \
          "0.114392, 0.114936, 0.115121, 0.115224, 0.115234", \
          "0.121449, 0.122007, 0.12218, 0.122284, 0.122312"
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
