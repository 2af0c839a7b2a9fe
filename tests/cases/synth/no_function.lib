/* no_function: a test case of tests/synth.test; a library whose only cell has no function */
library (no_function) {
  cell (rb_tap) {
    area : 4.536;
    dont_use : true;
  }
}
