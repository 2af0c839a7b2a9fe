# test input of tests/tracks.test: tracks asked for before a floorplan

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/lef/rowbase.lef
read_verilog $root/tests/cases/tracks/one_inverter.v
link_design one_inverter
cd $root
source tech/tracks.tcl
