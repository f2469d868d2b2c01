library (knot_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.6408, 2.5074");
  }
  cell (knot_rdff_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.25, 0.62, 0.97" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ("0.11, 0.38, 0.72");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (scalar) {
          values ("-0.05");
        }
      }
    }
  }
}
