/* rowbase Verilog writer test input: the pin group of rb_inv_1 is never closed */
library (rowbase_test_typ_1p20V_25C) {
  cell (rb_inv_1) {
    pin (A) {
      direction : input;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
