library (knot_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  cell (knot_rdff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
          "0.12, 0.56", \
          "0.84, 1.77" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
          "0.048, -0.056", \
          "0.68, 0.71" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("9, 9", "9, 9");
        }
        fall_constraint (constraint_2x2) {
          values ("9, 9", "9, 9");
        }
      }
    }
  }
}
