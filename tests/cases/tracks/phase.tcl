# track phase probe for tests/tracks.test

# Makes a floorplan whose core starts at ROWBASE_CORE_Y um and, when
# ROWBASE_ROWS is set, replaces its rows by the listed ones {orient sites rows},
# made in that order, each placed that many sites right of and rows above the
# core origin. Prints the tracks of every row in the cell's own frame: the
# horizontal ones from 0 to 3.15 um after undoing the row's flip, and the
# vertical ones relative to the row start, modulo 0.48 um.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $root/tech/util.tcl
set core_y $::env(ROWBASE_CORE_Y)
read_lef [kit_tech_lef]
read_lef $root/lef/rowbase.lef
read_verilog $root/tests/cases/tracks/one_inverter.v
link_design one_inverter

set core_top [expr {$core_y + 4 * 3.15}]
initialize_floorplan -site rb_site -die_area [list 0 0 30.24 [expr {$core_top + 5.0}]] \
    -core_area [list 4.80 $core_y 24.96 $core_top]
set block [ord::get_db_block]
set dbu [$block getDefUnits]

# replace the rows
set layout [setting ROWBASE_ROWS ""]
if {$layout ne ""} {
    set first [lindex [$block getRows] 0]
    set site [$first getSite]
    set core [$block getCoreArea]
    # Destroy the rows last first. The block lists rows by database id, and a
    # new row takes the id freed last, so the new rows are then listed as made.
    foreach row [lreverse [$block getRows]] {
        odb::dbRow_destroy $row
    }
    set names {}
    foreach entry $layout {
        lassign $entry orient sites rows
        set name ROW_[llength $names]
        set x [expr {[$core xMin] + round($sites * [$site getWidth])}]
        set y [expr {[$core yMin] + round($rows * [$site getHeight])}]
        odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL 38 [$site getWidth]
        puts "probe: row $name $orient at [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] um"
        lappend names $name
    }

    # stop unless the block lists the rows in the order made
    set listed [lmap row [$block getRows] {$row getName}]
    if {$listed ne $names} {
        error "probe: the block lists the rows as $listed, not as made"
    }
}

cd $root
source tech/tracks.tcl

# print every row's tracks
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
