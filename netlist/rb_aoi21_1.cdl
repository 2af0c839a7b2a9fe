* rb_aoi21_1 schematic

.SUBCKT rb_aoi21_1 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MNB Y B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA1 Y A1 S VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA2 S A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPA1 P A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPA2 P A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPB Y B P VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
