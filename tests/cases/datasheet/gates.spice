* case netlists for the cause finder of char/datasheet.tcl,
* in the form that signoff extract writes

* the same with 0.2 fF more wiring and 0.1 um2 more drain on Y
.subckt rb_case_nand2_more_y Y A B VDD VSS
X0 s B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A s VSS sg13_lv_nmos ad=0.35p pd=2.36u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A Y 0.18f
Cw1 A VSS 0.11f
Cw2 B Y 0.10f
Cw3 B VSS 0.18f
Cw4 VDD Y 0.56f
Cw5 VSS Y 0.15f
Cw6 s VSS 0.01f
.ends rb_case_nand2_more_y

* A and B swapped in the NMOS stack, so B is next to Y
.subckt rb_case_nand2_swapped Y A B VDD VSS
X0 s A VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y B s VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A Y 0.18f
Cw1 A VSS 0.11f
Cw2 B Y 0.10f
Cw3 B VSS 0.18f
Cw4 VDD Y 0.36f
Cw5 VSS Y 0.15f
Cw6 s VSS 0.01f
.ends rb_case_nand2_swapped

* B's NMOS as two devices in series, three in the stack
.subckt rb_case_nand2_long Y A B VDD VSS
X0 s B t VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X4 t B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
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
.ends rb_case_nand2_long

* B's NMOS narrowed to 0.5 um, and A's devices widened by 0.2 um
.subckt rb_case_nand2_sizes Y A B VDD VSS
X0 s B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.5u l=0.13u pre_layout=0
X1 Y A s VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.94u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.32u l=0.13u pre_layout=0
Cw0 A Y 0.18f
Cw1 A VSS 0.11f
Cw2 B Y 0.10f
Cw3 B VSS 0.18f
Cw4 VDD Y 0.36f
Cw5 VSS Y 0.15f
Cw6 s VSS 0.01f
.ends rb_case_nand2_sizes

* two pull-up paths through A: one device, or two with an always-on PMOS
.subckt rb_case_paths Y A VDD VSS
X0 Y A n VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.21p ps=1.5u w=2.0u l=0.13u pre_layout=0
X1 n VSS VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=0.5u l=0.13u pre_layout=0
X2 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
.ends rb_case_paths

* tie-high whose output PMOS gate a diode-connected NMOS holds low
.subckt rb_case_tiehi_diode HI VDD VSS
X0 VDD g HI VDD sg13_lv_pmos ad=0.4p pd=3.04u as=0.4p ps=3.04u w=1.18u l=0.13u pre_layout=0
X1 VSS g g VSS sg13_lv_nmos ad=0.14p pd=1.48u as=0.14p ps=1.48u w=0.4u l=0.13u pre_layout=0
.ends rb_case_tiehi_diode

* tie-high whose output PMOS gate an NMOS drives low, its own gate held high
.subckt rb_case_tiehi_driven HI VDD VSS
X0 HI g VDD VDD sg13_lv_pmos ad=0.39p pd=2.99u as=0.77p ps=3.89u w=1.155u l=0.13u pre_layout=0
X1 VDD h k VDD sg13_lv_pmos ad=0.77p pd=3.89u as=0.24p ps=2.06u w=0.66u l=0.13u pre_layout=0
X2 g k VSS VSS sg13_lv_nmos ad=0.27p pd=2.28u as=0.5p ps=3.57u w=0.795u l=0.13u pre_layout=0
X3 VSS h h VSS sg13_lv_nmos ad=0.5p pd=3.57u as=0.11p ps=1.34u w=0.3u l=0.13u pre_layout=0
.ends rb_case_tiehi_driven

* and-or-invert gate: B alone pulls Y low, A1 and A2 in series
.subckt rb_case_aoi21 Y A1 A2 B VDD VSS
X0 Y B VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 n A1 Y VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 VSS A2 n VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 p B Y VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 VDD A1 p VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 p A2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 B Y 0.17f
Cw1 p Y 0.16f
.ends rb_case_aoi21

* the same gate with the kit's name B1 for B
.subckt rb_case_a21oi Y A1 A2 B1 VDD VSS
X0 Y B1 VSS VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.25p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 n A1 Y VSS sg13_lv_nmos ad=0.14p pd=1.12u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 VSS A2 n VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 p B1 Y VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 VDD A1 p VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 p A2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 B1 Y 0.17f
Cw1 p Y 0.16f
.ends rb_case_a21oi
