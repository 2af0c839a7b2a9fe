* test input of tests/char.test: a subcircuit without its VSS port
.subckt rb_inv_1 A Y VDD
.ends rb_inv_1
