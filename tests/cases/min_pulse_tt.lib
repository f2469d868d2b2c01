library (knot_tt) {
  cell (knot_rdff_1) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ("9, 9, 9");
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ( \
          "0.238008, 0.599219, 0.965469" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }
}
