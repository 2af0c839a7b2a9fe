* diode cell whose diode is on an inner node, a case for tests/antenna.test
.subckt rb_test_diode A VDD VSS
X0 VSS N1 dantenna l=0.5u w=1u
Cw0 A N1 1.5e-16
.ends rb_test_diode
