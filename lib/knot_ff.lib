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
      value : 189.419;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 189.417;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 91.9874;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 91.985;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0100049;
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
          "-0.00130765, -0.000723068, 0.00379742, 0.0109749, 0.0263208"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0162494, 0.0170267, 0.0219111, 0.0292973, 0.0448086"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00552896;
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
          "-0.0010531, -0.000501177, 0.0024605, 0.00643692, 0.0142613"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00810579, 0.00855528, 0.0112684, 0.0151843, 0.0230982"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00500746;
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
          "0.0164491, 0.0164135, 0.0163064, 0.0162014, 0.0163139"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.013438, 0.013226, 0.0131034, 0.0130102, 0.0129666"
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
      capacitance : 0.00688093;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0906872, 0.147964, 0.231608, 0.444331, 0.660863", \
          "0.149132, 0.20581, 0.28931, 0.502164, 0.718769", \
          "0.237641, 0.30822, 0.395869, 0.609494, 0.825874", \
          "0.281789, 0.366491, 0.464179, 0.679176, 0.895545", \
          "0.277802, 0.379204, 0.497003, 0.719465, 0.934764"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0316449, 0.0912415, 0.194531, 0.483125, 0.788829", \
          "0.0333139, 0.0917192, 0.194643, 0.483103, 0.78865", \
          "0.0518948, 0.110433, 0.203721, 0.485129, 0.789812", \
          "0.0700259, 0.136258, 0.221933, 0.490093, 0.791258", \
          "0.0994532, 0.176469, 0.261482, 0.503904, 0.797219"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101664, 0.158367, 0.232311, 0.39877, 0.566365", \
          "0.158065, 0.214173, 0.287965, 0.454413, 0.622032", \
          "0.230128, 0.285619, 0.358816, 0.524148, 0.691439", \
          "0.284425, 0.340224, 0.413709, 0.579555, 0.74664", \
          "0.357247, 0.414351, 0.488382, 0.654501, 0.821814"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0332502, 0.0853406, 0.157977, 0.362713, 0.587502", \
          "0.032299, 0.084904, 0.157763, 0.36245, 0.587786", \
          "0.0326455, 0.0844654, 0.156855, 0.361014, 0.586706", \
          "0.0336338, 0.0853354, 0.157667, 0.361513, 0.585503", \
          "0.0368451, 0.0876722, 0.159065, 0.362139, 0.587322"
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
          "0.249078, 0.327872, 0.418896, 0.636144, 0.858509", \
          "0.321048, 0.400201, 0.491612, 0.709378, 0.932139", \
          "0.538615, 0.620899, 0.713951, 0.934321, 1.15823", \
          "0.762249, 0.868313, 0.972178, 1.1978, 1.42259", \
          "1.07522, 1.22035, 1.34817, 1.59139, 1.81864"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.06418, 0.118098, 0.214396, 0.504524, 0.815888", \
          "0.0639514, 0.118377, 0.214944, 0.505777, 0.816963", \
          "0.0696074, 0.121004, 0.217722, 0.50927, 0.819638", \
          "0.0998381, 0.147921, 0.236261, 0.516471, 0.823833", \
          "0.14928, 0.197808, 0.281333, 0.540641, 0.837684"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.627314, 0.7233, 0.816963, 1.01193, 1.19542", \
          "0.700921, 0.79672, 0.890323, 1.08547, 1.26928", \
          "0.919603, 1.01559, 1.10936, 1.30488, 1.48909", \
          "1.19019, 1.28742, 1.38137, 1.577, 1.76123", \
          "1.60366, 1.7055, 1.80069, 1.99657, 2.18029"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0729022, 0.115515, 0.193144, 0.413425, 0.64872", \
          "0.0728815, 0.115656, 0.193459, 0.414552, 0.650447", \
          "0.0730558, 0.115848, 0.193906, 0.415527, 0.651821", \
          "0.0738729, 0.116213, 0.194182, 0.415459, 0.651548", \
          "0.0778161, 0.118461, 0.19519, 0.414252, 0.650208"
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
          "0.682282, 0.686715, 0.688975, 0.690348, 0.690705", \
          "0.757319, 0.761884, 0.764298, 0.76582, 0.766222", \
          "0.990698, 0.995428, 0.998104, 0.999742, 1.0002", \
          "1.30422, 1.30931, 1.3121, 1.31389, 1.31442", \
          "1.86163, 1.86765, 1.87054, 1.87261, 1.87324"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.22518, 0.227828, 0.228938, 0.229497, 0.229575", \
          "0.224802, 0.227333, 0.228539, 0.229185, 0.229502", \
          "0.225551, 0.22769, 0.22879, 0.229597, 0.229696", \
          "0.227072, 0.229255, 0.23021, 0.230623, 0.230889", \
          "0.254628, 0.255542, 0.255804, 0.255754, 0.255781"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.33296, 0.333172, 0.333335, 0.333585, 0.333701", \
          "0.40843, 0.408587, 0.408772, 0.409021, 0.409145", \
          "0.642427, 0.642597, 0.642753, 0.642991, 0.643102", \
          "0.949281, 0.9495, 0.949659, 0.949862, 0.949955", \
          "1.42605, 1.42623, 1.42637, 1.42656, 1.42666"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.372747, 0.375862, 0.37671, 0.377166, 0.377442", \
          "0.37297, 0.37585, 0.376534, 0.377338, 0.377515", \
          "0.385763, 0.389209, 0.389995, 0.390538, 0.390624", \
          "0.486862, 0.491181, 0.492228, 0.49229, 0.492493", \
          "0.762654, 0.766443, 0.767655, 0.766817, 0.767154"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0383355, 0.0384659, 0.0387306, 0.0382702, 0.038024", \
          "0.0393165, 0.0390089, 0.0391858, 0.0387994, 0.0385953", \
          "0.0485106, 0.046688, 0.0461654, 0.0454138, 0.0451477", \
          "0.0626119, 0.0592234, 0.0578247, 0.0564986, 0.0557323", \
          "0.0909193, 0.0853819, 0.0823513, 0.0796302, 0.0786725"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0517652, 0.0517008, 0.0520063, 0.0522123, 0.0522713", \
          "0.0522777, 0.0521685, 0.0524387, 0.0526953, 0.0527752", \
          "0.0576949, 0.057455, 0.0576514, 0.057894, 0.0579947", \
          "0.0662813, 0.0658696, 0.0659917, 0.0661949, 0.0662928", \
          "0.0847598, 0.0839896, 0.0839787, 0.0840948, 0.084163"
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
