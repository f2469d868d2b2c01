library (knot_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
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
  operating_conditions (knot_tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : knot_tt;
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
    cell_leakage_power : 212.104;
    leakage_power () {
      when : "!A&!B&!C";
      value : 181.561;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 189.681;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 193.3;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 254.843;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 219.239;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 227.538;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 236.87;
    }
    leakage_power () {
      when : "A&B&C";
      value : 193.799;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00632281;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00335775, -0.00348405, -0.00351764, -0.00353052, -0.00354118"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00359642, 0.0036123, 0.00362272, 0.00362689, 0.00363123"
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00771936;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00328341, -0.00336102, -0.00337785, -0.00338404, -0.00338903"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00366347, 0.0036921, 0.00369863, 0.0037002, 0.0037009"
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.0035272;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.000142505, -0.000152308, -0.00014885, -0.000147577, -0.000145665"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00167229, 0.00167871, 0.00168027, 0.0016803, 0.00168149"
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
          "0.0967771, 0.166674, 0.281634, 0.599501, 0.930029", \
          "0.158531, 0.228484, 0.343576, 0.661343, 0.991883", \
          "0.2652, 0.345118, 0.461032, 0.778916, 1.10991", \
          "0.340999, 0.4355, 0.55316, 0.871675, 1.2019", \
          "0.455515, 0.563385, 0.683986, 1.00331, 1.33467"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0250596, 0.109303, 0.274063, 0.735545, 1.21715", \
          "0.0258737, 0.109237, 0.273885, 0.735976, 1.21722", \
          "0.0367154, 0.114405, 0.274915, 0.736253, 1.21756", \
          "0.0487244, 0.12493, 0.277673, 0.735595, 1.218", \
          "0.0675286, 0.148414, 0.289153, 0.739246, 1.2194"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.124133, 0.191287, 0.286003, 0.540716, 0.804752", \
          "0.172283, 0.23941, 0.334186, 0.588773, 0.852768", \
          "0.269221, 0.344474, 0.441142, 0.69665, 0.960626", \
          "0.346184, 0.431221, 0.530329, 0.786323, 1.05057", \
          "0.444701, 0.545601, 0.650693, 0.908404, 1.17329"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0274905, 0.0905711, 0.209501, 0.551295, 0.908185", \
          "0.0277665, 0.0906505, 0.209271, 0.551085, 0.908683", \
          "0.0379285, 0.0985783, 0.212387, 0.552295, 0.908694", \
          "0.0498617, 0.110938, 0.218545, 0.55311, 0.909509", \
          "0.066676, 0.132942, 0.233848, 0.558072, 0.913618"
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
          "0.0986176, 0.170257, 0.285129, 0.602893, 0.933954", \
          "0.157578, 0.229319, 0.344269, 0.662109, 0.993108", \
          "0.26875, 0.348321, 0.464729, 0.78364, 1.11445", \
          "0.354638, 0.446267, 0.562716, 0.882191, 1.21336", \
          "0.46823, 0.580025, 0.699858, 1.01939, 1.35108"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0252864, 0.109251, 0.274005, 0.735437, 1.21705", \
          "0.0263089, 0.109247, 0.273586, 0.735944, 1.2151", \
          "0.0398725, 0.117527, 0.2762, 0.736673, 1.21461", \
          "0.0528322, 0.12955, 0.280853, 0.738623, 1.21683", \
          "0.0707229, 0.156149, 0.295835, 0.740145, 1.22192"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.131575, 0.198829, 0.293589, 0.548157, 0.812388", \
          "0.183614, 0.250557, 0.345332, 0.60006, 0.864053", \
          "0.298379, 0.374426, 0.471604, 0.727749, 0.991739", \
          "0.383033, 0.470055, 0.56871, 0.82574, 1.09137", \
          "0.490423, 0.594983, 0.699074, 0.956183, 1.22167"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0281946, 0.0916487, 0.209353, 0.551293, 0.908237", \
          "0.0290915, 0.0919901, 0.209295, 0.550535, 0.908464", \
          "0.0402492, 0.104204, 0.217392, 0.552452, 0.907716", \
          "0.0525173, 0.116693, 0.224809, 0.556227, 0.910877", \
          "0.0696133, 0.140139, 0.243616, 0.562401, 0.915559"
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
          "0.0810672, 0.150962, 0.265898, 0.58363, 0.914133", \
          "0.140283, 0.210473, 0.325549, 0.643432, 0.974245", \
          "0.238953, 0.318927, 0.434452, 0.752485, 1.08359", \
          "0.312782, 0.406201, 0.522439, 0.840689, 1.17125", \
          "0.407088, 0.523966, 0.647916, 0.966528, 1.29733"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0264324, 0.109201, 0.273001, 0.734007, 1.21623", \
          "0.0296002, 0.109451, 0.272947, 0.733998, 1.2164", \
          "0.048311, 0.117384, 0.275054, 0.735355, 1.21664", \
          "0.0645592, 0.13003, 0.278815, 0.737231, 1.21807", \
          "0.0876121, 0.15669, 0.290813, 0.73927, 1.21955"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.10173, 0.168471, 0.263228, 0.516556, 0.779946", \
          "0.156835, 0.223398, 0.318317, 0.571609, 0.835202", \
          "0.254715, 0.331586, 0.429325, 0.683934, 0.947217", \
          "0.325235, 0.41465, 0.516409, 0.771333, 1.03562", \
          "0.413636, 0.52388, 0.636442, 0.894104, 1.15788"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0292287, 0.0919148, 0.208542, 0.548828, 0.906253", \
          "0.0309859, 0.0923354, 0.208662, 0.548566, 0.906375", \
          "0.0481823, 0.103464, 0.214593, 0.550342, 0.907203", \
          "0.0631558, 0.117623, 0.220967, 0.55284, 0.908895", \
          "0.0844983, 0.144463, 0.238485, 0.557699, 0.912215"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00490774, 0.00519613, 0.00522293, 0.00503171, 0.00485468", \
          "0.0046532, 0.00487662, 0.0049146, 0.00477806, 0.00459254", \
          "0.00505712, 0.00512448, 0.00512279, 0.00502597, 0.00488538", \
          "0.00636795, 0.0062484, 0.00625694, 0.00604667, 0.00589543", \
          "0.0100313, 0.00961554, 0.00954209, 0.00946096, 0.00927709"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0179441, 0.0182495, 0.0183385, 0.0183885, 0.0184034", \
          "0.0177229, 0.0179789, 0.0180938, 0.0181561, 0.0181682", \
          "0.0182413, 0.0183177, 0.0184355, 0.0185329, 0.0185535", \
          "0.0197931, 0.0196864, 0.0197643, 0.0198649, 0.0198926", \
          "0.0237331, 0.0233449, 0.0233427, 0.0234185, 0.0234514"
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.00512728, 0.00545163, 0.00546138, 0.00528094, 0.00514425", \
          "0.00439146, 0.00462222, 0.00467042, 0.00450462, 0.0043309", \
          "0.004855, 0.00489911, 0.00489857, 0.00478803, 0.00462064", \
          "0.00635128, 0.0061894, 0.00621341, 0.00598286, 0.00581396", \
          "0.0103324, 0.00986139, 0.00976359, 0.00966758, 0.00950348"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0178592, 0.018183, 0.0182687, 0.0182887, 0.0183034", \
          "0.0171951, 0.0174494, 0.0175634, 0.0176194, 0.0176284", \
          "0.0178839, 0.0179326, 0.0180411, 0.0181372, 0.0181581", \
          "0.019629, 0.0194751, 0.0195425, 0.0196356, 0.0196618", \
          "0.0238769, 0.02342, 0.0233963, 0.0234642, 0.0234896"
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0052961, 0.00559837, 0.0055935, 0.00540289, 0.00525166", \
          "0.00504303, 0.00522616, 0.0052676, 0.00511461, 0.00497434", \
          "0.00615014, 0.00612427, 0.00610602, 0.00597462, 0.00586863", \
          "0.00822532, 0.00796808, 0.00795642, 0.00771906, 0.0075507", \
          "0.0129122, 0.0123055, 0.0121625, 0.0120542, 0.0118761"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0132976, 0.0136062, 0.0136835, 0.0137273, 0.0137359", \
          "0.0130921, 0.0133163, 0.0134309, 0.0134963, 0.0135109", \
          "0.0143013, 0.0142848, 0.01438, 0.0144728, 0.0144976", \
          "0.0164052, 0.0161594, 0.0162003, 0.0162842, 0.0163128", \
          "0.0210842, 0.0204798, 0.0204152, 0.0204589, 0.020482"
          );
        }
      }
    }
  }
  cell (knot_rdff_1) {
    area : 135.475;
    cell_leakage_power : 370.607;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 556.286;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 429.785;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 650.712;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 388.715;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 626.147;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 490.844;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 658.612;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 458.52;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 62.1781;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 62.1783;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 31.6532;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 31.6521;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00977187;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.238008, 0.599219, 0.965469"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.11107, 0.3835, 0.724102"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00069686, -0.00082682, 0.000387625, 0.00252813, 0.00740605"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0132943, 0.0132195, 0.0145073, 0.0167223, 0.0216791"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00552123;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0956875, 0.224164, 0.394297", \
          "0.288211, 0.521625, 0.708727", \
          "0.619609, 0.902016, 1.41975"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0478438, 0, -0.0563281", \
          "0.224164, 0.200625, 0.257719", \
          "0.450625, 0.451008, 0.532406"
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
          "-0.0478438, -0.160117, -0.337969", \
          "-0.160117, -0.441375, -0.644297", \
          "-0.281641, -0.644297, -1.24228"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0640469, 0.112656", \
          "-0.0640469, -0.1605, -0.193289", \
          "-0.0563281, -0.257719, -0.443672"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.00087735, -0.000855972, 6.22587e-05, 0.00147, 0.0042962"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00666162, 0.00666308, 0.00741064, 0.0086569, 0.0113314"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00487157;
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
          "0.0129986, 0.0131146, 0.0130047, 0.0129362, 0.0129859"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0105609, 0.0104377, 0.0103639, 0.0103049, 0.0102192"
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
      capacitance : 0.00690689;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.132558, 0.218231, 0.345982, 0.682857, 1.02768", \
          "0.198459, 0.283526, 0.411294, 0.748432, 1.09335", \
          "0.337571, 0.433805, 0.563118, 0.900219, 1.24524", \
          "0.438789, 0.555366, 0.691141, 1.0295, 1.37446", \
          "0.542856, 0.689058, 0.844217, 1.18473, 1.5297"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0466505, 0.13657, 0.29887, 0.757424, 1.2372", \
          "0.0466552, 0.136745, 0.298878, 0.757431, 1.23707", \
          "0.0659084, 0.148964, 0.303083, 0.757845, 1.23883", \
          "0.087935, 0.174913, 0.315477, 0.761301, 1.24124", \
          "0.121973, 0.224364, 0.348418, 0.768855, 1.24284"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.154682, 0.239348, 0.347306, 0.588922, 0.833395", \
          "0.2226, 0.306933, 0.414787, 0.656427, 0.9009", \
          "0.330775, 0.413644, 0.520208, 0.761045, 1.00554", \
          "0.40967, 0.492828, 0.599931, 0.840272, 1.08349", \
          "0.514539, 0.598456, 0.70602, 0.946996, 1.19076"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0503201, 0.125391, 0.227388, 0.517962, 0.839151", \
          "0.0500714, 0.125203, 0.227311, 0.517813, 0.839297", \
          "0.049158, 0.123612, 0.225165, 0.51685, 0.839111", \
          "0.0497033, 0.12444, 0.226096, 0.515168, 0.836766", \
          "0.0518818, 0.125924, 0.227238, 0.516417, 0.83726"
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
          "0.472672, 0.608803, 0.760668, 1.11094, 1.4664", \
          "0.553057, 0.68948, 0.841529, 1.19226, 1.54789", \
          "0.799692, 0.9366, 1.08975, 1.44281, 1.79988", \
          "1.13084, 1.26938, 1.42372, 1.7795, 2.13817", \
          "1.70454, 1.87884, 2.04875, 2.41164, 2.77195"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.114116, 0.20203, 0.351855, 0.803764, 1.29419", \
          "0.114032, 0.202134, 0.352304, 0.804309, 1.29492", \
          "0.113247, 0.202371, 0.353948, 0.807558, 1.2983", \
          "0.115785, 0.203731, 0.355953, 0.811664, 1.30163", \
          "0.166079, 0.243893, 0.383126, 0.821923, 1.30838"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.16125, 1.317, 1.46291, 1.75496, 2.02428", \
          "1.24537, 1.40064, 1.54632, 1.83844, 2.10772", \
          "1.49116, 1.64649, 1.79219, 2.08485, 2.35476", \
          "1.82066, 1.97622, 2.12203, 2.41488, 2.68505", \
          "2.45952, 2.61637, 2.76232, 3.05499, 3.32492"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.120314, 0.181856, 0.292048, 0.602408, 0.935922", \
          "0.120262, 0.182032, 0.292523, 0.603022, 0.935939", \
          "0.120372, 0.182397, 0.293304, 0.605071, 0.937447", \
          "0.120657, 0.182701, 0.29364, 0.605739, 0.938358", \
          "0.121512, 0.1828, 0.293763, 0.605255, 0.937603"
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
          "1.23691, 1.24346, 1.24706, 1.24928, 1.25001", \
          "1.3159, 1.32289, 1.3267, 1.32923, 1.32988", \
          "1.56041, 1.56741, 1.57149, 1.57405, 1.5748", \
          "1.88997, 1.89735, 1.90175, 1.90462, 1.90536", \
          "2.55198, 2.56005, 2.56456, 2.56753, 2.56839"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.405233, 0.409289, 0.411029, 0.412042, 0.412109", \
          "0.404702, 0.408665, 0.410602, 0.411751, 0.411839", \
          "0.404912, 0.408955, 0.410789, 0.411858, 0.412259", \
          "0.405672, 0.40942, 0.411292, 0.412177, 0.412608", \
          "0.407857, 0.411363, 0.412611, 0.413676, 0.413843"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.565568, 0.565979, 0.56628, 0.56671, 0.566907", \
          "0.645572, 0.645972, 0.646284, 0.646721, 0.646926", \
          "0.890556, 0.890928, 0.891232, 0.891652, 0.891853", \
          "1.22135, 1.22174, 1.22207, 1.22246, 1.22264", \
          "1.86307, 1.86347, 1.86381, 1.86415, 1.8643"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.623538, 0.630047, 0.631521, 0.632532, 0.63303", \
          "0.623442, 0.629576, 0.631437, 0.632422, 0.632781", \
          "0.623515, 0.629869, 0.631244, 0.632763, 0.633082", \
          "0.651299, 0.657353, 0.659262, 0.66043, 0.660755", \
          "0.853836, 0.860078, 0.862023, 0.862973, 0.863228"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0296813, 0.0300096, 0.0303446, 0.0299099, 0.0296791", \
          "0.0295446, 0.0297136, 0.0300489, 0.0296869, 0.029483", \
          "0.0319594, 0.0315402, 0.0316363, 0.0312723, 0.0310675", \
          "0.0362638, 0.0352209, 0.0350243, 0.0344879, 0.0342704", \
          "0.0458062, 0.0437045, 0.042917, 0.0421014, 0.0415604"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0396548, 0.0399528, 0.0402269, 0.0404153, 0.040537", \
          "0.0394563, 0.0397062, 0.0399551, 0.040168, 0.0403038", \
          "0.0408102, 0.0409839, 0.0412016, 0.0414223, 0.0415843", \
          "0.0433348, 0.043452, 0.0436321, 0.0438425, 0.0440191", \
          "0.0491695, 0.0491541, 0.0492843, 0.0494594, 0.0496522"
          );
        }
      }
    }
  }
  cell (knot_tmrdff_1) {
    area : 495.331;
    cell_leakage_power : 932.582;
    leakage_power () {
      when : "SLEEP&!CLK&!D&!IQ";
      value : 1289.5;
    }
    leakage_power () {
      when : "SLEEP&!CLK&!D&IQ";
      value : 1127.45;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&!IQ";
      value : 1572.76;
    }
    leakage_power () {
      when : "SLEEP&!CLK&D&IQ";
      value : 1004.25;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&!IQ";
      value : 1499.14;
    }
    leakage_power () {
      when : "SLEEP&CLK&!D&IQ";
      value : 1310.64;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&!IQ";
      value : 1596.54;
    }
    leakage_power () {
      when : "SLEEP&CLK&D&IQ";
      value : 1213.66;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&!IQ";
      value : 199.564;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 199.546;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 88.9686;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 88.9673;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0366775;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.428414, 0.647156, 0.868922"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.11107, 0.407469, 0.724102"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.00383844, 0.00677177, 0.0269401"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.043511, 0.0468232, 0.0675871"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286687;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0956875, 0.224164, 0.394297", \
          "0.288211, 0.521625, 0.708727", \
          "0.619609, 0.902016, 1.41975"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0478438, 0, -0.0563281", \
          "0.224164, 0.200625, 0.257719", \
          "0.450625, 0.451008, 0.532406"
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
          "-0.0478438, -0.160117, -0.281641", \
          "-0.160117, -0.40125, -0.579867", \
          "-0.225313, -0.579867, -1.06481"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0, 0.0640469, 0.168984", \
          "0, -0.120375, -0.128859", \
          "0.168984, -0.128859, -0.354938"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "-0.00567897, -0.00273494, 0.00940487"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0215821, 0.0240854, 0.0354142"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0260515;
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
          "0.0309101, 0.0304166, 0.0292501"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.043529, 0.0425671, 0.041623"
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
      capacitance : 0.00550584;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.331738, 0.40525, 0.532016, 0.87466, 1.22439", \
          "0.391833, 0.465205, 0.591709, 0.934027, 1.28359", \
          "0.509814, 0.583116, 0.709612, 1.05183, 1.40134", \
          "0.60057, 0.673331, 0.799214, 1.14163, 1.49156", \
          "0.693803, 0.766197, 0.891219, 1.23174, 1.5813"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0282859, 0.119146, 0.290489, 0.756043, 1.23634", \
          "0.0282425, 0.118883, 0.29013, 0.755605, 1.23578", \
          "0.0283143, 0.118897, 0.290076, 0.755278, 1.23694", \
          "0.0284112, 0.118211, 0.289346, 0.755937, 1.23812", \
          "0.0290781, 0.117541, 0.2877, 0.753924, 1.23528"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.323603, 0.381538, 0.473861, 0.725209, 0.980652", \
          "0.39208, 0.44984, 0.541932, 0.792711, 1.04784", \
          "0.506848, 0.564123, 0.655519, 0.904959, 1.15941", \
          "0.593612, 0.650652, 0.741684, 0.990071, 1.24386", \
          "0.708221, 0.765001, 0.855669, 1.1035, 1.35691"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0246091, 0.0857669, 0.203899, 0.528708, 0.856467", \
          "0.0244819, 0.0855522, 0.203388, 0.527882, 0.855748", \
          "0.0242776, 0.0848852, 0.202109, 0.526043, 0.853933", \
          "0.024178, 0.0846641, 0.201364, 0.524424, 0.852251", \
          "0.0241095, 0.0843961, 0.200754, 0.523498, 0.850968"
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
          "1.33588, 1.61419, 1.86669, 2.31989, 2.70727", \
          "1.40766, 1.68603, 1.93847, 2.39217, 2.77899", \
          "1.63019, 1.90893, 2.16151, 2.61505, 3.00252", \
          "1.94003, 2.21924, 2.47196, 2.92588, 3.31257", \
          "2.58152, 2.86124, 3.11399, 3.56738, 3.95418"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.181189, 0.313108, 0.47811, 0.892356, 1.32947", \
          "0.181215, 0.313702, 0.477602, 0.892832, 1.32922", \
          "0.181503, 0.313985, 0.47748, 0.89218, 1.3295", \
          "0.182189, 0.314219, 0.477799, 0.892002, 1.32895", \
          "0.182594, 0.314535, 0.478456, 0.893024, 1.32982"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.43629, 3.74235, 3.9911, 4.3883, 4.69684", \
          "3.50808, 3.81414, 4.06283, 4.46008, 4.76863", \
          "3.73087, 4.03695, 4.28576, 4.68313, 4.99162", \
          "4.03886, 4.34487, 4.59366, 4.99098, 5.29973", \
          "4.67674, 4.98293, 5.23207, 5.63038, 5.93956"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.2116, 0.321112, 0.439959, 0.713643, 0.996545", \
          "0.211359, 0.320855, 0.439722, 0.715245, 0.996476", \
          "0.211529, 0.321519, 0.439836, 0.711783, 0.995491", \
          "0.211434, 0.32129, 0.439987, 0.713535, 0.996437", \
          "0.211127, 0.320984, 0.440129, 0.712378, 0.996759"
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
          "4.16604, 4.16739, 4.16926, 4.17422, 4.17882", \
          "4.23706, 4.23894, 4.24147, 4.24682, 4.25166", \
          "4.46639, 4.46801, 4.47098, 4.4759, 4.47994", \
          "4.78279, 4.78447, 4.78689, 4.79108, 4.79457", \
          "5.43793, 5.44012, 5.44222, 5.44645, 5.4492"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.06324, 1.06255, 1.06237, 1.06091, 1.06029", \
          "1.06173, 1.06137, 1.06114, 1.05987, 1.05868", \
          "1.0579, 1.05707, 1.05658, 1.05525, 1.05442", \
          "1.05202, 1.05147, 1.05098, 1.04982, 1.0488", \
          "1.0405, 1.04025, 1.03942, 1.03848, 1.03869"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.1717, 2.17196, 2.17036, 2.16128, 2.14708", \
          "2.24136, 2.24113, 2.23618, 2.20963, 2.1923", \
          "2.38451, 2.38453, 2.38456, 2.3846, 2.38462", \
          "2.68351, 2.68353, 2.68356, 2.68359, 2.68361", \
          "3.3107, 3.31072, 3.31075, 3.31078, 3.3108"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.99253, 1.99166, 1.99143, 1.99218, 1.99309", \
          "1.9932, 1.99209, 1.99214, 1.99318, 1.99411", \
          "1.99524, 1.99453, 1.99466, 1.99607, 1.9967", \
          "2.00026, 1.99949, 1.99993, 2.00127, 2.00106", \
          "2.01413, 2.01408, 2.01346, 2.0098, 2.00288"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.114914, 0.115536, 0.115891, 0.115426, 0.115141", \
          "0.113308, 0.113934, 0.11428, 0.113827, 0.113525", \
          "0.117177, 0.117794, 0.118145, 0.117692, 0.117344", \
          "0.126425, 0.127022, 0.127382, 0.12695, 0.126544", \
          "0.147967, 0.148518, 0.148891, 0.148654, 0.147992"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.136766, 0.137466, 0.137706, 0.137859, 0.137899", \
          "0.136625, 0.13733, 0.137568, 0.137716, 0.137751", \
          "0.14148, 0.142191, 0.142429, 0.142574, 0.142609", \
          "0.149311, 0.150016, 0.150257, 0.150399, 0.150439", \
          "0.166934, 0.167637, 0.167867, 0.167995, 0.168041"
          );
        }
      }
    }
  }
  cell (knot_footer_w8) {
    area : 63.504;
    cell_leakage_power : 0.374818;
    leakage_power () {
      when : "!SLEEP";
      value : 0.374818;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0117967;
      max_transition : 2.5074;
    }
    pin (VGND) {
      direction : inout;
    }
  }
}
