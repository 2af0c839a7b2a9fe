* inverter with rb_inv_1's devices, a case for the hand capacitance figure
.subckt rb_inv_1 A Y VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
C0 A VDD 2e-16
C1 A VSS 2e-16
C2 A Y 1e-16
C3 VDD Y 3e-16
.ends rb_inv_1
