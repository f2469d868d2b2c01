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
      capacitance : 0.00978589;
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
          "-0.000894489, -0.00101148, 0.000200843, 0.0023455, 0.00722666"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0132786, 0.0132173, 0.0145041, 0.0167193, 0.0216754"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00552176;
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
          "0.256188, 0.200625, 0.257719", \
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
          "-0.000844824, -0.000819967, 9.92223e-05, 0.00150597, 0.00433125"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00666787, 0.00666944, 0.00741754, 0.00866517, 0.0113377"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00487333;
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
          "0.0129935, 0.0130665, 0.0130298, 0.0129484, 0.0129173"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0105726, 0.0104371, 0.0103659, 0.0103054, 0.0102137"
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
      capacitance : 0.00690949;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.13253, 0.218206, 0.345958, 0.682821, 1.02764", \
          "0.198437, 0.283503, 0.411274, 0.748402, 1.0933", \
          "0.337499, 0.433779, 0.563099, 0.900198, 1.24522", \
          "0.4388, 0.555347, 0.691111, 1.02947, 1.37442", \
          "0.542822, 0.689013, 0.844219, 1.18471, 1.52968"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0466687, 0.136571, 0.298894, 0.757401, 1.23882", \
          "0.0466729, 0.13674, 0.298839, 0.757057, 1.23963", \
          "0.0658803, 0.14893, 0.303096, 0.757844, 1.23857", \
          "0.0878557, 0.174913, 0.315644, 0.761187, 1.2415", \
          "0.122051, 0.224433, 0.348414, 0.768866, 1.24284"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.154683, 0.239355, 0.347306, 0.58892, 0.833388", \
          "0.222604, 0.306932, 0.414792, 0.656432, 0.900902", \
          "0.330775, 0.413637, 0.520216, 0.761046, 1.00554", \
          "0.40967, 0.492828, 0.599951, 0.840272, 1.08349", \
          "0.514548, 0.598453, 0.70602, 0.946998, 1.19076"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0503698, 0.125394, 0.227385, 0.51798, 0.839366", \
          "0.0500807, 0.125208, 0.227282, 0.517865, 0.838872", \
          "0.049158, 0.123614, 0.225211, 0.51685, 0.839195", \
          "0.0497052, 0.12444, 0.226149, 0.515168, 0.836613", \
          "0.0518592, 0.125923, 0.227238, 0.516399, 0.837275"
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
          "0.472671, 0.608814, 0.760728, 1.11092, 1.4664", \
          "0.55306, 0.689487, 0.841546, 1.19228, 1.54792", \
          "0.799693, 0.936602, 1.08976, 1.44278, 1.79991", \
          "1.13084, 1.26942, 1.42373, 1.7795, 2.13824", \
          "1.70453, 1.87882, 2.04871, 2.41164, 2.77187"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.114135, 0.202148, 0.351853, 0.803771, 1.29419", \
          "0.114028, 0.202134, 0.352304, 0.80431, 1.29492", \
          "0.113246, 0.202371, 0.353771, 0.807524, 1.2983", \
          "0.115821, 0.203877, 0.355898, 0.811405, 1.30197", \
          "0.166007, 0.243893, 0.383131, 0.821855, 1.30808"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.16124, 1.31699, 1.46291, 1.75489, 2.02428", \
          "1.24536, 1.40065, 1.54632, 1.83843, 2.10789", \
          "1.49117, 1.64647, 1.79219, 2.08485, 2.35477", \
          "1.82068, 1.97624, 2.12198, 2.41488, 2.68513", \
          "2.45949, 2.61638, 2.76228, 3.05495, 3.32492"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.120315, 0.181963, 0.292313, 0.602831, 0.935925", \
          "0.120265, 0.182179, 0.292568, 0.603051, 0.936183", \
          "0.120363, 0.182399, 0.293304, 0.605058, 0.937401", \
          "0.120705, 0.182706, 0.293683, 0.605766, 0.938448", \
          "0.12161, 0.182951, 0.293802, 0.605073, 0.938076"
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
          "1.23688, 1.24345, 1.24704, 1.2493, 1.25005", \
          "1.31588, 1.32287, 1.32678, 1.3292, 1.32984", \
          "1.5603, 1.5674, 1.57149, 1.57397, 1.57479", \
          "1.88992, 1.89734, 1.90182, 1.9046, 1.90543", \
          "2.55165, 2.56008, 2.5646, 2.5676, 2.56846"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.40519, 0.409155, 0.411022, 0.412097, 0.412106", \
          "0.404639, 0.408559, 0.4102, 0.411671, 0.411938", \
          "0.404927, 0.408926, 0.410699, 0.411758, 0.41225", \
          "0.405585, 0.409491, 0.411052, 0.412258, 0.412443", \
          "0.407602, 0.411391, 0.412912, 0.413682, 0.41383"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.56558, 0.565991, 0.566291, 0.566725, 0.566917", \
          "0.64559, 0.645991, 0.646291, 0.646729, 0.646934", \
          "0.89058, 0.890976, 0.891237, 0.891661, 0.891864", \
          "1.22136, 1.2217, 1.22205, 1.22245, 1.22262", \
          "1.86314, 1.86352, 1.8638, 1.86412, 1.86427"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.623438, 0.629924, 0.631637, 0.632465, 0.63321", \
          "0.623421, 0.629848, 0.631638, 0.632348, 0.632794", \
          "0.623584, 0.629675, 0.63139, 0.63239, 0.632677", \
          "0.651254, 0.656029, 0.658553, 0.659955, 0.660475", \
          "0.85406, 0.858072, 0.860031, 0.86094, 0.863571"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.029639, 0.029964, 0.0303037, 0.0298639, 0.0296036", \
          "0.029504, 0.0296732, 0.0300078, 0.0296503, 0.0294542", \
          "0.0319166, 0.0314978, 0.0315928, 0.0312273, 0.031027", \
          "0.036219, 0.0351724, 0.0349763, 0.0344395, 0.0342291", \
          "0.045751, 0.0436493, 0.042859, 0.0420424, 0.0415025"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0396559, 0.0399585, 0.040227, 0.0404146, 0.0405351", \
          "0.0394572, 0.0397065, 0.039956, 0.0401662, 0.040305", \
          "0.0408102, 0.0409832, 0.0412005, 0.0414223, 0.0415843", \
          "0.0433348, 0.043452, 0.0436332, 0.0438425, 0.0440192", \
          "0.0491681, 0.0491553, 0.0492844, 0.049459, 0.0496509"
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
      capacitance : 0.0367382;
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
          "0.00323414, 0.00622998, 0.0264205"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0435105, 0.0468302, 0.0675972"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286746;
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
          "-0.00556856, -0.00261164, 0.00953114"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0216188, 0.0241213, 0.0354638"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0260636;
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
          "0.0309469, 0.0304641, 0.0292735"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0435602, 0.0425754, 0.0416132"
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
      capacitance : 0.00550672;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.331767, 0.405288, 0.532047, 0.874696, 1.22442", \
          "0.391859, 0.465234, 0.591741, 0.934054, 1.28361", \
          "0.509851, 0.583152, 0.709646, 1.05187, 1.40138", \
          "0.600597, 0.673361, 0.799244, 1.14165, 1.49158", \
          "0.693822, 0.766215, 0.891225, 1.23176, 1.58131"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0283343, 0.119106, 0.290482, 0.75604, 1.23639", \
          "0.0282882, 0.118872, 0.290129, 0.755576, 1.23582", \
          "0.0282579, 0.11886, 0.290022, 0.755452, 1.23679", \
          "0.0284407, 0.118215, 0.289337, 0.755952, 1.23811", \
          "0.0290799, 0.117526, 0.287725, 0.753885, 1.23518"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.323607, 0.381539, 0.473862, 0.725215, 0.980653", \
          "0.39208, 0.44984, 0.541933, 0.792696, 1.04784", \
          "0.506849, 0.564123, 0.655519, 0.904959, 1.15941", \
          "0.593607, 0.650656, 0.74169, 0.990072, 1.24386", \
          "0.708215, 0.765011, 0.855675, 1.10349, 1.3569"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0245864, 0.0857672, 0.203899, 0.528727, 0.856515", \
          "0.0244819, 0.0855524, 0.203377, 0.527951, 0.854904", \
          "0.0242775, 0.0848851, 0.202109, 0.526043, 0.853932", \
          "0.0241785, 0.0846259, 0.201363, 0.524426, 0.852057", \
          "0.0241052, 0.0842963, 0.200755, 0.523492, 0.850953"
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
          "1.33588, 1.61421, 1.86671, 2.31999, 2.70728", \
          "1.40763, 1.68609, 1.93851, 2.39216, 2.77891", \
          "1.63021, 1.90892, 2.16151, 2.61508, 3.00254", \
          "1.94, 2.21923, 2.47195, 2.92583, 3.3128", \
          "2.58152, 2.86124, 3.11401, 3.56753, 3.95406"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.181026, 0.31288, 0.478113, 0.891559, 1.32948", \
          "0.181208, 0.313738, 0.477279, 0.892257, 1.32951", \
          "0.181445, 0.313102, 0.477962, 0.892055, 1.3295", \
          "0.182062, 0.314222, 0.477835, 0.892074, 1.3296", \
          "0.182599, 0.314545, 0.478303, 0.891957, 1.32938"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.43636, 3.74235, 3.9911, 4.3883, 4.6963", \
          "3.50808, 3.81413, 4.06288, 4.46009, 4.76862", \
          "3.73084, 4.03694, 4.28572, 4.68298, 4.99153", \
          "4.03886, 4.34487, 4.5937, 4.99098, 5.29942", \
          "4.67673, 4.98293, 5.23205, 5.63044, 5.93965"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.211373, 0.321118, 0.439786, 0.713657, 0.994401", \
          "0.211359, 0.320846, 0.439843, 0.715245, 0.996446", \
          "0.211313, 0.321518, 0.439682, 0.714031, 0.996519", \
          "0.211434, 0.321252, 0.440785, 0.712993, 0.99453", \
          "0.211128, 0.320991, 0.440066, 0.713226, 0.996847"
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
          "4.16608, 4.16746, 4.16929, 4.17422, 4.17884", \
          "4.23719, 4.2387, 4.24141, 4.24696, 4.25149", \
          "4.46633, 4.46797, 4.47103, 4.47592, 4.47999", \
          "4.78284, 4.78439, 4.78691, 4.79108, 4.79448", \
          "5.43781, 5.43981, 5.44245, 5.44648, 5.44925"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.06325, 1.06255, 1.06237, 1.06091, 1.06029", \
          "1.06171, 1.06154, 1.06113, 1.05983, 1.05888", \
          "1.05756, 1.05685, 1.05658, 1.05526, 1.05435", \
          "1.05203, 1.0516, 1.05097, 1.05013, 1.04878", \
          "1.04073, 1.04025, 1.03951, 1.03846, 1.03882"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.17171, 2.17196, 2.17037, 2.16128, 2.14709", \
          "2.2413, 2.24126, 2.23629, 2.21112, 2.19352", \
          "2.38455, 2.38455, 2.3846, 2.38464, 2.38466", \
          "2.68353, 2.68356, 2.68359, 2.68362, 2.68364", \
          "3.31075, 3.31073, 3.31076, 3.31079, 3.31081"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.99257, 1.99168, 1.99146, 1.99222, 1.99312", \
          "1.99311, 1.99236, 1.99212, 1.99305, 1.99403", \
          "1.99524, 1.99454, 1.99465, 1.99605, 1.99668", \
          "2.00027, 1.99954, 1.99991, 2.00125, 2.00105", \
          "2.01414, 2.01408, 2.01346, 2.0098, 2.00288"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.115165, 0.115775, 0.116122, 0.11568, 0.115374", \
          "0.113559, 0.114181, 0.114526, 0.114076, 0.113772", \
          "0.117447, 0.11806, 0.118406, 0.117963, 0.117616", \
          "0.126721, 0.127316, 0.127674, 0.127247, 0.126839", \
          "0.148328, 0.148874, 0.149246, 0.149013, 0.148359"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.136769, 0.137459, 0.137707, 0.13786, 0.137895", \
          "0.136625, 0.13733, 0.137569, 0.137716, 0.137754", \
          "0.14148, 0.142192, 0.142428, 0.142574, 0.142609", \
          "0.14931, 0.150016, 0.150259, 0.150398, 0.150436", \
          "0.166933, 0.167637, 0.167873, 0.167991, 0.16804"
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
