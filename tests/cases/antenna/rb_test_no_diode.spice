* cell with couplings only, a case for tests/antenna.test
.subckt rb_test_diode A VDD VSS
Cw0 A VSS 1.5e-16
.ends rb_test_diode
