/* rowbase Verilog writer test input: a library without a cell */
library (rowbase_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
