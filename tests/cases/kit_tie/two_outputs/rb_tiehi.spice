* rb_tiehi with a second port besides its supplies
.subckt rb_tiehi HI VDD VSS g
X0 VDD g HI VDD sg13_lv_pmos ad=0.4012p pd=3.04u as=0.4012p ps=3.04u w=1.18u l=0.13u pre_layout=0
X1 VSS g g VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
.ends rb_tiehi
