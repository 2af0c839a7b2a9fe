# test input of tests/tracks.test: tracks asked for before a floorplan

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $root/tech/util.tcl
read_lef [kit_tech_lef]
read_lef $root/lef/rowbase.lef
read_verilog $root/tests/cases/tracks/one_inverter.v
link_design one_inverter
cd $root
source tech/tracks.tcl
