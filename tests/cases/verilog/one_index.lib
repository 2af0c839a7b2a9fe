/* rowbase Verilog writer test input: tables of one index, by load for rb_inv_1
   and by input slew for rb_buf_2, with unequal entries on each side of the middle */
library (rowbase_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_load_5) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.001, 0.01, 0.05, 0.1, 0.3");
  }
  lu_table_template (delay_slew_3) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.2, 2.0");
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
        cell_rise (delay_load_5) {
          values ("0.021, 0.046, 0.113, 0.187, 0.524");
        }
        cell_fall (delay_load_5) {
          values ("0.017, 0.035, 0.089, 0.152, 0.431");
        }
      }
    }
  }
  cell (rb_buf_2) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_slew_3) {
          values ("0.082, 0.104, 0.236");
        }
        cell_fall (delay_slew_3) {
          values ("0.091, 0.118, 0.262");
        }
      }
    }
  }
}
