/* rowbase Verilog writer test input: the arc of rb_inv_1 has transition tables but no delay table */
library (rowbase_test_typ_1p20V_25C) {
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2.0");
    index_2 ("0.001, 0.03, 0.3");
  }
  cell (rb_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        rise_transition (delay_3x3) {
          values ("0.03, 0.17, 1.80", "0.06, 0.19, 1.82", "0.30, 0.41, 1.95");
        }
        fall_transition (delay_3x3) {
          values ("0.02, 0.13, 1.35", "0.05, 0.15, 1.37", "0.24, 0.33, 1.49");
        }
      }
    }
  }
}
