/* a library whose cell is never closed, a case for tests/gates.test */
library (rowbase_case) {
  time_unit : "1ns";
  cell (rb_case_nand2) {
    area : 6.048;
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
}
