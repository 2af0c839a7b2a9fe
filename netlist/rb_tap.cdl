* rb_tap schematic

.SUBCKT rb_tap VDD VSS
*.PININFO VDD:B VSS:B
XR0 VDD VDD / ntap1 w=0.3u l=0.64u
XR1 VSS VSS / ptap1 w=0.3u l=0.64u
.ENDS
