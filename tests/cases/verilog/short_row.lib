/* rowbase Verilog writer test input: the third cell_fall row of rb_inv_1 has six values */
library (rowbase_test_typ_1p20V_25C) {
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        cell_fall (delay_7x7) {
          values ( \
            "0.0154, 0.0858, 0.1349, 0.2160, 0.3519, 0.5784, 0.9560", \
            "0.0309, 0.1022, 0.1518, 0.2338, 0.3712, 0.6001, 0.9818", \
            "0.0462, 0.1184, 0.1686, 0.2516, 0.4129, 0.6217", \
            "0.0768, 0.1509, 0.2024, 0.2916, 0.4296, 0.6652, 1.0592", \
            "0.1379, 0.2158, 0.2699, 0.3592, 0.5090, 0.7521, 1.1631", \
            "0.2601, 0.3457, 0.4049, 0.5031, 0.6678, 0.9302, 1.3708", \
            "0.5043, 0.6052, 0.6748, 0.7903, 0.9854, 1.2863, 1.7863" \
          );
        }
      }
    }
  }
}
