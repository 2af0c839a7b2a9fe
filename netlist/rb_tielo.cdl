* rb_tielo schematic

.SUBCKT rb_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 G G VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN0 LO G VSS VSS sg13_lv_nmos m=1 w=0.81u l=0.13u ng=1
.ENDS
