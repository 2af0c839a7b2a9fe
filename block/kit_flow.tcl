# rb_block on the kit's library

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]

# Make a core of rows x sites at the margins and give the die and core. The
# kit's cells carry their own well ties, so the rows get no taps or endcaps.
proc kit_floorplan {rows sites settings} {
    dict with settings {}
    set core_x [expr {$margin_sites * $site_width}]
    set core_y [expr {$margin_rows * $row_height}]
    set core [lmap value [list $core_x $core_y [expr {$core_x + $sites * $site_width}] \
            [expr {$core_y + $rows * $row_height}]] {format %.3f $value}]
    set die [lmap value [list 0 0 [expr {2 * $core_x + $sites * $site_width}] \
            [expr {2 * $core_y + $rows * $row_height}]] {format %.3f $value}]
    initialize_floorplan -site CoreSite -die_area $die -core_area $core
    return [list $die $core]
}

proc main {} {
    set tech_lef [kit_tech_lef]
    set kit [file join [setting PDK_ROOT ""] ihp-sg13g2 libs.ref sg13g2_stdcell]
    set cell_lef [file join $kit lef sg13g2_stdcell.lef]
    set flow_home [setting FLOW_HOME ""]
    set tracks [file join $flow_home platforms ihp-sg13g2 make_tracks.tcl]
    set netlist [setting RB_NETLIST build/kit_block/mapped.v]
    set out [setting RB_BLOCK_OUT build/kit_block]
    set target_text [setting RB_UTILISATION 70]
    set top rb_block
    set settings [dict create margin_rows 2 margin_sites 10]

    # check the inputs
    if {[catch {utilisation_value $target_text} target]} {
        stop "RB_UTILISATION: $target"
    }
    if {$flow_home eq ""} {
        stop "FLOW_HOME is not set"
    }
    foreach path [list $tech_lef $cell_lef $tracks $netlist] {
        if {![file readable $path]} {
            stop "cannot read $path"
        }
    }
    file mkdir $out
    set start [clock milliseconds]

    # read the views and link the netlist
    read_and_link $tech_lef $cell_lef $netlist $top
    set logic [llength [[ord::get_db_block] getInsts]]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set site [find_site CoreSite $cell_lef]
    dict set settings row_height [expr {double([$site getHeight]) / $dbu}]
    dict set settings site_width [expr {double([$site getWidth]) / $dbu}]
    puts "flow: $logic netlist cells, no spares and no antenna cells"

    # size the core nearest to square
    set area [cell_area]
    dict with settings {}
    lassign [core_size $area $target $row_height $site_width 0] rows sites
    lassign [kit_floorplan $rows $sites $settings] die core
    set width [expr {$sites * $site_width}]
    set height [expr {$rows * $row_height}]
    set utilisation [expr {100.0 * $area / ($width * $height)}]
    puts [format "flow: core %.2f x %.2f um, %d rows of %d sites, die %s" $width $height $rows $sites $die]
    puts [format "flow: cells %.2f um2 and 0 taps and endcaps in %.2f um2, utilisation %.1f%% (target %g%%)" \
        $area [expr {$width * $height}] $utilisation $target]
    source $tracks

    # connect the supplies
    puts "flow: building the power grid"
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS

    # Lay the rails at the kit cells' 0.44 um and keep rowbase's Metal4
    # straps, so that both blocks route under the same grid.
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
    add_pdn_stripe -grid core -layer Metal4 -width 1.00 -pitch 20.16 -offset 9.60
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen

    # place the cells, then the pins, then the cells again
    puts "flow: placing cells and pins"
    set density [expr {min(1.0, $utilisation / 100.0 + 0.05)}]
    global_placement -density $density -skip_io
    place_pins -hor_layers Metal3 -ver_layers Metal2
    global_placement -density $density -incremental
    detailed_placement
    check_placement -verbose

    # place decaps and fill, as on rowbase
    set decaps [place_decaps sg13g2_decap_4 8]
    global_connect
    check_placement -verbose
    puts "flow: placed $decaps sg13g2_decap_4"
    filler_placement {sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}

    # Report the decap and fillers that the block lacks. The rest of the
    # kit's library comes in only through the mapping.
    report_row_cells {sg13g2_decap_4 sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4}

    # route, list unreachable pins, stop on any violation, and write the results
    route_and_write $out block/kit_flow.tcl $start
}

# report any error as the last flow line
run_main "flow: "
