# track phase probe for tests/tracks.test

# Reads the committed LEF, makes a floorplan whose core starts at
# ROWBASE_CORE_Y um, runs tech/tracks.tcl and prints, for every row, the
# horizontal tracks of Metal1, Metal3 and Metal5 in the cell's own frame
# (0 to 3.15 um, after undoing the row's flip) and the vertical tracks of
# Metal2 and Metal4 relative to the row's start, modulo 0.48 um.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set core_y $::env(ROWBASE_CORE_Y)
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/lef/rowbase.lef
read_verilog $root/tests/cases/tracks/one_inverter.v
link_design one_inverter

set core_top [expr {$core_y + 4 * 3.15}]
initialize_floorplan -site rb_site -die_area [list 0 0 30.24 [expr {$core_top + 5.0}]] \
    -core_area [list 4.80 $core_y 24.96 $core_top]
cd $root
source tech/tracks.tcl

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set height [expr {round(3.15 * $dbu)}]
foreach row [$block getRows] {
    lassign [$row getOrigin] row_x row_y
    set orient [$row getOrient]
    foreach layer {Metal1 Metal3 Metal5} {
        set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
        set local {}
        foreach y [$grid getGridY] {
            if {$y >= $row_y && $y <= $row_y + $height} {
                if {$orient eq "R0"} {
                    lappend local [format %.2f [expr {double($y - $row_y) / $dbu}]]
                } else {
                    lappend local [format %.2f [expr {double($row_y + $height - $y) / $dbu}]]
                }
            }
        }
        puts "row [$row getName] $orient $layer y [lsort -real $local]"
    }
    foreach layer {Metal2 Metal4} {
        set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
        set phases {}
        foreach x [$grid getGridX] {
            lappend phases [format %.2f [expr {double(($x - $row_x) % round(0.48 * $dbu)) / $dbu}]]
        }
        puts "row [$row getName] $orient $layer x [lsort -unique $phases]"
    }
}
