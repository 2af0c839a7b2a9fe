# Long input nets routed for the antenna reader

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]

# place an instance in a row, counted from the bottom, x in um
proc place_in_row {name x row} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set rows [lsort -integer -index 0 [lmap item [$block getRows] {list [[$item getBBox] yMin] $item}]]
    set row_object [lindex $rows $row 1]
    set inst [$block findInst $name]
    $inst setOrient [$row_object getOrient]
    $inst setLocation [expr {round($x * $dbu)}] [[$row_object getBBox] yMin]
    $inst setPlacementStatus FIRM
}

proc main {} {
    set case [file dirname [file normalize [info script]]]
    set cell_lef [setting RB_CELL_LEF [file join $::root lef rowbase.lef]]
    set out [setting RB_CASE_OUT ""]
    if {$out eq ""} {
        stop "RB_CASE_OUT names no output folder"
    }
    file mkdir $out

    # read the views and link the netlist
    read_lef [kit_tech_lef]
    read_lef $cell_lef
    read_verilog [file join $case long_inputs.v]
    link_design long_inputs

    # make 12 rows of 1,250 sites inside the flow's margins
    initialize_floorplan -site rb_site -die_area {0 0 609.6 50.4} -core_area {4.8 6.3 604.8 44.1}
    source [file join $::root tech tracks.tcl]
    rowbase_tracks

    # Place the gates of a and b about 600 um from their pins and the gate of
    # c next to its pin. Net d runs about 460 um along and 24 um down from
    # d_high to d_low, and only the gate below its own Metal2 drop goes over
    # the limit, which puts a clean pin in a violating net.
    foreach {name x row} {far_a1 603.36 11 far_a2 603.36 10 far_b 603.36 9 near_c 4.8 11 d_high 4.8 8 d_low 460.8 0} {
        place_in_row $name $x $row
    }
    foreach {pin y} {a 40.95 b 37.8 c 43.05 d 33.6} {
        place_pin -pin_name $pin -layer Metal3 -location [list 0.1 $y] -pin_size {0.2 0.2} -force_to_die_boundary
    }
    foreach {pin y} {y1 40.95 y2 37.8 y3 34.65 y4 43.05 y5 31.5 y6 8.4} {
        place_pin -pin_name $pin -layer Metal3 -location [list 609.5 $y] -pin_size {0.2 0.2} -force_to_die_boundary
    }
    puts "route: 6 cells and 10 pins placed"

    # Route on Metal2 and Metal3 only, so that the long runs stay on Metal3
    # and a vertical drop is a Metal2 piece of its own. No antenna repair runs.
    set_routing_layers -signal Metal2-Metal3
    global_route
    detailed_route -or_seed 1 -output_drc [file join $out route_drc.rpt]
    if {[detailed_route_num_drvs] != 0} {
        stop "detailed_route left [detailed_route_num_drvs] violations"
    }
    write_unreachable [file join $out unreachable_pins.txt] tests/cases/readiness_antenna/route.tcl \
        [terminals_without_access]
    write_db [file join $out final.odb]
    write_def [file join $out final.def]

    # write the antenna report
    check_antennas -report_file [file join $out antenna.rpt]
    puts "route: wrote final.odb, final.def, unreachable_pins.txt and antenna.rpt in $out"
}

run_main "route: "
