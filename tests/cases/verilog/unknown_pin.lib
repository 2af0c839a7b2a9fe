/* rowbase Verilog writer test input: the function of rb_nand2_1 names C, which the cell does not have */
library (rowbase_test_typ_1p20V_25C) {
  cell (rb_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&C)";
    }
  }
}
