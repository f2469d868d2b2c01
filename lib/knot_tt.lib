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
      capacitance : 0.00978481;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.269742, 0.623188, 1.01374"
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
          "-0.00088355, -0.00100889, 0.00020391, 0.00234994, 0.00722819"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0132856, 0.0132201, 0.0145074, 0.0167214, 0.0216773"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0055222;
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
          "-0.000839167, -0.000817369, 0.000101432, 0.00150802, 0.00433402"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00667622, 0.00667198, 0.00741947, 0.00866767, 0.0113406"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00487103;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "2.25"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "2.53125"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0129974, 0.0130701, 0.013007, 0.0129412, 0.0129203"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0105654, 0.0104386, 0.0103645, 0.0103054, 0.0102202"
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
      capacitance : 0.00690697;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.132553, 0.218229, 0.345984, 0.682854, 1.02767", \
          "0.19846, 0.283525, 0.411298, 0.74843, 1.09332", \
          "0.33752, 0.433808, 0.563128, 0.900223, 1.24524", \
          "0.438785, 0.555363, 0.691133, 1.0295, 1.37444", \
          "0.542859, 0.68907, 0.844228, 1.18472, 1.5297"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0466659, 0.13657, 0.298921, 0.757119, 1.23771", \
          "0.0466679, 0.136743, 0.29892, 0.757431, 1.23963", \
          "0.0658776, 0.148969, 0.303113, 0.757839, 1.23857", \
          "0.0879411, 0.174906, 0.315598, 0.761171, 1.24155", \
          "0.121958, 0.224357, 0.348412, 0.768852, 1.24284"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.154683, 0.239348, 0.347302, 0.588922, 0.833397", \
          "0.2226, 0.30693, 0.414787, 0.656432, 0.900902", \
          "0.330775, 0.413645, 0.520216, 0.761047, 1.00554", \
          "0.409677, 0.492832, 0.599934, 0.840272, 1.08349", \
          "0.514543, 0.598453, 0.70602, 0.946996, 1.19076"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0503697, 0.125396, 0.227394, 0.518007, 0.839318", \
          "0.050071, 0.125199, 0.227287, 0.517865, 0.839346", \
          "0.049158, 0.123611, 0.22521, 0.516852, 0.839195", \
          "0.0497264, 0.124429, 0.226152, 0.515168, 0.836613", \
          "0.0518611, 0.125923, 0.227238, 0.516417, 0.837243"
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
          "0.472672, 0.608814, 0.760727, 1.11092, 1.46643", \
          "0.553059, 0.689489, 0.841546, 1.19228, 1.54792", \
          "0.799692, 0.936606, 1.08975, 1.44278, 1.79991", \
          "1.13084, 1.2694, 1.42375, 1.77949, 2.13823", \
          "1.70453, 1.87882, 2.04876, 2.41169, 2.77187"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.114135, 0.202148, 0.351851, 0.803783, 1.29419", \
          "0.114028, 0.202134, 0.352304, 0.804307, 1.29492", \
          "0.113246, 0.202371, 0.353773, 0.807522, 1.2983", \
          "0.115821, 0.203965, 0.355923, 0.811432, 1.30197", \
          "0.166024, 0.243893, 0.383126, 0.822041, 1.30808"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.16121, 1.31692, 1.46291, 1.75495, 2.02424", \
          "1.24538, 1.40064, 1.54629, 1.83842, 2.10777", \
          "1.49116, 1.64645, 1.79219, 2.08483, 2.35475", \
          "1.82067, 1.97625, 2.12205, 2.41488, 2.68504", \
          "2.45949, 2.61637, 2.76225, 3.05499, 3.32495"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.120304, 0.182101, 0.292312, 0.602289, 0.935382", \
          "0.120262, 0.182053, 0.2927, 0.603028, 0.935745", \
          "0.120394, 0.1824, 0.293305, 0.604992, 0.937501", \
          "0.120612, 0.182491, 0.293698, 0.605743, 0.939759", \
          "0.121477, 0.182804, 0.293784, 0.604847, 0.9375"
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
          "1.23683, 1.24349, 1.24705, 1.24931, 1.25", \
          "1.3158, 1.32289, 1.32669, 1.3292, 1.32983", \
          "1.56044, 1.56741, 1.57148, 1.57402, 1.57482", \
          "1.88997, 1.89734, 1.90179, 1.90461, 1.90533", \
          "2.55199, 2.56004, 2.56443, 2.56765, 2.56847"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.405255, 0.40929, 0.411001, 0.412089, 0.412085", \
          "0.404425, 0.40865, 0.410601, 0.411825, 0.411935", \
          "0.405011, 0.408972, 0.410788, 0.411755, 0.412246", \
          "0.405592, 0.409518, 0.411092, 0.412195, 0.412659", \
          "0.407721, 0.411343, 0.412903, 0.413713, 0.413766"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.565571, 0.565982, 0.566283, 0.566713, 0.56691", \
          "0.645583, 0.645983, 0.646295, 0.646731, 0.646936", \
          "0.890595, 0.890958, 0.891263, 0.891682, 0.89189", \
          "1.22127, 1.22174, 1.22208, 1.22236, 1.22253", \
          "1.86303, 1.86342, 1.86374, 1.86408, 1.86424"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.623457, 0.629466, 0.631631, 0.632439, 0.632697", \
          "0.623549, 0.629819, 0.631651, 0.632378, 0.632922", \
          "0.623621, 0.629669, 0.631701, 0.63278, 0.633081", \
          "0.650728, 0.657478, 0.659444, 0.659962, 0.659984", \
          "0.852952, 0.859493, 0.861348, 0.862371, 0.862664"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0296813, 0.0300083, 0.0303455, 0.029914, 0.029671", \
          "0.0295449, 0.0297137, 0.0300498, 0.0296865, 0.0294963", \
          "0.0319596, 0.0315396, 0.0316363, 0.0312708, 0.031071", \
          "0.0362642, 0.0352212, 0.0350228, 0.0344883, 0.0342848", \
          "0.0458057, 0.0437034, 0.0429157, 0.0421012, 0.0415588"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0396559, 0.0399531, 0.0402328, 0.0404148, 0.0405335", \
          "0.039456, 0.0397068, 0.0399555, 0.0401662, 0.0403025", \
          "0.0408102, 0.0409842, 0.0412005, 0.0414226, 0.0415843", \
          "0.0433357, 0.0434542, 0.0436335, 0.0438425, 0.0440192", \
          "0.0491685, 0.0491553, 0.0492843, 0.0494594, 0.0496514"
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
      capacitance : 0.0367229;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.444281, 0.671125, 0.917195"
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
          "0.00324502, 0.00622582, 0.0264111"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0434772, 0.0468225, 0.067589"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0286738;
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
          "-0.00557433, -0.00261917, 0.00951901"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0216098, 0.0241129, 0.0354538"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0260624;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ( \
          "4.75"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ( \
          "2.625"
          );
        }
      }
      internal_power () {
        rise_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0309026, 0.0304088, 0.0292452"
          );
        }
        fall_power (passive_power_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.0435507, 0.0425689, 0.0416263"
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
      capacitance : 0.00550529;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.331736, 0.405254, 0.532013, 0.874665, 1.22438", \
          "0.39183, 0.465201, 0.591735, 0.934026, 1.28359", \
          "0.509811, 0.58311, 0.709617, 1.05185, 1.40134", \
          "0.60057, 0.673336, 0.799215, 1.14163, 1.49156", \
          "0.693798, 0.766173, 0.891218, 1.23175, 1.5813"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.028274, 0.119117, 0.290484, 0.756027, 1.23578", \
          "0.0282428, 0.11888, 0.290131, 0.755606, 1.23713", \
          "0.0283146, 0.118892, 0.29002, 0.755471, 1.23693", \
          "0.0284321, 0.118221, 0.289333, 0.75605, 1.23812", \
          "0.0290633, 0.117574, 0.287701, 0.753866, 1.2352"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.323604, 0.381539, 0.473861, 0.725213, 0.980647", \
          "0.39208, 0.44984, 0.541933, 0.792704, 1.04784", \
          "0.506848, 0.564123, 0.655518, 0.904959, 1.15941", \
          "0.593611, 0.650658, 0.741685, 0.990071, 1.24386", \
          "0.708209, 0.765011, 0.855675, 1.10349, 1.3569"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0245786, 0.0857761, 0.203898, 0.528711, 0.856344", \
          "0.024482, 0.0855522, 0.203372, 0.527881, 0.85536", \
          "0.0242776, 0.0848853, 0.202108, 0.526043, 0.853933", \
          "0.0241619, 0.0846244, 0.201379, 0.524424, 0.852108", \
          "0.0241049, 0.0842962, 0.200755, 0.523503, 0.851069"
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
          "1.3359, 1.6142, 1.86661, 2.31992, 2.70727", \
          "1.40763, 1.68599, 1.93844, 2.39197, 2.77894", \
          "1.63021, 1.9089, 2.1615, 2.61509, 3.00253", \
          "1.94004, 2.21928, 2.47198, 2.92585, 3.31262", \
          "2.58157, 2.8613, 3.11398, 3.56751, 3.95421"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.180975, 0.312846, 0.477702, 0.892461, 1.32948", \
          "0.181208, 0.313373, 0.477618, 0.892518, 1.32947", \
          "0.181443, 0.313272, 0.47783, 0.89222, 1.3295", \
          "0.182207, 0.31421, 0.477934, 0.891846, 1.32924", \
          "0.182511, 0.314626, 0.478309, 0.891993, 1.32935"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "3.43623, 3.74235, 3.9911, 4.3883, 4.6963", \
          "3.50808, 3.81413, 4.06288, 4.46007, 4.76863", \
          "3.73078, 4.03695, 4.28572, 4.68305, 4.99153", \
          "4.03885, 4.34486, 4.59371, 4.99097, 5.29942", \
          "4.67674, 4.98293, 5.23204, 5.63037, 5.93956"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.211394, 0.321117, 0.439754, 0.713665, 0.994401", \
          "0.211359, 0.320847, 0.439848, 0.715238, 0.996468", \
          "0.211083, 0.32152, 0.439085, 0.71253, 0.996507", \
          "0.211434, 0.32097, 0.439503, 0.713461, 0.994527", \
          "0.211127, 0.320987, 0.440062, 0.713601, 0.99675"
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
          "4.16604, 4.16737, 4.16921, 4.17419, 4.17882", \
          "4.23714, 4.23868, 4.2414, 4.24676, 4.25162", \
          "4.46639, 4.46802, 4.47098, 4.4759, 4.47998", \
          "4.78277, 4.78446, 4.78683, 4.79103, 4.79455", \
          "5.43793, 5.44005, 5.44244, 5.44646, 5.44918"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.06324, 1.06255, 1.06251, 1.06091, 1.06029", \
          "1.06169, 1.06154, 1.06123, 1.05995, 1.05884", \
          "1.05777, 1.05707, 1.05658, 1.05524, 1.05439", \
          "1.05202, 1.05147, 1.05097, 1.04985, 1.0488", \
          "1.0404, 1.04025, 1.03948, 1.03875, 1.03876"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "2.17173, 2.17196, 2.17037, 2.16132, 2.14715", \
          "2.24128, 2.24106, 2.23612, 2.20967, 2.19231", \
          "2.38452, 2.38455, 2.38457, 2.38461, 2.38463", \
          "2.6835, 2.68353, 2.68356, 2.6836, 2.68362", \
          "3.3108, 3.31079, 3.31081, 3.31085, 3.31087"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.99255, 1.99166, 1.99143, 1.99218, 1.99309", \
          "1.99278, 1.992, 1.99202, 1.99309, 1.99403", \
          "1.99525, 1.99454, 1.99466, 1.99607, 1.99671", \
          "2.00031, 1.99958, 1.99993, 2.00127, 2.00106", \
          "2.01415, 2.01411, 2.01348, 2.00983, 2.00292"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.11492, 0.115543, 0.115873, 0.115432, 0.115135", \
          "0.113308, 0.113934, 0.114276, 0.113825, 0.113511", \
          "0.117177, 0.117794, 0.118136, 0.117692, 0.117344", \
          "0.126423, 0.127021, 0.127376, 0.126948, 0.126544", \
          "0.147969, 0.148517, 0.148886, 0.148654, 0.147998"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.136777, 0.137462, 0.137706, 0.137859, 0.137895", \
          "0.136625, 0.13733, 0.137569, 0.137717, 0.137754", \
          "0.14148, 0.142191, 0.142429, 0.142574, 0.142609", \
          "0.149309, 0.150018, 0.150259, 0.150398, 0.150438", \
          "0.166935, 0.167637, 0.167873, 0.167991, 0.16804"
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
