* stand-in for rb_antenna with linear parts only, a case for tests/char.test
* A carries 0.3 fF to VSS, 0.1 fF to VDD and 1e12 ohm to VSS, so its
* capacitance is 0.4 fF at every level and it leaks 1.44 pW with A at 1.2 V.
.subckt rb_antenna A VDD VSS
C0 A VSS 0.3f
C1 A VDD 0.1f
R0 A VSS 1e12
.ends rb_antenna
