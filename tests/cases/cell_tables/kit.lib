/* written here in the form of the kit's libraries: wire loads, a second cell and one flip-flop */
library (kit_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  date : "$Date: none; braces { in a string } $";
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (kit_case_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  wire_load ("Zero") {
    area : 0.01;
    fanout_length (1, 0.01);
  }
  wire_load_selection (area) {
    wire_load_from_area (0, 1, "Zero");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.0234, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
  }
  cell (sg13g2_inv_1) {
    area : 5.4;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 650.5;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 200;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 300;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 400;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 500;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 600;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 700;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 800;
      when : "!CLK&D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 900;
      when : "CLK&!D&RESET_B&Q*!Q_N";
    }
    leakage_power () {
      value : 1000;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1100;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1206;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0234, 0.3");
          values ( \
            "0.101, 0.102", \
            "0.311, 0.104" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0234, 0.3");
          values ( \
            "0.201, 0.202", \
            "0.051, 0.204" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0234, 0.3");
          values ( \
            "0.301, 0.302", \
            "0.322, 0.304" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.0234, 0.3");
          values ( \
            "0.401, 0.402", \
            "0.043, 0.404" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          values ( \
            "0.9, 0.9", \
            "0.9, 0.9" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00281;
      rise_capacitance_range (0.0027, 0.0031);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          values ("0.113, 0.5");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          values ("0.132, 0.5");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00155;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ( \
            "-0.057, 0.5", \
            "0.5, 0.5" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ( \
            "-0.033, 0.5", \
            "0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ( \
            "0.114, 0.5", \
            "0.5, 0.5" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ( \
            "0.116, 0.5", \
            "0.5, 0.5" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
