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
      capacitance : 0.00998704;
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
          "-0.00109204, -0.000526269, 0.0039854, 0.0111502, 0.0264822"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0162148, 0.0169886, 0.0218692, 0.0292522, 0.0447578"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0055288;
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
          "-0.00113088, -0.000584564, 0.002376, 0.00635138, 0.0141667"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00806208, 0.00850925, 0.0112167, 0.0151246, 0.0230292"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0050051;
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
          "0.0163538, 0.0164103, 0.0162051, 0.0161564, 0.016308"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0133651, 0.013187, 0.0130556, 0.0129654, 0.0129104"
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
      capacitance : 0.00687999;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0905485, 0.147817, 0.231457, 0.444176, 0.660706", \
          "0.149009, 0.205693, 0.289185, 0.502035, 0.718642", \
          "0.237476, 0.308065, 0.395719, 0.609339, 0.825722", \
          "0.281591, 0.366318, 0.464009, 0.678998, 0.89537", \
          "0.277625, 0.379083, 0.49688, 0.719359, 0.934658"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316478, 0.0912416, 0.194535, 0.483216, 0.788844", \
          "0.0333276, 0.091728, 0.194655, 0.483136, 0.788567", \
          "0.0519262, 0.110461, 0.203736, 0.485244, 0.788878", \
          "0.0700061, 0.136323, 0.221928, 0.490105, 0.791456", \
          "0.0992849, 0.176503, 0.261511, 0.503935, 0.797204"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101664, 0.158371, 0.232312, 0.398771, 0.566365", \
          "0.158065, 0.214176, 0.287964, 0.454415, 0.622029", \
          "0.230127, 0.285626, 0.358811, 0.524153, 0.691448", \
          "0.284424, 0.340224, 0.413716, 0.579553, 0.746638", \
          "0.357245, 0.41434, 0.488382, 0.654509, 0.821831"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0332502, 0.0853194, 0.157977, 0.362714, 0.58749", \
          "0.0323, 0.0848557, 0.157763, 0.362447, 0.587849", \
          "0.0326456, 0.0844559, 0.156873, 0.361012, 0.587342", \
          "0.0336368, 0.0853354, 0.157655, 0.361394, 0.585519", \
          "0.0368838, 0.0876716, 0.159065, 0.362144, 0.587421"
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
          "0.249075, 0.327869, 0.418873, 0.636143, 0.858511", \
          "0.321043, 0.400218, 0.491623, 0.709378, 0.932137", \
          "0.538614, 0.620911, 0.713935, 0.934307, 1.15825", \
          "0.762246, 0.868313, 0.972178, 1.1978, 1.42258", \
          "1.07522, 1.22035, 1.34825, 1.59143, 1.81863"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0641969, 0.118098, 0.214389, 0.504524, 0.815888", \
          "0.0639936, 0.118376, 0.214944, 0.505777, 0.816963", \
          "0.0695696, 0.121004, 0.217721, 0.509268, 0.82004", \
          "0.0999645, 0.14792, 0.236261, 0.516471, 0.823775", \
          "0.149209, 0.197899, 0.281332, 0.5406, 0.837707"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.62731, 0.723334, 0.81699, 1.01192, 1.19549", \
          "0.700935, 0.796735, 0.890325, 1.08549, 1.26929", \
          "0.919597, 1.01558, 1.10935, 1.30493, 1.48913", \
          "1.19018, 1.28744, 1.38138, 1.57695, 1.76116", \
          "1.60366, 1.70552, 1.80066, 1.99659, 2.1803"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0729085, 0.115555, 0.193097, 0.413232, 0.649508", \
          "0.0728859, 0.115615, 0.193579, 0.414565, 0.650571", \
          "0.0730637, 0.115867, 0.193927, 0.415302, 0.651791", \
          "0.0739091, 0.116188, 0.194168, 0.41538, 0.651722", \
          "0.077759, 0.118435, 0.195245, 0.414659, 0.65023"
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
          "0.682195, 0.686662, 0.688912, 0.690307, 0.690654", \
          "0.757259, 0.761816, 0.764275, 0.765749, 0.766155", \
          "0.990625, 0.995356, 0.998002, 0.999677, 1.00011", \
          "1.30422, 1.30925, 1.31208, 1.31384, 1.31436", \
          "1.86158, 1.86746, 1.87055, 1.87253, 1.87326"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.225119, 0.227816, 0.228945, 0.229496, 0.229551", \
          "0.224862, 0.227198, 0.228487, 0.229194, 0.229482", \
          "0.225405, 0.227802, 0.228884, 0.229584, 0.229761", \
          "0.227025, 0.229235, 0.230104, 0.230603, 0.230794", \
          "0.254552, 0.255514, 0.255751, 0.255785, 0.255538"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.332961, 0.333167, 0.333329, 0.333585, 0.333701", \
          "0.40843, 0.408605, 0.408764, 0.409025, 0.409149", \
          "0.642428, 0.642576, 0.642765, 0.642984, 0.64309", \
          "0.949319, 0.949507, 0.949668, 0.94986, 0.949953", \
          "1.42611, 1.42627, 1.42639, 1.42657, 1.42667"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.37296, 0.37587, 0.376712, 0.377173, 0.377401", \
          "0.372863, 0.375785, 0.376657, 0.377044, 0.377298", \
          "0.385624, 0.388967, 0.389788, 0.390549, 0.390687", \
          "0.488373, 0.491304, 0.49212, 0.492865, 0.493024", \
          "0.763262, 0.766699, 0.767821, 0.768207, 0.768276"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0376497, 0.0377796, 0.0380445, 0.0375705, 0.0373351", \
          "0.0386254, 0.0383157, 0.0384916, 0.0380954, 0.0378916", \
          "0.047776, 0.0459508, 0.0454285, 0.0446704, 0.0444119", \
          "0.0618009, 0.0584131, 0.057013, 0.0556798, 0.0549191", \
          "0.0899412, 0.0843992, 0.0813705, 0.0786375, 0.0776828"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0517654, 0.0517075, 0.0520052, 0.0522162, 0.0522716", \
          "0.0522773, 0.0521691, 0.0524397, 0.0526934, 0.0527742", \
          "0.0576951, 0.0574553, 0.0576521, 0.057894, 0.0579938", \
          "0.0662802, 0.0658696, 0.0659923, 0.066197, 0.0662921", \
          "0.0847599, 0.0839869, 0.0839787, 0.0840933, 0.0841635"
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
      capacitance : 0.0373168;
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
          "0.00395701, 0.0181603, 0.0840516"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0530135, 0.0691235, 0.136603"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286877;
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
          "0.281641, 0.257719, 0.443672"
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
          "-0.00665094, 0.0037387, 0.0387697"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0265589, 0.0361459, 0.071217"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.026267;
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
          "0.0381889, 0.037033, 0.0353726"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.053198, 0.051264, 0.0498897"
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
      capacitance : 0.00547715;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.219481, 0.265842, 0.344548, 0.557719, 0.776278", \
          "0.270325, 0.316588, 0.395212, 0.608232, 0.826697", \
          "0.344564, 0.390672, 0.469156, 0.682515, 0.901113", \
          "0.379449, 0.425382, 0.503386, 0.716034, 0.934764", \
          "0.36629, 0.412207, 0.489716, 0.701619, 0.91976"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0187078, 0.075198, 0.183207, 0.478774, 0.786021", \
          "0.0187207, 0.0750934, 0.18303, 0.478433, 0.786123", \
          "0.0188238, 0.074956, 0.183116, 0.479031, 0.785932", \
          "0.0191824, 0.0746117, 0.182148, 0.478509, 0.78501", \
          "0.0201004, 0.0744974, 0.181353, 0.477094, 0.785276"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.211814, 0.251017, 0.313436, 0.483365, 0.655936", \
          "0.269503, 0.308532, 0.370709, 0.540162, 0.712491", \
          "0.346873, 0.385642, 0.447436, 0.616076, 0.788026", \
          "0.405739, 0.444407, 0.506075, 0.674481, 0.846189", \
          "0.483185, 0.521704, 0.583177, 0.751375, 0.923102"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0166949, 0.058983, 0.140557, 0.36525, 0.59437", \
          "0.0166148, 0.0587544, 0.140092, 0.364542, 0.593491", \
          "0.0164984, 0.0584169, 0.139446, 0.36338, 0.591796", \
          "0.0164554, 0.0582726, 0.139261, 0.362844, 0.590988", \
          "0.0164319, 0.0580919, 0.138825, 0.362691, 0.592285"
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
          "0.681563, 0.838318, 0.98311, 1.25211, 1.48786", \
          "0.744743, 0.90157, 1.04635, 1.31537, 1.55112", \
          "0.946473, 1.10339, 1.24822, 1.51707, 1.75298", \
          "1.23016, 1.38723, 1.53208, 1.80094, 2.0369", \
          "1.72321, 1.92112, 2.08514, 2.36423, 2.60225"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101976, 0.179259, 0.280788, 0.54572, 0.828548", \
          "0.102052, 0.179491, 0.280876, 0.545685, 0.827823", \
          "0.102205, 0.179284, 0.280877, 0.545746, 0.828585", \
          "0.102524, 0.179269, 0.280889, 0.545688, 0.828896", \
          "0.141295, 0.21465, 0.306685, 0.556376, 0.834428"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.81763, 2.00062, 2.15368, 2.40684, 2.6097", \
          "1.88471, 2.06755, 2.22055, 2.47364, 2.67629", \
          "2.09455, 2.27701, 2.42987, 2.68245, 2.88471", \
          "2.38007, 2.56208, 2.71462, 2.96659, 3.16846", \
          "2.95908, 3.14127, 3.29362, 3.54563, 3.74772"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.123675, 0.194849, 0.275999, 0.469055, 0.670052", \
          "0.123493, 0.194804, 0.275746, 0.468814, 0.669402", \
          "0.123256, 0.194895, 0.275663, 0.468986, 0.669844", \
          "0.123135, 0.19478, 0.275643, 0.469602, 0.670119", \
          "0.123368, 0.195075, 0.275777, 0.468433, 0.669334"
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
          "2.32152, 2.3215, 2.32158, 2.31962, 2.31617", \
          "2.36969, 2.37067, 2.37133, 2.3692, 2.36371", \
          "2.50448, 2.50705, 2.50993, 2.51281, 2.51391", \
          "2.79642, 2.79891, 2.80167, 2.80454, 2.80558", \
          "3.40868, 3.41115, 3.41397, 3.41678, 3.41778"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.719037, 0.718226, 0.718353, 0.718519, 0.718285", \
          "0.71615, 0.715971, 0.716029, 0.716713, 0.716293", \
          "0.71119, 0.710649, 0.710935, 0.711252, 0.710699", \
          "0.711295, 0.71144, 0.710795, 0.700228, 0.694359", \
          "0.681154, 0.682353, 0.683137, 0.684367, 0.684771"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.20408, 1.2041, 1.20412, 1.20414, 1.20415", \
          "1.26314, 1.26312, 1.26313, 1.26315, 1.26316", \
          "1.46291, 1.46293, 1.46294, 1.46296, 1.46297", \
          "1.75463, 1.7546, 1.75461, 1.75463, 1.75464", \
          "2.36829, 2.36829, 2.3683, 2.36833, 2.36834"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.12298, 1.12348, 1.12367, 1.12378, 1.12381", \
          "1.12295, 1.1235, 1.12368, 1.12377, 1.1237", \
          "1.12281, 1.12345, 1.12362, 1.12372, 1.12375", \
          "1.12281, 1.12298, 1.12316, 1.12327, 1.1233", \
          "1.18583, 1.18639, 1.18657, 1.18668, 1.18671"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.14272, 0.143447, 0.143798, 0.143223, 0.142794", \
          "0.142719, 0.143447, 0.143782, 0.143204, 0.142844", \
          "0.160387, 0.16108, 0.161443, 0.160881, 0.160496", \
          "0.190652, 0.191282, 0.191693, 0.19127, 0.190523", \
          "0.254855, 0.255379, 0.255793, 0.255421, 0.255001"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.173455, 0.174206, 0.174605, 0.174794, 0.174845", \
          "0.175873, 0.176642, 0.17701, 0.177226, 0.177272", \
          "0.19209, 0.192867, 0.193241, 0.193437, 0.193487", \
          "0.217256, 0.218028, 0.218385, 0.21859, 0.218643", \
          "0.271101, 0.271864, 0.272227, 0.27239, 0.272442"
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
