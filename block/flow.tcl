# rowbase block flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]

# give the signal terminals of a master with the given direction
proc signal_mterms {master direction} {
    set mterms {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND} && [$mterm getIoType] eq $direction} {
            lappend mterms $mterm
        }
    }
    return $mterms
}

# Add one spare gate of each master with its own tie cell, which drives every
# input of the spare. The outputs stay open. Give the spare instances.
proc add_spares {spares cell_lef} {
    set block [ord::get_db_block]
    set instances {}
    foreach {name tie} $spares {
        set spare_master [find_master $name $cell_lef]
        set tie_master [find_master $tie $cell_lef]
        set tie_output [signal_mterms $tie_master OUTPUT]
        set inputs [signal_mterms $spare_master INPUT]
        if {[llength $tie_output] != 1 || [llength $inputs] == 0} {
            stop "$tie must have one output and $name at least one input"
        }

        set spare [odb::dbInst_create $block $spare_master spare_$name]
        set tie_inst [odb::dbInst_create $block $tie_master spare_${name}_tie]
        set net [odb::dbNet_create $block spare_${name}_tie]
        $net setSigType SIGNAL
        [$tie_inst findITerm [[lindex $tie_output 0] getName]] connect $net
        foreach mterm $inputs {
            [$spare findITerm [$mterm getName]] connect $net
        }
        lappend instances $spare
    }
    return $instances
}

# put an antenna cell on the net of every block input; give the count
proc add_antennas {antenna_name cell_lef} {
    set block [ord::get_db_block]
    set antenna [find_master $antenna_name $cell_lef]
    set pins [signal_mterms $antenna INPUT]
    if {[llength $pins] != 1} {
        stop "$antenna_name must have exactly one input"
    }
    set pin [[lindex $pins 0] getName]
    set count 0
    foreach bterm [by_name [$block getBTerms]] {
        if {[$bterm getIoType] ne "INPUT" || [$bterm getSigType] ne "SIGNAL"} {
            continue
        }
        set net [$bterm getNet]
        if {$net eq "NULL"} {
            stop "block input [$bterm getName] is on no net"
        }
        set name antenna_[string trim [regsub -all {[^A-Za-z0-9]+} [$bterm getName] _] _]
        set inst [odb::dbInst_create $block $antenna $name]
        [$inst findITerm $pin] connect $net
        incr count
    }
    if {$count == 0} {
        stop "the block has no input for an antenna cell"
    }
    return $count
}

# start each antenna cell at the core point nearest its block pin
proc seed_antennas {} {
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ne "CORE_ANTENNACELL"} {
            continue
        }
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} {
                continue
            }
            foreach bterm [$net getBTerms] {
                lassign [$bterm getFirstPinLocation] found x y
                if {!$found} {
                    continue
                }
                set master [$inst getMaster]
                set x [expr {min(max($x - [$master getWidth] / 2, [$core xMin]), [$core xMax] - [$master getWidth])}]
                set y [expr {min(max($y - [$master getHeight] / 2, [$core yMin]), [$core yMax] - [$master getHeight])}]
                $inst setLocation $x $y
            }
        }
    }
}

# give the largest distance from an antenna cell's centre to its block pin, in um
proc antenna_reach {} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set largest 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ne "CORE_ANTENNACELL"} {
            continue
        }
        set box [$inst getBBox]
        set x [expr {([$box xMin] + [$box xMax]) / 2}]
        set y [expr {([$box yMin] + [$box yMax]) / 2}]
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} {
                continue
            }
            foreach bterm [$net getBTerms] {
                lassign [$bterm getFirstPinLocation] found pin_x pin_y
                if {$found} {
                    set largest [expr {max($largest, abs($pin_x - $x) + abs($pin_y - $y))}]
                }
            }
        }
    }
    return [format %.2f [expr {double($largest) / $dbu}]]
}

# give the largest distance between a spare's centre and its tie cell's, in um
proc tie_reach {spares} {
    set block [ord::get_db_block]
    set largest 0
    foreach spare $spares {
        set tie [$block findInst [$spare getName]_tie]
        set spare_box [$spare getBBox]
        set tie_box [$tie getBBox]
        set distance [expr {abs(([$spare_box xMin] + [$spare_box xMax] - [$tie_box xMin] - [$tie_box xMax]) / 2)
            + abs(([$spare_box yMin] + [$spare_box yMax] - [$tie_box yMin] - [$tie_box yMax]) / 2)}]
        set largest [expr {max($largest, $distance)}]
    }
    return [format %.2f [expr {double($largest) / [$block getDefUnits]}]]
}

# Make the core of rows x sites with its origin at the margins, and put in the
# endcaps and taps. The die edge keeps the margins on every side for the pins.
proc floorplan {rows sites settings} {
    dict with settings {}
    set core_x [expr {$margin_sites * $site_width}]
    set core_y [expr {$margin_rows * $row_height}]
    set core_width [expr {$sites * $site_width}]
    set core_height [expr {$rows * $row_height}]
    set core [lmap value [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]] {
        format %.3f $value
    }]
    set die [lmap value [list 0 0 [expr {2 * $core_x + $core_width}] [expr {2 * $core_y + $core_height}]] {
        format %.3f $value
    }]
    initialize_floorplan -site rb_site -die_area $die -core_area $core
    tapcell -tapcell_master $tap -endcap_master $tap -distance $distance -tap_prefix TAP_ -endcap_prefix PHY_
    return [list $die $core]
}

# Size the core from the cell area at the target, then widen it a site at a
# time until the counted taps and endcaps fit too. Give die, core, rows,
# sites, taps and the utilisation.
proc sized_floorplan {area target settings} {
    dict with settings {}
    lassign [core_size $area $target $row_height $site_width $tap_width] rows sites
    set first $sites
    while {$sites <= 2 * $first} {
        lassign [floorplan $rows $sites $settings] die core
        set taps [count_master $tap]
        set utilisation [expr {100.0 * ($area + $taps * $tap_width * $row_height) \
            / ($rows * $row_height * $sites * $site_width)}]
        if {$utilisation <= $target + 1e-9} {
            puts "flow: $rows rows of $first sites widened by [expr {$sites - $first}] for $taps taps and endcaps"
            return [list $die $core $rows $sites $taps $utilisation]
        }
        tapcell_ripup -tap_prefix TAP_ -endcap_prefix PHY_
        incr sites
    }
    stop "no core of $rows rows up to $sites sites holds the cells and taps at $target%"
}

# Fix the spares at places spread over the rows and along them, each at the
# free spot nearest its own, before global placement.
proc place_spares {spares} {
    set block [ord::get_db_block]
    set by_height [lmap row [$block getRows] {list [[$row getBBox] yMin] $row}]
    set rows [lmap pair [lsort -integer -index 0 $by_height] {lindex $pair 1}]
    set count [llength $spares]
    set index 0
    foreach spare $spares {
        set row [lindex $rows [expr {int(($index + 0.5) * [llength $rows] / $count)}]]
        set row_box [$row getBBox]
        set site [[$row getSite] getWidth]
        set width [[$spare getMaster] getWidth]
        set row_sites [expr {([$row_box xMax] - [$row_box xMin]) / $site}]
        set spare_sites [expr {($width + $site - 1) / $site}]
        set wanted [expr {int(($index + 0.5) * $row_sites / $count) - $spare_sites / 2}]

        # collect the spans already placed in this row
        set taken {}
        foreach inst [$block getInsts] {
            if {[$inst isPlaced] && [[$inst getBBox] yMin] == [$row_box yMin]} {
                lappend taken [list [[$inst getBBox] xMin] [[$inst getBBox] xMax]]
            }
        }

        # search outward from the wanted site for a free span
        set placed 0
        for {set step 0} {$step < $row_sites && !$placed} {incr step} {
            foreach offset [list $step [expr {-$step}]] {
                set first [expr {$wanted + $offset}]
                if {$first < 0 || $first + $spare_sites > $row_sites} {
                    continue
                }
                set low [expr {[$row_box xMin] + $first * $site}]
                set high [expr {$low + $spare_sites * $site}]
                set free 1
                foreach span $taken {
                    if {$low < [lindex $span 1] && $high > [lindex $span 0]} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    $spare setOrient [$row getOrient]
                    $spare setLocation $low [$row_box yMin]
                    $spare setPlacementStatus FIRM
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            stop "no room for [$spare getName] in row [$row getName]"
        }
        incr index
    }
}

proc main {} {
    set tech_lef [kit_tech_lef]
    set cell_lef [setting RB_CELL_LEF build/lef/rowbase.lef]
    set netlist [setting RB_NETLIST build/block/mapped.v]
    set out [setting RB_BLOCK_OUT build/block]
    set target_text [setting RB_UTILISATION 70]
    set top rb_block

    # Keep the core two rows above the die edge, which the track script
    # expects, and ten sites in from its sides, which leaves room for the pins.
    set settings [dict create margin_rows 2 margin_sites 10 tap rb_tap distance 18]
    set spares {rb_inv_1 rb_tielo rb_inv_4 rb_tiehi rb_buf_2 rb_tielo rb_nand2_1 rb_tiehi rb_aoi21_1 rb_tielo}

    # check the inputs
    if {[catch {utilisation_value $target_text} target]} {
        stop "RB_UTILISATION: $target"
    }
    foreach path [list $tech_lef $cell_lef $netlist] {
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
    set site [find_site rb_site $cell_lef]
    dict set settings row_height [expr {double([$site getHeight]) / $dbu}]
    dict set settings site_width [expr {double([$site getWidth]) / $dbu}]
    dict set settings tap_width [expr {double([[find_master rb_tap $cell_lef] getWidth]) / $dbu}]

    # add the spares with their ties, and the antenna cells
    set spare_insts [add_spares $spares $cell_lef]
    set antennas [add_antennas rb_antenna $cell_lef]
    puts "flow: $logic netlist cells, [llength $spare_insts] spares with a tie cell each, $antennas rb_antenna"

    # size the core and place endcaps and taps
    set area [cell_area]
    lassign [sized_floorplan $area $target $settings] die core rows sites taps utilisation
    set width [expr {$sites * [dict get $settings site_width]}]
    set height [expr {$rows * [dict get $settings row_height]}]
    puts [format "flow: core %.2f x %.2f um, %d rows of %d sites, die %s" $width $height $rows $sites $die]
    puts [format "flow: cells %.2f um2 and %d taps and endcaps in %.2f um2, utilisation %.1f%% (target %g%%)" \
        $area $taps [expr {$width * $height}] $utilisation $target]
    source [file join $::root tech tracks.tcl]

    # fix the spares over the core
    place_spares $spare_insts

    # connect the supplies
    puts "flow: building the power grid"
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS

    # Lay the Metal1 rails at the width of the cells' own 0.26 um rails. The
    # Metal4 straps join them and carry the supply pins.
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width 0.26 -followpins
    add_pdn_stripe -grid core -layer Metal4 -width 1.00 -pitch 20.16 -offset 9.60
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen

    # Place the cells, then the pins, then the cells again so that the
    # antenna cells and the input stages move towards their pins.
    puts "flow: placing cells and pins"
    set density [expr {min(1.0, $utilisation / 100.0 + 0.05)}]
    global_placement -density $density -skip_io
    place_pins -hor_layers Metal3 -ver_layers Metal2
    seed_antennas
    global_placement -density $density -incremental
    detailed_placement
    check_placement -verbose
    puts "flow: antenna cells at most [antenna_reach] um (Manhattan) from their pins"
    puts "flow: spare ties at most [tie_reach $spare_insts] um (Manhattan) from their spares"

    # Place the decaps in a step of their own. filler_placement given
    # rb_decap_4 and rb_fill_4, both four sites of CORE SPACER, placed only
    # the first, and remove_fillers would take the decaps out too.
    set decaps [place_decaps rb_decap_4 8]
    global_connect
    check_placement -verbose
    puts "flow: placed $decaps rb_decap_4"

    # fill the rest, widest first
    filler_placement {rb_fill_4 rb_fill_2 rb_fill_1}

    # report the row cells, every cell of the LEF, that the block lacks
    set row_cells {}
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            lappend row_cells [$master getName]
        }
    }
    report_row_cells [lsort $row_cells]

    # route, list unreachable pins, stop on any violation, and write the results
    route_and_write $out block/flow.tcl $start
}

# report any error as the last flow line
run_main "flow: "
