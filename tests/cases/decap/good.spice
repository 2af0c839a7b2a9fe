* decap with round sizes, a case for the hand figure of tests/decap.test
.subckt rb_decap_4 VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
Cw0 VDD VSS 1e-15
Cw1 VDD net_1 2e-15
Cw2 VSS net_1 2e-15
Cw3 VDD net_2 5e-16
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends rb_decap_4
