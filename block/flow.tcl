# rowbase block flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]
source [file join $root block platform.tcl]
source [file join $root block results.tcl]

# figures for flow.results, in the order that they come
set figures {}

proc figure {key value} {
    dict set ::figures $key $value
}

# Give what OpenROAD printed since the last call and start afresh. main
# keeps one tee over the whole flow, because the logger holds only one.
proc printed_since {} {
    set printed [utl::teeStringEnd]
    utl::teeStringBegin
    return $printed
}

# OpenROAD's errors carry only their code. Give a message with the text of
# the last error of its code that OpenROAD printed, when it has none yet.
proc error_text {message printed} {
    set code [lindex [regexp -all -inline {\m[A-Z]{3}-[0-9]{4}\M} $message] end]
    if {$code eq "" || [string first {[ERROR } $message] >= 0} {
        return $message
    }
    set lines [regexp -all -inline -line "^\\\[ERROR $code\\\] .*\$" $printed]
    if {[llength $lines] == 0} {
        return $message
    }
    return "$message ([string trim [lindex $lines end]])"
}

# Check that the cell LEF holds every cell that the platform names, and that
# each tie pin is an output of its cell.
proc check_platform_cells {platform} {
    set cell_lef [dict get $platform cell_lef]
    set names {}
    foreach key {tap fillers decap antenna clock_buffers spares} {
        lappend names {*}[dict get $platform $key]
    }
    if {[dict get $platform row_cells] ne "all"} {
        lappend names {*}[dict get $platform row_cells]
    }
    foreach key {tie_high tie_low} {
        lappend names [lindex [dict get $platform $key] 0]
    }
    foreach name $names {
        find_master $name $cell_lef
    }
    foreach key {tie_high tie_low} {
        lassign [dict get $platform $key] name pin
        set mterm [[find_master $name $cell_lef] findMTerm $pin]
        if {$mterm eq "NULL" || [$mterm getIoType] ne "OUTPUT"} {
            stop "$name in $cell_lef has no output $pin"
        }
    }
}

# Stop on a block port or a net of the netlist that has the name of a supply
# net, because global_connect would join it to that supply.
proc check_supply_names {supplies} {
    set block [ord::get_db_block]
    foreach bterm [by_name [$block getBTerms]] {
        if {[$bterm getName] in $supplies} {
            stop "the block port [$bterm getName] has the name of a supply net ([join $supplies {, }])"
        }
    }
    foreach net [by_name [$block getNets]] {
        if {[$net getName] in $supplies} {
            stop "the net [$net getName] of the netlist has the name of a supply net ([join $supplies {, }])"
        }
    }
}

# Add an instance, stopping where the database refuses it, as it does for a
# name already taken.
proc create_inst {master name} {
    set inst [odb::dbInst_create [ord::get_db_block] $master $name]
    if {$inst eq "NULL"} {
        stop "could not add $name, an instance of [$master getName]: the name may be taken"
    }
    return $inst
}

# give name, or name with the lowest suffix _N that no instance has
proc unused_inst_name {name} {
    set block [ord::get_db_block]
    set unused $name
    for {set index 1} {[$block findInst $unused] ne "NULL"} {incr index} {
        set unused ${name}_$index
    }
    return $unused
}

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

        set spare [create_inst $spare_master spare_$name]
        set tie_inst [create_inst $tie_master spare_${name}_tie]
        set net [odb::dbNet_create $block spare_${name}_tie]
        if {$net eq "NULL"} {
            stop "could not add the net spare_${name}_tie: the name may be taken"
        }
        $net setSigType SIGNAL
        [$tie_inst findITerm [[lindex $tie_output 0] getName]] connect $net
        foreach mterm $inputs {
            [$spare findITerm [$mterm getName]] connect $net
        }
        lappend instances $spare
    }
    return $instances
}

# Put an antenna cell on the net of every block input, named after the port
# with a suffix where two ports give the same name (a[0] and a_0). Give the
# count.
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
        set inst [create_inst $antenna [unused_inst_name $name]]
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

# Make the core of rows x sites with its origin at the margins, and put in
# the endcaps and taps when the platform has a tap. The die edge keeps the
# margins on every side for the pins.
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
    initialize_floorplan -site $site -die_area $die -core_area $core
    if {$tap ne ""} {
        tapcell -tapcell_master $tap -endcap_master $tap -distance $distance -tap_prefix TAP_ -endcap_prefix PHY_
    }
    return [list $die $core]
}

# Size the core from the cell area at the target, and widen it to the
# least sites that hold the Metal4 straps. With a tap, widen the rows a site
# at a time until the counted taps and endcaps fit too. Give die, core,
# rows, sites, taps, the utilisation and the sites added for the straps.
proc sized_floorplan {area target settings} {
    dict with settings {}
    lassign [core_size $area $target $row_height $site_width $tap_width] rows sites
    set strap_sites [expr {max(0, $least_sites - $sites)}]
    if {$strap_sites > 0} {
        puts "flow: $rows rows of $sites sites widened to $least_sites for the Metal4 straps,\
            which need a core [format %.2f $least_width] um wide"
        set sites $least_sites
    }
    set first $sites
    while {$sites <= 2 * $first} {
        lassign [floorplan $rows $sites $settings] die core
        set taps [expr {$tap eq "" ? 0 : [count_master $tap]}]
        set utilisation [expr {100.0 * ($area + $taps * $tap_width * $row_height) \
            / ($rows * $row_height * $sites * $site_width)}]
        if {$tap eq ""} {
            return [list $die $core $rows $sites $taps $utilisation $strap_sites]
        }
        if {$utilisation <= $target + 1e-9} {
            puts "flow: $rows rows of $first sites widened by [expr {$sites - $first}] for $taps taps and endcaps"
            return [list $die $core $rows $sites $taps $utilisation $strap_sites]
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

# give the area of every instance of the block, in um2
proc cell_area {} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    return $area
}

# count the instances of one master
proc count_master {name} {
    set count 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] eq $name} {
            incr count
        }
    }
    return $count
}

# place one decap at the left end of every gap of at least min_sites free
# sites in each row, after the cells and before the fillers; give the count
proc place_decaps {master_name min_sites} {
    set db [ord::get_db]
    set block [ord::get_db_block]
    set master [$db findMaster $master_name]
    if {$master eq "NULL"} {
        stop "the decap $master_name is not in the LEF"
    }

    # collect the placed spans of each row by its bottom edge
    set spans {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        dict lappend spans [$box yMin] [list [$box xMin] [$box xMax]]
    }

    set count 0
    foreach row [$block getRows] {
        set row_box [$row getBBox]
        set y [$row_box yMin]
        set site [[$row getSite] getWidth]
        set x [$row_box xMin]
        set taken [expr {[dict exists $spans $y] ? [lsort -integer -index 0 [dict get $spans $y]] : {}}]
        lappend taken [list [$row_box xMax] [$row_box xMax]]
        foreach span $taken {
            lassign $span low high
            if {($low - $x) / $site >= $min_sites} {
                set inst [create_inst $master [unused_inst_name decap_$count]]
                $inst setOrient [$row getOrient]
                $inst setLocation $x $y
                $inst setPlacementStatus FIRM
                incr count
            }
            set x [expr {max($x, $high)}]
        }
    }
    return $count
}

# Print how many of the row cells the block lacks, and which, and keep
# both as figures.
proc report_row_cells {row_cells} {
    set counts [master_counts]
    set missing {}
    foreach name $row_cells {
        if {![dict exists $counts $name]} {
            lappend missing $name
        }
    }
    figure row_cells [llength $row_cells]
    figure missing_row_cells [llength $missing]
    figure missing_row_cell_names $missing
    set total "[llength $row_cells] row [expr {[llength $row_cells] == 1 ? "cell" : "cells"}]"
    if {[llength $missing] == 0} {
        puts "flow: $total, none missing from the block"
    } else {
        puts "flow: $total, [llength $missing] missing from the block: [join $missing {, }]"
    }
}

# Route on Metal1 to Metal5, list the pins that pin access could not reach,
# stop on any violation or unrouted net, and write the database, the DEF and
# the result file.
proc route_and_write {out start} {
    puts "flow: routing on Metal1 to Metal5"
    file delete $out/unreachable_pins.txt
    set_routing_layers -signal Metal1-Metal5
    global_route

    # Keep the router's messages, because pin access stops it on an
    # unreachable pin before any access point reaches the database.
    printed_since
    set failed [catch {detailed_route -or_seed 1 -output_drc $out/route_drc.rpt} message]
    set messages [printed_since]

    # list the pins that pin access could not reach
    set terminals [stopped_terminals $messages]
    if {$failed && [llength $terminals] == 0} {
        stop "detailed_route stopped with [error_text $message $messages]"
    }
    if {!$failed} {
        set terminals [lsort -unique [concat $terminals [terminals_without_access]]]
    }
    set unreachable [write_unreachable $out/unreachable_pins.txt block/flow.tcl $terminals]
    figure unreachable_pins $unreachable
    puts "flow: $unreachable unreachable [expr {$unreachable == 1 ? "pin" : "pins"}], listed in $out/unreachable_pins.txt"
    if {$failed} {
        stop "pin access stopped detailed_route with [error_text $message $messages]"
    }

    # stop on any violation or unrouted net
    set violations [detailed_route_num_drvs]
    figure violations $violations
    if {$violations != 0} {
        stop "detailed_route left $violations violations (see $out/route_drc.rpt)"
    }
    if {![design_is_routed -verbose]} {
        stop "detailed_route left nets unrouted (listed above)"
    }

    # write the database, the DEF and the results
    puts "flow: writing the database and DEF"
    write_db $out/final.odb
    write_def $out/final.def
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    figure seconds $seconds
    write_results $out/flow.results block/flow.tcl [dict merge {status routed} $::figures]
    puts "flow: routed with 0 violations in $seconds s"
    puts "flow: wrote $out/final.odb, final.def and flow.results"
}

# Place and route the netlist on the platform's rows into out.
proc place_and_route {out start} {
    set platform [read_platform [setting RB_PLATFORM rowbase]]
    set top [design_top]
    set netlist [setting RB_NETLIST build/block/mapped.v]
    set target_text [setting RB_UTILISATION 70]
    figure platform [dict get $platform name]
    figure platform_file [file normalize [dict get $platform path]]
    figure top $top
    figure netlist $netlist
    foreach key {tech_lef cell_lef site tracks rail_width tap tap_distance fillers decap row_cells spares antenna} {
        set $key [dict get $platform $key]
    }

    # Keep the core two rows above the die edge, which the track scripts
    # expect, and ten sites in from its sides, which leaves room for the pins.
    set settings [dict create margin_rows 2 margin_sites 10 site $site tap $tap distance $tap_distance]

    # Metal4 straps, in um
    set straps [dict create width 1.00 pitch 20.16 offset 9.60]

    # check the inputs
    if {[catch {utilisation_value $target_text} target]} {
        stop "RB_UTILISATION: $target"
    }
    figure target [format %g $target]
    foreach path [list $tech_lef $cell_lef $tracks $netlist] {
        if {![file readable $path]} {
            stop "cannot read $path"
        }
    }
    file mkdir $out
    puts "flow: platform [dict get $platform name] from [dict get $platform path], target [format %g $target]%"

    # read the views, check the platform's cells and link the netlist
    read_views $tech_lef $cell_lef
    check_platform_cells $platform
    link_netlist $netlist $cell_lef $top
    check_supply_names {VDD VSS}
    set logic [llength [[ord::get_db_block] getInsts]]
    figure netlist_cells $logic
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set site_object [find_site $site $cell_lef]
    dict set settings row_height [expr {double([$site_object getHeight]) / $dbu}]
    dict set settings site_width [expr {double([$site_object getWidth]) / $dbu}]
    dict set settings tap_width [expr {$tap eq "" ? 0.0 : double([[find_master $tap $cell_lef] getWidth]) / $dbu}]

    # find the least core width that holds the straps, by pdngen's rule
    set tech [ord::get_db_tech]
    set grid [expr {([$tech hasManufacturingGrid] ? [$tech getManufacturingGrid] : 1) / double($dbu)}]
    set least_width [strap_core_width [dict get $straps width] [dict get $straps pitch] [dict get $straps offset] $grid]
    dict set settings least_width $least_width
    dict set settings least_sites [sites_for_width $least_width [dict get $settings site_width]]
    figure strap_core_width [format %.2f $least_width]

    # add the spares with their ties, and the antenna cells
    set spare_insts [add_spares $spares $cell_lef]
    set antennas [expr {$antenna eq "" ? 0 : [add_antennas $antenna $cell_lef]}]
    figure spares [llength $spare_insts]
    figure antenna_cells $antennas
    set spare_text [expr {[llength $spare_insts] ? "[llength $spare_insts] spares with a tie cell each" : "no spares"}]
    set antenna_text [expr {$antenna eq "" ? "no antenna cells" : "$antennas $antenna"}]
    puts "flow: $logic netlist cells, $spare_text, $antenna_text"

    # size the core, place any endcaps and taps, and make the tracks
    set area [cell_area]
    lassign [sized_floorplan $area $target $settings] die core rows sites taps utilisation strap_sites
    set width [expr {$sites * [dict get $settings site_width]}]
    set height [expr {$rows * [dict get $settings row_height]}]
    foreach {key value} [list cell_area [format %.2f $area] rows $rows sites $sites \
            core_width [format %.2f $width] core_height [format %.2f $height] \
            core_area [format %.2f [expr {$width * $height}]] \
            die_width [format %.2f [lindex $die 2]] die_height [format %.2f [lindex $die 3]] \
            taps $taps strap_sites $strap_sites utilisation [format %.1f $utilisation]] {
        figure $key $value
    }
    puts [format "flow: core %.2f x %.2f um, %d rows of %d sites, die %s" $width $height $rows $sites $die]
    set tap_text [expr {$tap eq "" ? "" : " and $taps taps and endcaps"}]
    puts [format "flow: cells %.2f um2%s in %.2f um2, utilisation %.1f%% (target %g%%)" \
        $area $tap_text [expr {$width * $height}] $utilisation $target]
    source $tracks

    # fix the spares over the core
    if {[llength $spare_insts]} {
        place_spares $spare_insts
    }

    # connect the supplies
    puts "flow: building the power grid"
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS

    # Lay the Metal1 rails at the width of the cells' own rails. The Metal4
    # straps join them and carry the supply pins.
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
    add_pdn_stripe -grid core -layer Metal4 -width [dict get $straps width] -pitch [dict get $straps pitch] \
        -offset [dict get $straps offset]
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen

    # Place the cells, then the pins, then the cells again so that any
    # antenna cells and the input stages move towards their pins.
    puts "flow: placing cells and pins"
    set density [expr {min(1.0, $utilisation / 100.0 + 0.05)}]

    # Place a core widened for the straps at the target's density instead.
    # At its own, RePlAce diverged (GPL-0305) on one or two kit cells.
    if {$strap_sites > 0} {
        set density [expr {min(1.0, $target / 100.0 + 0.05)}]
    }
    global_placement -density $density -skip_io
    place_pins -hor_layers Metal3 -ver_layers Metal2
    if {$antenna ne ""} {
        seed_antennas
    }
    global_placement -density $density -incremental
    detailed_placement
    check_placement -verbose
    if {$antenna ne ""} {
        set reach [antenna_reach]
        figure antenna_reach $reach
        puts "flow: antenna cells at most $reach um (Manhattan) from their pins"
    }
    if {[llength $spare_insts]} {
        set reach [tie_reach $spare_insts]
        figure tie_reach $reach
        puts "flow: spare ties at most $reach um (Manhattan) from their spares"
    }

    # Place the decaps in a step of their own. filler_placement given
    # rb_decap_4 and rb_fill_4, both four sites of CORE SPACER, placed only
    # the first, and remove_fillers would take the decaps out too.
    set decaps [place_decaps $decap 8]
    figure decaps $decaps
    global_connect
    check_placement -verbose
    puts "flow: placed $decaps $decap"

    # fill the rest, widest first
    filler_placement $fillers

    # report the row cells that the block lacks, where all means every cell of the LEF
    if {$row_cells eq "all"} {
        set row_cells {}
        foreach lib [[ord::get_db] getLibs] {
            foreach master [$lib getMasters] {
                lappend row_cells [$master getName]
            }
        }
    }
    report_row_cells [lsort $row_cells]

    # route, list unreachable pins, stop on any violation, and write the results
    route_and_write $out $start
}

# Run the flow. When it stops, write the figures that it has with the status
# failed and the one-line reason, so that the sweep can say why.
proc main {} {
    set out [setting RB_BLOCK_OUT build/block]
    set results [file join $out flow.results]
    if {[file exists $results]} {
        file delete $results
    }
    set start [clock milliseconds]
    utl::teeStringBegin
    set failed [catch {place_and_route $out $start} message options]
    set printed [utl::teeStringEnd]
    if {!$failed} {
        return
    }

    set message [error_text $message $printed]
    set reason [expr {[stopped $options] ? $message : "Tcl error: $message"}]
    set reason [string trim [regsub -all {\s*\n\s*} $reason { }]]
    figure seconds [expr {([clock milliseconds] - $start) / 1000}]
    if {[catch {write_results $results block/flow.tcl [dict merge [list status failed reason $reason] $::figures]} \
            problem]} {
        puts "flow: could not write $results: $problem"
    }
    return -options $options $message
}

# report any error as the last flow line
run_main "flow: "
