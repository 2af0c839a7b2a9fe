* rb_tielo devices, without wiring capacitance, in the extracted port order
.subckt rb_tielo LO VDD VSS
X0 VSS g LO VSS sg13_lv_nmos ad=0.2754p pd=2.3u as=0.2754p ps=2.3u w=0.81u l=0.13u pre_layout=0
X1 VDD g g VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
.ends rb_tielo
