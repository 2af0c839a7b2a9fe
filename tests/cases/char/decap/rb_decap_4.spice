* decap with the device sizes of the kit's decap_4, a case for tests/char.test
.subckt rb_decap_4 VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=1u pre_layout=0
.ends rb_decap_4
