* a width that is not a number, a case for tests/datasheet.test
.subckt rb_case_nand2 Y A B VDD VSS
X0 s B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74x l=0.13u pre_layout=0
.ends rb_case_nand2
