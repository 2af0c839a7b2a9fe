* test input of tests/char.test: an inverter whose output never leaves VDD
.subckt rb_inv_1 A Y VDD VSS
R0 Y VDD 1k
C0 A VSS 2f
R1 VDD VSS 1meg
.ends rb_inv_1
