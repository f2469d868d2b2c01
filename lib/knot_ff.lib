library (knot_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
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
  operating_conditions (knot_ff) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : knot_ff;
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
    cell_leakage_power : 541.392;
    leakage_power () {
      when : "!A&!B&!C";
      value : 451.848;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 400.176;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 460.261;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 605.989;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 581.897;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 540.702;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 602.937;
    }
    leakage_power () {
      when : "A&B&C";
      value : 687.324;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00657699;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00428861, -0.00443284, -0.0044709, -0.00448516, -0.00449752"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00455361, 0.0045707, 0.00458112, 0.00458609, 0.00459108"
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00796934;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00413552, -0.00422371, -0.00424373, -0.00425097, -0.00425723"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00458568, 0.00461588, 0.00462202, 0.00462409, 0.0046253"
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00364333;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.000189303, -0.00019929, -0.000196399, -0.000195254, -0.000193694"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00207871, 0.0020864, 0.00208773, 0.00208762, 0.00208839"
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
          "0.066306, 0.112181, 0.185317, 0.387042, 0.596966", \
          "0.114653, 0.161972, 0.235246, 0.437032, 0.647033", \
          "0.177796, 0.23558, 0.310308, 0.512383, 0.72213", \
          "0.233737, 0.298395, 0.375043, 0.578182, 0.788412", \
          "0.309976, 0.388429, 0.471272, 0.679127, 0.891443"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0170712, 0.070768, 0.17548, 0.47157, 0.779675", \
          "0.0192084, 0.0715591, 0.175853, 0.470854, 0.779758", \
          "0.0285054, 0.0788222, 0.178049, 0.47165, 0.778586", \
          "0.0384833, 0.0909439, 0.183963, 0.473774, 0.780411", \
          "0.0521291, 0.111858, 0.199695, 0.481688, 0.787445"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0792885, 0.123926, 0.187025, 0.356852, 0.532977", \
          "0.117945, 0.163774, 0.227126, 0.397077, 0.57299", \
          "0.180558, 0.233747, 0.299047, 0.469817, 0.645819", \
          "0.228036, 0.288956, 0.357367, 0.529328, 0.705969", \
          "0.285585, 0.358103, 0.433257, 0.610885, 0.790383"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0180854, 0.0612859, 0.142772, 0.376942, 0.622055", \
          "0.019891, 0.0622338, 0.143167, 0.376762, 0.621828", \
          "0.0288468, 0.0710096, 0.146966, 0.378127, 0.622498", \
          "0.0375652, 0.0818861, 0.154468, 0.381074, 0.623778", \
          "0.0502312, 0.100238, 0.171118, 0.390797, 0.632254"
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
          "0.0673605, 0.114201, 0.187397, 0.389323, 0.599387", \
          "0.118084, 0.165891, 0.239484, 0.441561, 0.651523", \
          "0.196079, 0.252324, 0.326535, 0.529489, 0.739589", \
          "0.258601, 0.324627, 0.400517, 0.603455, 0.814193", \
          "0.346322, 0.427271, 0.509219, 0.715516, 0.92765"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0170827, 0.0708387, 0.175797, 0.471411, 0.780734", \
          "0.0198435, 0.0723776, 0.175437, 0.471511, 0.780237", \
          "0.0308239, 0.0815877, 0.180028, 0.473147, 0.781314", \
          "0.0402977, 0.0953141, 0.188303, 0.47607, 0.781638", \
          "0.0549661, 0.11855, 0.20808, 0.486793, 0.791774"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0839141, 0.12861, 0.19172, 0.361559, 0.537717", \
          "0.131712, 0.177488, 0.240733, 0.410603, 0.586592", \
          "0.207573, 0.261395, 0.326468, 0.498034, 0.674527", \
          "0.265118, 0.327308, 0.394783, 0.566386, 0.743361", \
          "0.341126, 0.41581, 0.489689, 0.664963, 0.843891"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0182096, 0.0618651, 0.142761, 0.376971, 0.622022", \
          "0.0205079, 0.0646311, 0.143007, 0.376777, 0.621883", \
          "0.030581, 0.0745801, 0.150584, 0.379538, 0.624023", \
          "0.0395802, 0.0863124, 0.159953, 0.383198, 0.62595", \
          "0.0529685, 0.106278, 0.180198, 0.398401, 0.637011"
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
          "0.0556212, 0.101478, 0.174518, 0.376113, 0.585938", \
          "0.104414, 0.151895, 0.225116, 0.426979, 0.63694", \
          "0.171962, 0.228773, 0.302615, 0.504984, 0.714694", \
          "0.222997, 0.291334, 0.368844, 0.571493, 0.781362", \
          "0.288446, 0.374218, 0.46214, 0.670703, 0.883027"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0177687, 0.0708199, 0.175265, 0.470871, 0.780146", \
          "0.0225974, 0.0725122, 0.175441, 0.471325, 0.780243", \
          "0.0361681, 0.081284, 0.178604, 0.472257, 0.780889", \
          "0.0475635, 0.0947237, 0.185046, 0.474523, 0.780483", \
          "0.0632415, 0.119342, 0.203041, 0.483747, 0.789519"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.065397, 0.10933, 0.172456, 0.341524, 0.517286", \
          "0.111603, 0.157329, 0.220519, 0.389617, 0.565452", \
          "0.174996, 0.229576, 0.295612, 0.465842, 0.641647", \
          "0.220892, 0.285701, 0.356839, 0.52815, 0.704184", \
          "0.276752, 0.357066, 0.439298, 0.618247, 0.797015"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0187637, 0.0620203, 0.142284, 0.375948, 0.621255", \
          "0.0227299, 0.0641023, 0.142736, 0.375883, 0.62072", \
          "0.0350685, 0.0742061, 0.148181, 0.377444, 0.622238", \
          "0.0457673, 0.0874939, 0.156619, 0.380535, 0.623481", \
          "0.0613583, 0.110378, 0.176559, 0.392625, 0.632572"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00559913, 0.00590105, 0.00591461, 0.00571502, 0.00540039", \
          "0.00552054, 0.00564509, 0.00570152, 0.00551904, 0.00524736", \
          "0.00842173, 0.00809797, 0.0080947, 0.00775516, 0.00752119", \
          "0.0143237, 0.0135258, 0.0133448, 0.0131401, 0.0126485", \
          "0.0274164, 0.0259513, 0.0254948, 0.0251346, 0.0249483"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0221621, 0.0224861, 0.0225976, 0.0226604, 0.0226648", \
          "0.0221818, 0.0223413, 0.0224841, 0.0225743, 0.0225961", \
          "0.0256751, 0.0253807, 0.0254423, 0.0255439, 0.0255836", \
          "0.0318948, 0.031158, 0.0310935, 0.0311498, 0.0311846", \
          "0.0450219, 0.0436048, 0.0433106, 0.0432375, 0.0432527"
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00582711, 0.00617723, 0.00619652, 0.00594822, 0.00568684", \
          "0.00525448, 0.00536335, 0.00540912, 0.00522606, 0.00499071", \
          "0.00836772, 0.007988, 0.00798293, 0.00764843, 0.00740677", \
          "0.0144576, 0.0135704, 0.0133607, 0.013227, 0.0126688", \
          "0.0279868, 0.0263491, 0.0258275, 0.0254434, 0.0252512"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0218997, 0.0222553, 0.0223508, 0.0224003, 0.0224027", \
          "0.0215838, 0.0217239, 0.0218643, 0.0219507, 0.0219719", \
          "0.0253649, 0.0249972, 0.0250423, 0.0251349, 0.0251712", \
          "0.0318019, 0.0309422, 0.0308479, 0.0308888, 0.0309177", \
          "0.0454084, 0.0437863, 0.0434355, 0.043328, 0.0433322"
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00622039, 0.00654857, 0.00655326, 0.00630257, 0.00604884", \
          "0.00656454, 0.00658031, 0.00662277, 0.00644008, 0.00618273", \
          "0.0108509, 0.0103109, 0.0102432, 0.00988956, 0.00965464", \
          "0.0175877, 0.0164918, 0.0162167, 0.0160058, 0.015563", \
          "0.0317778, 0.0298782, 0.0292111, 0.0287236, 0.0285607"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0162887, 0.0166223, 0.0167225, 0.0167702, 0.0167769", \
          "0.0167982, 0.0168716, 0.0170016, 0.0170937, 0.0171189", \
          "0.0213025, 0.0207928, 0.020798, 0.0208733, 0.0209098", \
          "0.0281079, 0.0270296, 0.0268732, 0.0268749, 0.0268965", \
          "0.04233, 0.0403654, 0.0399005, 0.0397108, 0.0396929"
          );
        }
      }
    }
  }
  cell (knot_rdff_1) {
    area : 135.475;
    cell_leakage_power : 941.64;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 1439.04;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 1062.26;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 1484.56;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 1044.32;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 1583.82;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 1269.16;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 1604.11;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 1249.61;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 189.417;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 189.417;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 91.9876;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 91.9851;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0100031;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.158672, 0.431438, 0.482734"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0793359, 0.263656, 0.482734"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00132604, -0.000753727, 0.00376385, 0.0109356, 0.0262694"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0162137, 0.0169886, 0.0218706, 0.0292504, 0.0447568"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00552805;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0717656, 0.160117, 0.281641", \
          "0.224164, 0.441375, 0.644297", \
          "0.450625, 0.579867, 1.06481"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0239219, 0, -0.0563281", \
          "0.160117, 0.1605, 0.257719", \
          "0.281641, 0.322148, 0.443672"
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
          "-0.0239219, -0.128094, -0.225313", \
          "-0.0960703, -0.361125, -0.579867", \
          "-0.168984, -0.451008, -0.887344"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0320234, 0.0563281", \
          "-0.0320234, -0.120375, -0.193289", \
          "0.0563281, -0.128859, -0.266203"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00108462, -0.000537809, 0.00242039, 0.0063912, 0.0142065"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0080667, 0.00851637, 0.0112253, 0.0151346, 0.0230437"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00500587;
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
          "0.0163552, 0.0164002, 0.0162499, 0.0161559, 0.0162367"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0133761, 0.0131888, 0.0130571, 0.0129678, 0.0129135"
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
      capacitance : 0.00687995;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0905466, 0.147818, 0.231458, 0.444174, 0.660718", \
          "0.149011, 0.20569, 0.289185, 0.502039, 0.718646", \
          "0.23747, 0.308072, 0.395719, 0.609339, 0.825725", \
          "0.281593, 0.36631, 0.46401, 0.678997, 0.895369", \
          "0.277693, 0.37909, 0.496882, 0.719348, 0.934658"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.031649, 0.0912311, 0.194535, 0.483126, 0.789291", \
          "0.0333419, 0.091728, 0.194658, 0.483264, 0.788565", \
          "0.0519647, 0.110438, 0.203735, 0.485325, 0.789009", \
          "0.070057, 0.136307, 0.221928, 0.490103, 0.790374", \
          "0.099454, 0.176489, 0.261492, 0.503978, 0.797189"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101663, 0.158367, 0.232311, 0.398769, 0.566365", \
          "0.158065, 0.214174, 0.287965, 0.454413, 0.622029", \
          "0.230134, 0.28562, 0.358816, 0.524153, 0.691449", \
          "0.284425, 0.340224, 0.413716, 0.579556, 0.746632", \
          "0.357245, 0.414355, 0.488385, 0.654511, 0.821811"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0332383, 0.085339, 0.157979, 0.362716, 0.58749", \
          "0.0322991, 0.0848599, 0.157763, 0.362448, 0.587849", \
          "0.0326288, 0.084464, 0.156855, 0.361012, 0.587348", \
          "0.0336307, 0.0853355, 0.157655, 0.361466, 0.585516", \
          "0.0368725, 0.0876769, 0.159063, 0.362182, 0.587074"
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
          "0.249077, 0.32787, 0.418895, 0.636144, 0.858511", \
          "0.321051, 0.400202, 0.491605, 0.709378, 0.93214", \
          "0.538615, 0.620899, 0.713942, 0.934317, 1.15826", \
          "0.762249, 0.868315, 0.972181, 1.1978, 1.42259", \
          "1.07523, 1.22032, 1.34817, 1.5914, 1.81858"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.064217, 0.118098, 0.214396, 0.504524, 0.815888", \
          "0.0639001, 0.118376, 0.214945, 0.505777, 0.816964", \
          "0.0695681, 0.120851, 0.217793, 0.50926, 0.819792", \
          "0.0999092, 0.14792, 0.23626, 0.516471, 0.823831", \
          "0.149213, 0.197778, 0.28133, 0.540597, 0.837772"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.627312, 0.723335, 0.817017, 1.01192, 1.19549", \
          "0.700939, 0.796715, 0.890324, 1.08549, 1.2693", \
          "0.919599, 1.01562, 1.10936, 1.30493, 1.48913", \
          "1.19018, 1.28745, 1.38138, 1.57695, 1.76116", \
          "1.60367, 1.7055, 1.80066, 1.99659, 2.18028"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0728938, 0.115556, 0.193106, 0.413272, 0.649509", \
          "0.0728944, 0.11564, 0.193578, 0.414565, 0.650567", \
          "0.0730618, 0.115839, 0.193932, 0.415304, 0.651791", \
          "0.073889, 0.116224, 0.194245, 0.41538, 0.651722", \
          "0.0778152, 0.118445, 0.195243, 0.414213, 0.65007"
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
          "0.682226, 0.686669, 0.68892, 0.69028, 0.690669", \
          "0.757302, 0.761828, 0.764276, 0.765762, 0.766166", \
          "0.990664, 0.995379, 0.998024, 0.99968, 1.00011", \
          "1.30419, 1.30925, 1.31206, 1.31383, 1.31434", \
          "1.86157, 1.86757, 1.87046, 1.8727, 1.87323"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.225132, 0.227589, 0.228657, 0.229386, 0.229634", \
          "0.224886, 0.2272, 0.228465, 0.229195, 0.229468", \
          "0.2254, 0.227678, 0.228891, 0.229583, 0.229775", \
          "0.227118, 0.229235, 0.230049, 0.230659, 0.23076", \
          "0.254641, 0.255563, 0.255857, 0.256017, 0.255873"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.332958, 0.333164, 0.333332, 0.333589, 0.333704", \
          "0.408431, 0.408602, 0.408759, 0.409011, 0.409134", \
          "0.642427, 0.642596, 0.642754, 0.643001, 0.643109", \
          "0.949328, 0.949514, 0.949659, 0.949849, 0.949941", \
          "1.4261, 1.42627, 1.42638, 1.42656, 1.42666"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.372721, 0.375846, 0.37659, 0.377157, 0.377261", \
          "0.37266, 0.375932, 0.376512, 0.377214, 0.37724", \
          "0.386141, 0.389097, 0.38959, 0.390213, 0.390575", \
          "0.488254, 0.49115, 0.491727, 0.492327, 0.492517", \
          "0.763572, 0.766954, 0.766767, 0.766907, 0.766972"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0376534, 0.0377789, 0.0380456, 0.0375773, 0.0373334", \
          "0.0386264, 0.0383139, 0.0384882, 0.038092, 0.0378885", \
          "0.0477757, 0.0459527, 0.0454248, 0.0446786, 0.0443639", \
          "0.0618004, 0.0584076, 0.0570087, 0.0556798, 0.0549042", \
          "0.0899359, 0.0843941, 0.0813633, 0.0786373, 0.0776785"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0517642, 0.0517038, 0.0520058, 0.0522135, 0.0522716", \
          "0.0522776, 0.0521676, 0.0524398, 0.0526948, 0.0527742", \
          "0.0576986, 0.0574546, 0.0576514, 0.0578935, 0.0579942", \
          "0.0662815, 0.0658696, 0.0659922, 0.0661953, 0.0662905", \
          "0.0847596, 0.0839887, 0.0839803, 0.084094, 0.0841627"
          );
        }
      }
    }
  }
  cell (knot_tmrdff_1) {
    area : 495.331;
    cell_leakage_power : 2364.93;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 3296.67;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 2829.3;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 3433.27;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 2775.48;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 3731.05;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 3450;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 3791.95;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 3391.34;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 570.11;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 570.105;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 269.928;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 269.922;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0373674;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.238008, 0.407469, 0.434461"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0793359, 0.287625, 0.482734"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.00324432, 0.0174962, 0.083424"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0530021, 0.0691199, 0.136592"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286876;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0717656, 0.160117, 0.281641", \
          "0.224164, 0.40125, 0.644297", \
          "0.450625, 0.644297, 1.06481"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0239219, 0, -0.0563281", \
          "0.160117, 0.1605, 0.257719", \
          "0.281641, 0.322148, 0.443672"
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
          "-0.0239219, -0.0960703, -0.168984", \
          "-0.0960703, -0.321, -0.515438", \
          "-0.112656, -0.386578, -0.798609"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0640469, 0.168984", \
          "0.0320234, -0.08025, -0.128859", \
          "0.225313, 0, -0.266203"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "-0.00652121, 0.00386474, 0.038895"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0265766, 0.0361681, 0.0712448"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0262754;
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
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.038204, 0.0370144, 0.0355075"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0531858, 0.0512478, 0.0498923"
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
      capacitance : 0.0054762;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.219486, 0.265847, 0.344541, 0.557725, 0.776283", \
          "0.270332, 0.316609, 0.395209, 0.608234, 0.826707", \
          "0.344559, 0.390669, 0.469174, 0.682529, 0.901121", \
          "0.379437, 0.42538, 0.503375, 0.716036, 0.934767", \
          "0.366293, 0.412221, 0.489729, 0.701628, 0.919758"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0187392, 0.0752104, 0.183208, 0.478774, 0.786239", \
          "0.0187365, 0.0750498, 0.183042, 0.478404, 0.78603", \
          "0.0188177, 0.0749649, 0.183102, 0.479029, 0.786067", \
          "0.0191932, 0.0746302, 0.182152, 0.478509, 0.785439", \
          "0.0201017, 0.0743875, 0.181321, 0.477082, 0.785345"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.211814, 0.251022, 0.31344, 0.483365, 0.655938", \
          "0.269504, 0.308531, 0.370712, 0.540162, 0.712494", \
          "0.346868, 0.385642, 0.447435, 0.616077, 0.788029", \
          "0.405754, 0.444407, 0.506075, 0.674481, 0.846202", \
          "0.483189, 0.521693, 0.583177, 0.751373, 0.923105"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0166951, 0.0589905, 0.140561, 0.36525, 0.594358", \
          "0.016613, 0.0587495, 0.140072, 0.364545, 0.593497", \
          "0.0164945, 0.0584169, 0.139454, 0.36338, 0.591797", \
          "0.0164667, 0.0582726, 0.139261, 0.362844, 0.591147", \
          "0.0164259, 0.0580824, 0.138864, 0.362799, 0.592301"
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
          "0.681574, 0.838318, 0.98312, 1.25213, 1.48786", \
          "0.744738, 0.901545, 1.04634, 1.31534, 1.55117", \
          "0.946478, 1.10339, 1.24821, 1.51707, 1.75304", \
          "1.23014, 1.38724, 1.53207, 1.80095, 2.03686", \
          "1.7232, 1.92114, 2.08511, 2.36424, 2.60225"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101982, 0.178954, 0.2808, 0.545596, 0.828302", \
          "0.1021, 0.179109, 0.280805, 0.545799, 0.828729", \
          "0.102197, 0.179283, 0.281038, 0.545746, 0.828919", \
          "0.10254, 0.179235, 0.281061, 0.545697, 0.828728", \
          "0.141247, 0.214344, 0.307202, 0.556377, 0.833844"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.81764, 2.00062, 2.1537, 2.40683, 2.60969", \
          "1.8847, 2.06755, 2.22065, 2.4736, 2.6763", \
          "2.09463, 2.27705, 2.42986, 2.68244, 2.88448", \
          "2.38006, 2.56209, 2.71451, 2.96648, 3.16837", \
          "2.95911, 3.14124, 3.29361, 3.5457, 3.74765"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.123622, 0.194881, 0.276007, 0.469024, 0.670026", \
          "0.123493, 0.194818, 0.275671, 0.46947, 0.669329", \
          "0.12327, 0.194813, 0.275676, 0.469506, 0.669473", \
          "0.123144, 0.19491, 0.275673, 0.46901, 0.669581", \
          "0.123168, 0.194631, 0.276183, 0.469657, 0.669856"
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
          "2.32126, 2.32166, 2.32167, 2.31962, 2.31625", \
          "2.36937, 2.37041, 2.37134, 2.36919, 2.36371", \
          "2.50448, 2.50707, 2.50997, 2.51286, 2.51385", \
          "2.79655, 2.79893, 2.80168, 2.80454, 2.80557", \
          "3.40869, 3.41093, 3.41395, 3.41681, 3.41787"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.719095, 0.718297, 0.718427, 0.718445, 0.718323", \
          "0.716102, 0.715937, 0.716021, 0.716719, 0.716293", \
          "0.71109, 0.710535, 0.71092, 0.711065, 0.710477", \
          "0.711369, 0.711528, 0.710694, 0.699989, 0.69447", \
          "0.680806, 0.682326, 0.683189, 0.684307, 0.685056"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.20409, 1.20412, 1.20414, 1.20416, 1.20417", \
          "1.26306, 1.2631, 1.26311, 1.26313, 1.26314", \
          "1.46292, 1.46293, 1.46294, 1.46296, 1.46297", \
          "1.75465, 1.75463, 1.75464, 1.75464, 1.75465", \
          "2.36828, 2.36829, 2.3683, 2.36832, 2.36834"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.12269, 1.1232, 1.12343, 1.12362, 1.12376", \
          "1.12279, 1.12351, 1.12367, 1.12376, 1.12379", \
          "1.12301, 1.12346, 1.12362, 1.12372, 1.12375", \
          "1.12287, 1.12316, 1.12328, 1.12326, 1.12329", \
          "1.18583, 1.18643, 1.18661, 1.18672, 1.18675"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.142833, 0.143549, 0.143905, 0.143329, 0.142954", \
          "0.142826, 0.143546, 0.143889, 0.143307, 0.142942", \
          "0.16051, 0.161198, 0.161552, 0.16099, 0.16061", \
          "0.190793, 0.191409, 0.191817, 0.191399, 0.190631", \
          "0.255017, 0.255531, 0.255937, 0.25557, 0.255154"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.173455, 0.174219, 0.174601, 0.174794, 0.174852", \
          "0.175876, 0.176646, 0.17702, 0.177226, 0.177277", \
          "0.192091, 0.192867, 0.193236, 0.193437, 0.193487", \
          "0.217252, 0.218028, 0.218385, 0.21859, 0.218643", \
          "0.2711, 0.271865, 0.272225, 0.272385, 0.272435"
          );
        }
      }
    }
  }
  cell (knot_footer_w8) {
    area : 63.504;
    cell_leakage_power : 0.0220627;
    leakage_power () {
      when : "!SLEEP";
      value : 0.0220627;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0129406;
      max_transition : 2.5074;
    }
    pin (VGND) {
      direction : inout;
    }
  }
}
