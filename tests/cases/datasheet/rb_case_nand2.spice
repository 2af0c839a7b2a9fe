* rb_case_nand2, a case netlist for tests/datasheet.test in the form
* that signoff extract writes: a two-input NAND, A next to Y in the NMOS stack
.subckt rb_case_nand2 Y A B VDD VSS
X0 s B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A s VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A Y 0.18f
Cw1 A VSS 0.11f
Cw2 B Y 0.10f
Cw3 B VSS 0.18f
Cw4 VDD Y 0.36f
Cw5 VSS Y 0.15f
Cw6 s VSS 0.01f
.ends rb_case_nand2
