* decaps for the cause finder of tests/datasheet.test
.subckt rb_case_decap VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=1u pre_layout=0
Cw0 VDD VSS 1e-15
.ends rb_case_decap

* a PMOS twice as wide, a device that is no capacitor and a floating net
.subckt rb_case_decap_wide VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=1u pre_layout=0
X2 VSS n1 VDD VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=1u pre_layout=0
Cw0 VDD VSS 1e-15
Cw1 VDD n1 2e-16
Rfloat0 n1 0 1e15
.ends rb_case_decap_wide
