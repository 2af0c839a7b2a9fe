/* one cell whose leakage when names a pin it lacks, a case for tests/gates.test */
library (rowbase_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (rb_case_nand2) {
    area : 6.048;
    cell_leakage_power : 40;
    leakage_power () {
      when : "!A&!C";
      value : 40;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
}
