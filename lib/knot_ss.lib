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
      capacitance : 0.00959434;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.50775, 0.886844, 1.59302"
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
          "-0.000539248, -0.000768481, -0.000390131, 0.000386903, 0.00223227"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0107568, 0.0105303, 0.0108746, 0.0116147, 0.0134044"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00555172;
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
          "-0.000635785, -0.000711766, -0.000405567, 0.000142233, 0.001318"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00545963, 0.00539654, 0.00561043, 0.0060486, 0.00706826"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00480049;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "3"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "3.375"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0103173, 0.0104093, 0.0103646, 0.0103485, 0.0103673"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00838368, 0.00827346, 0.0082403, 0.00820884, 0.00816862"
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
      capacitance : 0.0070427;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.213432, 0.34688, 0.544052, 1.07221, 1.61699", \
          "0.28222, 0.415509, 0.612811, 1.14112, 1.68597", \
          "0.465049, 0.602083, 0.799172, 1.32815, 1.87328", \
          "0.624275, 0.783758, 0.985503, 1.51442, 2.05971", \
          "0.822247, 1.0242, 1.24118, 1.77187, 2.31803"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0746515, 0.211217, 0.460909, 1.17765, 1.92516", \
          "0.0749178, 0.211536, 0.460452, 1.17767, 1.92543", \
          "0.0878625, 0.215997, 0.461842, 1.17809, 1.92542", \
          "0.1165, 0.240169, 0.470869, 1.17965, 1.92762", \
          "0.161247, 0.295315, 0.498268, 1.18688, 1.93253"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.244358, 0.37675, 0.548812, 0.944305, 1.35058", \
          "0.318635, 0.450783, 0.622807, 1.01838, 1.42468", \
          "0.473622, 0.603345, 0.774922, 1.17056, 1.57682", \
          "0.592452, 0.722551, 0.892956, 1.28662, 1.69287", \
          "0.748167, 0.878906, 1.05007, 1.44418, 1.84874"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0802972, 0.198362, 0.365715, 0.849422, 1.38089", \
          "0.080172, 0.198339, 0.365958, 0.849486, 1.38073", \
          "0.0783136, 0.196524, 0.365424, 0.848926, 1.3801", \
          "0.0790575, 0.196463, 0.362457, 0.846833, 1.3793", \
          "0.0808137, 0.197981, 0.364951, 0.84572, 1.37634"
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
          "0.969847, 1.22493, 1.49154, 2.06499, 2.629", \
          "1.05311, 1.30866, 1.57517, 2.1488, 2.713", \
          "1.30723, 1.56349, 1.83039, 2.40552, 2.97088", \
          "1.65236, 1.90893, 2.17677, 2.75416, 3.32156", \
          "2.34981, 2.60801, 2.87747, 3.45903, 4.0294"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.227459, 0.372092, 0.602157, 1.28902, 2.0452", \
          "0.227608, 0.372314, 0.602836, 1.28901, 2.04581", \
          "0.226912, 0.371888, 0.60286, 1.29076, 2.0482", \
          "0.225921, 0.372156, 0.604695, 1.29377, 2.05278", \
          "0.226468, 0.373066, 0.60766, 1.3006, 2.05989"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.22478, 2.4872, 2.73198, 3.22035, 3.66834", \
          "2.30528, 2.56745, 2.8117, 3.29865, 3.74594", \
          "2.55353, 2.815, 3.05827, 3.54332, 3.9896", \
          "2.89451, 3.15662, 3.39972, 3.88457, 4.33149", \
          "3.58727, 3.85028, 4.09391, 4.57943, 5.02614"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.206647, 0.309076, 0.493858, 1.01076, 1.5597", \
          "0.206328, 0.308278, 0.491497, 1.00707, 1.55518", \
          "0.205843, 0.306891, 0.488401, 1.00037, 1.54652", \
          "0.206032, 0.30686, 0.487404, 0.998776, 1.54516", \
          "0.207684, 0.307254, 0.487363, 1.00016, 1.54688"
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
          "2.35293, 2.35477, 2.36025, 2.36838, 2.36544", \
          "2.42529, 2.43079, 2.43939, 2.44606, 2.43807", \
          "2.52783, 2.54044, 2.54744, 2.65271, 2.57591", \
          "2.85302, 2.86583, 2.87326, 2.87818, 2.87956", \
          "3.50731, 3.52124, 3.52886, 3.5345, 3.53598"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.872152, 0.87038, 0.870149, 0.877945, 0.885207", \
          "0.8638, 0.862682, 0.864727, 0.875043, 0.883137", \
          "0.857604, 0.857939, 0.863048, 0.877555, 0.885239", \
          "0.878081, 0.880199, 0.889561, 0.902184, 0.902094", \
          "0.801231, 0.80934, 0.813627, 0.8164, 0.816936"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.922295, 0.923025, 0.923556, 0.92426, 0.924615", \
          "1.00199, 1.00276, 1.0033, 1.00405, 1.00438", \
          "1.24445, 1.24512, 1.24563, 1.2464, 1.24673", \
          "1.57068, 1.57138, 1.5719, 1.57257, 1.57292", \
          "2.22802, 2.22883, 2.22943, 2.23003, 2.2303"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.01877, 1.02841, 1.03162, 1.03336, 1.03427", \
          "1.01876, 1.02844, 1.03162, 1.03328, 1.03383", \
          "1.01882, 1.02895, 1.03148, 1.03385, 1.03441", \
          "1.01818, 1.02791, 1.03162, 1.03309, 1.03338", \
          "1.12066, 1.13075, 1.13405, 1.13593, 1.13649"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0238456, 0.0241379, 0.0243993, 0.0241137, 0.0238393", \
          "0.0236324, 0.0238707, 0.0241355, 0.0238808, 0.0236219", \
          "0.0241969, 0.0241618, 0.0243669, 0.0241654, 0.0239569", \
          "0.0257306, 0.0254162, 0.0254538, 0.0252441, 0.0250518", \
          "0.0293398, 0.0285292, 0.0283461, 0.0279935, 0.0277426"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316547, 0.0319732, 0.0321884, 0.0324359, 0.0325558", \
          "0.0313819, 0.0316695, 0.03187, 0.0321334, 0.0322651", \
          "0.0316864, 0.0319195, 0.0320922, 0.0323801, 0.032543", \
          "0.0325863, 0.0327777, 0.0329297, 0.0332288, 0.0334158", \
          "0.034782, 0.0349139, 0.0350333, 0.0353412, 0.0355646"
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
      capacitance : 0.0361447;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.920297, 1.17447, 1.59302"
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
          "0.00315594, 0.0035203, 0.0109797"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0351838, 0.0354514, 0.0426391"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0287613;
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
          "-0.0054458, -0.0047176, -0.000266061"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0165228, 0.0170643, 0.020815"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0258739;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "7.625"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "3.5625"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0239461, 0.0243689, 0.023817"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0299595, 0.0301757, 0.0314604"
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
      capacitance : 0.00564644;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.526033, 0.643381, 0.846583, 1.39436, 1.95152", \
          "0.590932, 0.708051, 0.910919, 1.45807, 2.01495", \
          "0.74794, 0.864811, 1.06736, 1.6139, 2.17044", \
          "0.889118, 1.00572, 1.2083, 1.75485, 2.31146", \
          "1.07328, 1.18875, 1.38936, 1.93458, 2.49232"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0449245, 0.189011, 0.45963, 1.1879, 1.93506", \
          "0.0449324, 0.188548, 0.459063, 1.18706, 1.93424", \
          "0.0448363, 0.18839, 0.458521, 1.18619, 1.93259", \
          "0.0448612, 0.188207, 0.458725, 1.18626, 1.93216", \
          "0.0450828, 0.186365, 0.455579, 1.18626, 1.93332"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.523438, 0.618279, 0.77235, 1.18992, 1.61695", \
          "0.596585, 0.691338, 0.845293, 1.26254, 1.68938", \
          "0.758931, 0.853037, 1.00602, 1.42147, 1.84726", \
          "0.88825, 0.98177, 1.13382, 1.54764, 1.97249", \
          "1.05913, 1.15219, 1.30364, 1.71559, 2.13894"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0401756, 0.142003, 0.337869, 0.875526, 1.41576", \
          "0.0400916, 0.141865, 0.338049, 0.874946, 1.41538", \
          "0.0397206, 0.14086, 0.335877, 0.872308, 1.41305", \
          "0.0395128, 0.139995, 0.334636, 0.869857, 1.41089", \
          "0.0393042, 0.139658, 0.33297, 0.86654, 1.40744"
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
          "2.80468, 3.35779, 3.83665, 4.64352, 5.29542", \
          "2.876, 3.42922, 3.90805, 4.71494, 5.36719", \
          "3.09665, 3.65013, 4.1289, 4.93577, 5.5878", \
          "3.40378, 3.95759, 4.43639, 5.24345, 5.8953", \
          "4.0464, 4.6004, 5.07946, 5.88649, 6.53858"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.374212, 0.608931, 0.877442, 1.51729, 2.17931", \
          "0.374297, 0.609001, 0.876566, 1.51775, 2.17906", \
          "0.3749, 0.607233, 0.877494, 1.5172, 2.17903", \
          "0.375269, 0.609028, 0.877377, 1.5165, 2.17909", \
          "0.375293, 0.609398, 0.877654, 1.51763, 2.17823"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "6.6678, 7.19678, 7.62061, 8.28851, 8.80238", \
          "6.74, 7.26913, 7.69318, 8.36052, 8.87518", \
          "6.96379, 7.49265, 7.91652, 8.58462, 9.09906", \
          "7.27335, 7.80232, 8.22597, 8.89409, 9.40847", \
          "7.91717, 8.4465, 8.8702, 9.53821, 10.053"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.377607, 0.555068, 0.745214, 1.18772, 1.64878", \
          "0.377543, 0.555644, 0.747417, 1.18815, 1.65037", \
          "0.377582, 0.555288, 0.746235, 1.18915, 1.65081", \
          "0.376626, 0.555695, 0.745466, 1.18904, 1.65064", \
          "0.377349, 0.554104, 0.747338, 1.18911, 1.65059"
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
          "7.30731, 7.30867, 7.31087, 7.318, 7.32636", \
          "7.38575, 7.38748, 7.39035, 7.3982, 7.40676", \
          "7.63093, 7.63306, 7.63669, 7.64518, 7.65369", \
          "7.96587, 7.96758, 7.97174, 7.98006, 7.98845", \
          "8.64565, 8.64838, 8.65217, 8.65965, 8.66669"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.21969, 2.21823, 2.21889, 2.21648, 2.21408", \
          "2.2174, 2.21728, 2.21575, 2.21541, 2.21271", \
          "2.21103, 2.21089, 2.21015, 2.20915, 2.20611", \
          "2.20282, 2.20188, 2.20226, 2.19961, 2.19883", \
          "2.18841, 2.18935, 2.18865, 2.18821, 2.18679"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.60734, 3.60735, 3.60733, 3.60736, 3.60734", \
          "3.67697, 3.6769, 3.67691, 3.67699, 3.6769", \
          "3.89064, 3.89059, 3.89069, 3.89071, 3.89045", \
          "4.18455, 4.18458, 4.18457, 4.18461, 4.18409", \
          "4.79423, 4.79424, 4.7943, 4.79404, 4.79187"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.28366, 3.28224, 3.28173, 3.28142, 3.28175", \
          "3.28392, 3.28193, 3.28193, 3.28175, 3.28198", \
          "3.28429, 3.28317, 3.28274, 3.2822, 3.28244", \
          "3.28463, 3.28392, 3.28319, 3.28303, 3.28325", \
          "3.28556, 3.28539, 3.28466, 3.28443, 3.28494"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.092598, 0.0930805, 0.0933726, 0.0930911, 0.0927162", \
          "0.0915963, 0.0920811, 0.0923665, 0.0920918, 0.0917174", \
          "0.0917246, 0.0922051, 0.0924922, 0.0922207, 0.0918375", \
          "0.0947148, 0.0951737, 0.0954693, 0.0952155, 0.0948452", \
          "0.102702, 0.103155, 0.103432, 0.103213, 0.102808"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.110101, 0.110649, 0.110825, 0.110936, 0.110928", \
          "0.109467, 0.110012, 0.11019, 0.110297, 0.110295", \
          "0.111275, 0.111831, 0.112005, 0.112108, 0.11211", \
          "0.114392, 0.114937, 0.115119, 0.115223, 0.115234", \
          "0.12145, 0.122006, 0.122178, 0.122286, 0.122312"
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
