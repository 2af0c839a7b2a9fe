/* output_no_function: a test case of tests/synth.test; rb_inv_1 with its function, and a cell whose output pin has none */
library (output_no_function) {
  cell (rb_inv_1) {
    area : 4.536;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (rb_test_open) {
    area : 4.536;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
  }
}
