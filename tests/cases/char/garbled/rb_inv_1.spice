* test input of tests/datasheet.test: a netlist cut off before .ends
.subckt rb_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
