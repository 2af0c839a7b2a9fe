* rb_tiehi schematic

.SUBCKT rb_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 G G VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 HI G VDD VDD sg13_lv_pmos m=1 w=1.18u l=0.13u ng=1
.ENDS
