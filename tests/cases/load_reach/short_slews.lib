/* short_slews: a test case of tests/load_reach.test */
library (case) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0224, 1.2, 2");
  }
  cell (rb_inv_4) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0224, 1.2, 2");
          values ("0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.3, 0.5, 2.0, 2.6");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0224, 1.2, 2");
          values ("0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.1, 0.2, 0.9, 1.0", "0.3, 0.5, 2.0, 2.6");
        }
      }
    }
  }
}
