* diode cell, a case for tests/antenna.test
.subckt rb_test_diode A VDD VSS
X0 VSS A dantenna l=0.5u w=1u
Cw0 A VSS 1.5e-16
Cw1 A VDD 5e-17
Cw2 VDD VSS 3e-17
Rfloat0 well 0 1e15
.ends rb_test_diode
