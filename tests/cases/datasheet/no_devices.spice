* a subcircuit with couplings only, a case for tests/datasheet.test
.subckt rb_case_nand2 Y A B VDD VSS
Cw0 A Y 0.18f
.ends rb_case_nand2
