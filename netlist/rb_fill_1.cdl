* rb_fill_1 schematic

.SUBCKT rb_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
