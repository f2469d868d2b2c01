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
      value : 62.1784;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&!D&IQ";
      value : 62.1785;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&!IQ";
      value : 31.6529;
    }
    leakage_power () {
      when : "!SLEEP&!CLK&D&IQ";
      value : 31.653;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00978763;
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
          "-0.00082618, -0.000939318, 0.000283117, 0.00243727, 0.00734125"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0133703, 0.0133062, 0.0146009, 0.0168288, 0.0218036"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00552389;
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
          "-0.000768754, -0.000739637, 0.000188097, 0.00160626, 0.0044536"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00676387, 0.00676033, 0.00751653, 0.00877562, 0.011472"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00487553;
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
          "0.0130766, 0.0132439, 0.013108, 0.0130927, 0.0130893"
          );
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0106543, 0.0105097, 0.010448, 0.0104046, 0.0103374"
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
      capacitance : 0.00691133;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.133074, 0.218749, 0.346513, 0.68339, 1.02822", \
          "0.198885, 0.283955, 0.411738, 0.74888, 1.09377", \
          "0.338039, 0.434237, 0.563542, 0.900664, 1.24569", \
          "0.439369, 0.55584, 0.691586, 1.02997, 1.37491", \
          "0.543325, 0.68949, 0.844601, 1.18513, 1.5301"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0466329, 0.136542, 0.298751, 0.757012, 1.23737", \
          "0.0466511, 0.136668, 0.298892, 0.757409, 1.23963", \
          "0.065813, 0.148829, 0.302978, 0.757847, 1.23893", \
          "0.0877729, 0.174816, 0.315587, 0.76101, 1.24118", \
          "0.121905, 0.224277, 0.348351, 0.768784, 1.24283"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.154683, 0.239354, 0.347303, 0.588925, 0.833394", \
          "0.222597, 0.306933, 0.414789, 0.656424, 0.900902", \
          "0.330775, 0.413645, 0.520216, 0.761047, 1.00554", \
          "0.40968, 0.492828, 0.599932, 0.840267, 1.08349", \
          "0.514548, 0.598453, 0.706011, 0.946996, 1.19076"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0503695, 0.125394, 0.227369, 0.517949, 0.839321", \
          "0.0500557, 0.1252, 0.227282, 0.517789, 0.838971", \
          "0.049158, 0.123612, 0.22521, 0.516851, 0.839111", \
          "0.0497233, 0.12444, 0.226156, 0.515167, 0.836613", \
          "0.0518593, 0.125923, 0.227312, 0.516417, 0.83726"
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
          "0.472672, 0.608815, 0.760658, 1.11093, 1.46642", \
          "0.553059, 0.689484, 0.841548, 1.19233, 1.54791", \
          "0.799693, 0.936598, 1.08971, 1.44278, 1.79991", \
          "1.13084, 1.2694, 1.42374, 1.77951, 2.13819", \
          "1.70453, 1.87886, 2.04873, 2.41163, 2.77187"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.114119, 0.202148, 0.35186, 0.80372, 1.29417", \
          "0.114029, 0.202078, 0.3523, 0.804341, 1.29429", \
          "0.113248, 0.202497, 0.353817, 0.807561, 1.2983", \
          "0.115684, 0.203895, 0.355894, 0.811659, 1.30197", \
          "0.166092, 0.243893, 0.383131, 0.821922, 1.30803"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.16125, 1.31699, 1.46291, 1.75496, 2.02429", \
          "1.24541, 1.40064, 1.54631, 1.83844, 2.10788", \
          "1.49117, 1.64648, 1.79219, 2.08485, 2.35476", \
          "1.8207, 1.97614, 2.12198, 2.41488, 2.68503", \
          "2.45952, 2.61636, 2.7623, 3.05501, 3.32494"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.12028, 0.182065, 0.29237, 0.602417, 0.935938", \
          "0.120262, 0.182044, 0.29269, 0.603051, 0.93644", \
          "0.120367, 0.182308, 0.293358, 0.605091, 0.937452", \
          "0.120622, 0.182714, 0.293681, 0.605732, 0.93864", \
          "0.121548, 0.182793, 0.293694, 0.6053, 0.937686"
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
          "1.23685, 1.24344, 1.24703, 1.24926, 1.24996", \
          "1.31587, 1.32277, 1.32672, 1.32919, 1.32987", \
          "1.56027, 1.56738, 1.57145, 1.57399, 1.57479", \
          "1.88996, 1.8973, 1.9018, 1.90453, 1.90533", \
          "2.55188, 2.56003, 2.56457, 2.56763, 2.56845"
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.404965, 0.409255, 0.411015, 0.412012, 0.412121", \
          "0.404684, 0.408643, 0.4104, 0.411718, 0.411922", \
          "0.40493, 0.408962, 0.410693, 0.411819, 0.412286", \
          "0.405524, 0.409393, 0.411036, 0.412257, 0.412444", \
          "0.407815, 0.411286, 0.412637, 0.413647, 0.413808"
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.565575, 0.565987, 0.566296, 0.566732, 0.566927", \
          "0.64559, 0.645983, 0.646298, 0.646725, 0.64693", \
          "0.89058, 0.890907, 0.891194, 0.891634, 0.891844", \
          "1.22138, 1.22175, 1.22208, 1.22247, 1.22264", \
          "1.86304, 1.86337, 1.86381, 1.8641, 1.86426"
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.623446, 0.630048, 0.631821, 0.632307, 0.632751", \
          "0.623745, 0.629575, 0.63138, 0.632449, 0.632776", \
          "0.623575, 0.62987, 0.631163, 0.632674, 0.633107", \
          "0.650859, 0.657365, 0.659016, 0.659291, 0.660765", \
          "0.853403, 0.860077, 0.862037, 0.862856, 0.863243"
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0304936, 0.0308205, 0.0311648, 0.0307461, 0.0305047", \
          "0.0303735, 0.030548, 0.0308877, 0.0305291, 0.0303389", \
          "0.032836, 0.0324202, 0.0325209, 0.0321577, 0.0319519", \
          "0.0372221, 0.0361791, 0.0359883, 0.0354534, 0.0352342", \
          "0.0469538, 0.0448535, 0.0440748, 0.0432475, 0.0427105"
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0396564, 0.0399582, 0.0402281, 0.0404195, 0.0405328", \
          "0.0394558, 0.0397071, 0.0399557, 0.0401662, 0.0403035", \
          "0.0408102, 0.0409841, 0.0412005, 0.0414226, 0.0415843", \
          "0.0433355, 0.043452, 0.0436331, 0.0438422, 0.0440192", \
          "0.0491681, 0.0491553, 0.0492837, 0.0494595, 0.0496522"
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
