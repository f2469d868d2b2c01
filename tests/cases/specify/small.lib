library (knot_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.17, 0.65");
    index_2 ("0.02, 0.17, 0.65");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.17, 0.65");
    index_2 ("0.005, 0.025, 0.1");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.17, 0.65");
  }
  cell (knot_case_and2) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.11, 0.12, 0.13", \
          "0.21, 0.22, 0.23", \
          "0.31, 0.32, 0.33"
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.41, 0.42, 0.43", \
          "0.51, 0.52, 0.53", \
          "0.61, 0.62, 0.63"
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.05, 0.06, 0.07", \
          "0.08, 0.09, 0.1", \
          "0.11, 0.12, 0.13"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.001, 0.01, 0.022");
          values ( \
          "0.101, 0.102, 0.103", \
          "0.201, 0.202, 0.203", \
          "0.301, 0.302, 0.303"
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.001, 0.01, 0.022");
          values ( \
          "0.401, 0.402, 0.403", \
          "0.501, 0.502, 0.503", \
          "0.601, 0.602, 0.603"
          );
        }
      }
    }
  }
  cell (knot_case_dff) {
    area : 40;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.17, 0.65");
          values ( \
          "0.15, 0.16, 0.17"
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.02, 0.17, 0.65");
          values ( \
          "0.25, 0.26, 0.27"
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "0.041, 0.042, 0.043", \
          "0.051, 0.052, 0.053", \
          "0.061, 0.062, 0.063"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "0.071, 0.072, 0.073", \
          "0.081, 0.082, 0.083", \
          "0.091, 0.092, 0.093"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "-0.021, -0.022, -0.023", \
          "-0.031, -0.032, -0.033", \
          "-0.041, -0.042, -0.043"
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "0.011, 0.012, 0.013", \
          "0.021, 0.022, 0.023", \
          "0.031, 0.032, 0.033"
          );
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "4.1, 4.2, 4.3", \
          "5.1, 5.2, 5.3", \
          "6.1, 6.2, 6.3"
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.02, 0.17, 0.65");
          values ( \
          "-0.11, -0.12, -0.13", \
          "-0.21, -0.22, -0.23", \
          "-0.31, -0.32, -0.33"
          );
        }
      }
    }
    pin (VGND) {
      direction : inout;
      capacitance : 0;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      three_state : "!SLEEP";
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.31, 0.32, 0.33", \
          "0.41, 0.42, 0.43", \
          "0.51, 0.52, 0.53"
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.34, 0.35, 0.36", \
          "0.44, 0.45, 0.46", \
          "0.54, 0.55, 0.56"
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "2.1, 2.2, 2.3", \
          "3.1, 3.2, 3.3", \
          "4.1, 4.2, 4.3"
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "2.4, 2.5, 2.6", \
          "3.4, 3.5, 3.6", \
          "4.4, 4.5, 4.6"
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.11, 0.12, 0.13", \
          "0.21, 0.22, 0.23", \
          "0.31, 0.32, 0.33"
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.17, 0.65");
          index_2 ("0.005, 0.025, 0.1");
          values ( \
          "0.14, 0.15, 0.16", \
          "0.24, 0.25, 0.26", \
          "0.34, 0.35, 0.36"
          );
        }
      }
    }
  }
}
