/* rowbase Verilog writer test input: a cell_rise entry of rb_inv_1 that is not a number */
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
        cell_rise (delay_3x3) {
          values ("0.021, 0.081, 0.610", \
                  "0.052, 0.l25, 0.655", \
                  "0.301, 0.398, 0.940");
        }
      }
    }
  }
}
