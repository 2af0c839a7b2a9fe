* diode cell with a line that is neither a diode nor a coupling, a case for tests/antenna.test
.subckt rb_test_diode A VDD VSS
X0 VSS A dantenna l=0.5u w=1u
L0 A VSS 1n
.ends rb_test_diode
