* rb_inv_1 as extracted, a case for the hand figure of its input capacitance
.subckt rb_inv_1 A Y VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1.0992e-16
Cw1 A VDD 1.1064e-16
Cw2 A VSS 2.629e-17
Cw3 A VSS 2.0614e-16
Cw4 A Y 6.476e-17
Cw5 VDD VSS 4.72e-18
Cw6 VDD VSS 1.551e-17
Cw7 VDD VSS 9.916e-17
Cw8 VDD Y 1.354e-17
Cw9 VDD Y 1.1577e-16
Cw10 VSS Y 9.287e-17
Cw11 VSS Y 1.0431e-16
.ends rb_inv_1
