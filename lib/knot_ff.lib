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
      capacitance : 0.010001;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.190406, 0.455406, 0.482734"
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
          "-0.00131917, -0.000752441, 0.00376489, 0.0109345, 0.0262713"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0162083, 0.0169887, 0.0218704, 0.0292525, 0.0447529"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0055274;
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
          "-0.00108103, -0.000537658, 0.00241945, 0.0063936, 0.0142097"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00806761, 0.00851599, 0.0112241, 0.0151337, 0.0230387"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00500589;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "1.75"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "2.4375"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0163536, 0.0164325, 0.016206, 0.0162184, 0.0163098"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.013366, 0.013188, 0.0130565, 0.0129663, 0.012911"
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
          "0.0905477, 0.147817, 0.231458, 0.444175, 0.660699", \
          "0.149013, 0.205692, 0.289185, 0.502039, 0.718639", \
          "0.237481, 0.308064, 0.39572, 0.60934, 0.825717", \
          "0.281593, 0.366309, 0.46401, 0.678999, 0.895371", \
          "0.27769, 0.379086, 0.496882, 0.719349, 0.934649"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316455, 0.0912464, 0.194535, 0.48313, 0.788621", \
          "0.0333593, 0.0917241, 0.194658, 0.483264, 0.788684", \
          "0.051941, 0.110455, 0.203735, 0.485323, 0.789057", \
          "0.0700557, 0.136335, 0.221928, 0.490073, 0.791494", \
          "0.0994577, 0.176487, 0.261492, 0.503935, 0.796343"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101664, 0.15837, 0.232311, 0.398767, 0.566365", \
          "0.158064, 0.214173, 0.287965, 0.454413, 0.622034", \
          "0.230136, 0.285619, 0.358814, 0.524157, 0.691442", \
          "0.284426, 0.340224, 0.413716, 0.579546, 0.746639", \
          "0.357242, 0.414351, 0.488385, 0.654491, 0.821813"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0332501, 0.0853387, 0.157977, 0.362713, 0.58749", \
          "0.0322987, 0.0849078, 0.157763, 0.362447, 0.587808", \
          "0.0326398, 0.0844567, 0.156851, 0.360997, 0.587372", \
          "0.0336368, 0.0853354, 0.157655, 0.361384, 0.585522", \
          "0.0368823, 0.087672, 0.159063, 0.362147, 0.587318"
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
          "0.249078, 0.327871, 0.418895, 0.636145, 0.858511", \
          "0.321049, 0.400202, 0.491605, 0.709377, 0.93214", \
          "0.538615, 0.620899, 0.713937, 0.934318, 1.15826", \
          "0.762248, 0.868314, 0.972213, 1.1978, 1.42259", \
          "1.07523, 1.22032, 1.34824, 1.59139, 1.81858"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0642298, 0.118098, 0.214396, 0.504524, 0.815888", \
          "0.0639016, 0.118376, 0.214944, 0.505777, 0.816964", \
          "0.0695683, 0.120851, 0.217754, 0.50927, 0.819785", \
          "0.0999094, 0.147921, 0.236261, 0.516471, 0.823832", \
          "0.149215, 0.197777, 0.281333, 0.540641, 0.837784"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.627316, 0.723334, 0.817017, 1.01191, 1.19549", \
          "0.700939, 0.796715, 0.890324, 1.08549, 1.26929", \
          "0.919577, 1.0156, 1.10936, 1.30493, 1.48911", \
          "1.19019, 1.28744, 1.38138, 1.57699, 1.76118", \
          "1.60367, 1.70551, 1.80066, 1.99659, 2.18028"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0729084, 0.115546, 0.193097, 0.413356, 0.649508", \
          "0.0728952, 0.115651, 0.193578, 0.414565, 0.650571", \
          "0.0730619, 0.115834, 0.193932, 0.415303, 0.651866", \
          "0.0739094, 0.116224, 0.194244, 0.415323, 0.651504", \
          "0.0777893, 0.118452, 0.195245, 0.414166, 0.650063"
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
          "0.682256, 0.686689, 0.68892, 0.690282, 0.690654", \
          "0.757303, 0.761818, 0.764276, 0.765762, 0.766153", \
          "0.990646, 0.995366, 0.998024, 0.999681, 1.00013", \
          "1.30417, 1.30925, 1.31206, 1.31384, 1.31432", \
          "1.86159, 1.8677, 1.87046, 1.87259, 1.8732"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.225103, 0.227711, 0.228657, 0.22942, 0.229546", \
          "0.224885, 0.227311, 0.228466, 0.229195, 0.229483", \
          "0.225389, 0.227712, 0.228891, 0.229584, 0.229709", \
          "0.227177, 0.229235, 0.230049, 0.23068, 0.230772", \
          "0.254633, 0.255524, 0.255857, 0.255771, 0.255873"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.332961, 0.333167, 0.333329, 0.333585, 0.333701", \
          "0.408429, 0.408605, 0.408764, 0.409025, 0.409148", \
          "0.642428, 0.642576, 0.642765, 0.642984, 0.64309", \
          "0.949319, 0.949507, 0.949668, 0.94986, 0.949953", \
          "1.42611, 1.42627, 1.42639, 1.42657, 1.42667"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.372737, 0.375851, 0.376586, 0.377225, 0.377408", \
          "0.372857, 0.375908, 0.376698, 0.377328, 0.377381", \
          "0.386103, 0.38894, 0.390016, 0.390703, 0.390697", \
          "0.487532, 0.491244, 0.492259, 0.492838, 0.49285", \
          "0.763436, 0.766984, 0.7673, 0.768113, 0.768412"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0376561, 0.037786, 0.0380477, 0.0375794, 0.0373285", \
          "0.0386286, 0.0383174, 0.0384903, 0.0380943, 0.0378927", \
          "0.0477784, 0.0459533, 0.0454271, 0.0446807, 0.0443669", \
          "0.0618025, 0.0584149, 0.0570113, 0.0556855, 0.0549221", \
          "0.0899392, 0.0844019, 0.0813664, 0.0786397, 0.0776718"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0517652, 0.0517046, 0.0520061, 0.0522158, 0.0522716", \
          "0.052278, 0.0521673, 0.0524398, 0.0526948, 0.0527763", \
          "0.0576976, 0.0574559, 0.0576503, 0.0578943, 0.0579952", \
          "0.066281, 0.0658696, 0.0659922, 0.0661952, 0.0662908", \
          "0.084761, 0.0839896, 0.0839805, 0.0840901, 0.0841638"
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
      capacitance : 0.03737;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.253875, 0.431438, 0.482734"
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
          "0.00323856, 0.0175002, 0.0834266"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0530042, 0.0691255, 0.136599"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286875;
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
          "-0.00652067, 0.00386749, 0.0389004"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0265777, 0.036171, 0.0712494"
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
          "3.125"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "2.25"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0381852, 0.0370208, 0.0355104"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0532185, 0.0512454, 0.0498973"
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
      capacitance : 0.00547695;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.219482, 0.265842, 0.344546, 0.557719, 0.776275", \
          "0.270328, 0.316592, 0.395207, 0.60823, 0.826703", \
          "0.344558, 0.390666, 0.469155, 0.682528, 0.90111", \
          "0.379452, 0.425384, 0.503373, 0.716036, 0.93476", \
          "0.366299, 0.412216, 0.489722, 0.701631, 0.91977"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0187326, 0.0751937, 0.183207, 0.478766, 0.786257", \
          "0.01873, 0.0750611, 0.183039, 0.478375, 0.786059", \
          "0.0188153, 0.0749184, 0.183116, 0.479033, 0.786023", \
          "0.0191932, 0.0745929, 0.182149, 0.47851, 0.785723", \
          "0.0201005, 0.0744878, 0.181345, 0.477093, 0.78534"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.211815, 0.251017, 0.313434, 0.483365, 0.655937", \
          "0.269503, 0.308531, 0.370711, 0.540157, 0.712494", \
          "0.34687, 0.385636, 0.447435, 0.616077, 0.788029", \
          "0.405748, 0.444419, 0.506075, 0.674482, 0.846195", \
          "0.483185, 0.521705, 0.58319, 0.751373, 0.923104"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0166956, 0.058983, 0.140557, 0.365248, 0.594357", \
          "0.016615, 0.0587503, 0.140096, 0.364465, 0.592784", \
          "0.016493, 0.0583862, 0.139443, 0.36338, 0.591797", \
          "0.0164613, 0.058273, 0.139261, 0.362836, 0.591132", \
          "0.016432, 0.0580386, 0.138914, 0.362782, 0.592318"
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
          "0.681577, 0.838322, 0.983124, 1.25214, 1.48788", \
          "0.744739, 0.901539, 1.04635, 1.31535, 1.55115", \
          "0.946479, 1.10337, 1.24818, 1.51706, 1.75307", \
          "1.23014, 1.38723, 1.53208, 1.80094, 2.03685", \
          "1.7232, 1.92113, 2.08511, 2.36423, 2.60225"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101984, 0.178954, 0.280803, 0.545596, 0.828582", \
          "0.102098, 0.179015, 0.280845, 0.545811, 0.828618", \
          "0.102199, 0.179086, 0.280753, 0.545741, 0.828913", \
          "0.102544, 0.179161, 0.280931, 0.545687, 0.828573", \
          "0.141227, 0.214351, 0.307202, 0.556376, 0.834428"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.81763, 2.00059, 2.15367, 2.40685, 2.60965", \
          "1.88471, 2.06755, 2.22055, 2.47361, 2.67633", \
          "2.0945, 2.27702, 2.42983, 2.68229, 2.88444", \
          "2.38012, 2.56206, 2.71459, 2.96657, 3.1684", \
          "2.95911, 3.14124, 3.29376, 3.54563, 3.74759"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.123666, 0.194706, 0.275986, 0.469123, 0.669375", \
          "0.123493, 0.194802, 0.275692, 0.469139, 0.670083", \
          "0.123277, 0.194894, 0.275686, 0.468858, 0.669519", \
          "0.122974, 0.194916, 0.275625, 0.469524, 0.669393", \
          "0.123237, 0.194658, 0.275563, 0.468697, 0.669538"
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
          "2.32153, 2.32153, 2.3216, 2.31963, 2.31622", \
          "2.36979, 2.37052, 2.37137, 2.36926, 2.36373", \
          "2.50449, 2.50708, 2.50998, 2.51288, 2.51391", \
          "2.7965, 2.79877, 2.80165, 2.80456, 2.80559", \
          "3.40876, 3.41112, 3.41394, 3.41677, 3.41797"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.719035, 0.718252, 0.718368, 0.718516, 0.717583", \
          "0.716115, 0.715826, 0.715464, 0.716573, 0.716294", \
          "0.711295, 0.71057, 0.710835, 0.711055, 0.710449", \
          "0.711215, 0.711334, 0.710741, 0.700184, 0.694359", \
          "0.681101, 0.682172, 0.682804, 0.684521, 0.685014"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.20411, 1.20414, 1.20416, 1.20418, 1.20419", \
          "1.26308, 1.26311, 1.26313, 1.26315, 1.26316", \
          "1.46293, 1.46293, 1.46294, 1.46296, 1.46297", \
          "1.75464, 1.75466, 1.75467, 1.75469, 1.7547", \
          "2.36826, 2.36827, 2.36828, 2.3683, 2.36832"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.12302, 1.12347, 1.12366, 1.12377, 1.12381", \
          "1.12299, 1.12351, 1.12366, 1.12375, 1.12378", \
          "1.12296, 1.12331, 1.12348, 1.12358, 1.12361", \
          "1.1225, 1.12312, 1.12298, 1.12316, 1.1232", \
          "1.18644, 1.18696, 1.18712, 1.18722, 1.18726"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.142722, 0.143449, 0.1438, 0.143223, 0.142854", \
          "0.142718, 0.143444, 0.143782, 0.143204, 0.142839", \
          "0.160388, 0.16108, 0.161441, 0.160874, 0.160494", \
          "0.190652, 0.191281, 0.191691, 0.191267, 0.190407", \
          "0.254854, 0.255378, 0.25579, 0.255414, 0.255001"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.173439, 0.174228, 0.174577, 0.174794, 0.174846", \
          "0.175875, 0.176644, 0.177023, 0.177222, 0.177273", \
          "0.192092, 0.192869, 0.193238, 0.193436, 0.193487", \
          "0.21725, 0.218029, 0.218385, 0.218594, 0.218645", \
          "0.271101, 0.271876, 0.272223, 0.27239, 0.272442"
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
