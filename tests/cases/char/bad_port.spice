* test input of tests/char.test: a port name that can't be read
.subckt rb_inv_1 A Y? VDD VSS
.ends rb_inv_1
