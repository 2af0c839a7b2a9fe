/* garbled: a test case of tests/synth.test; a cell group that is never closed */
library (garbled) {
  cell (rb_inv_1) {
    area : 4.536;
    pin (Y) {
      direction : output;
      function : "!A";
    }
}
