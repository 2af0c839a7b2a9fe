# rowbase block helpers

# check a utilisation target in percent, above 0 and at most 100
proc utilisation_value {text} {
    if {![string is double -strict $text] || $text <= 0 || $text > 100} {
        error "the utilisation target is $text, and it must be above 0 and at most 100 percent"
    }
    return [expr {double($text)}]
}

# Give the fewest sites a row for the cell area (um2) and an endcap at both
# ends of each of rows rows, at the utilisation target. A small tolerance
# keeps an exact fit from rounding up by a site.
proc sites_for {rows cell_area utilisation row_height site_width tap_width} {
    set needed [expr {($cell_area + 2 * $rows * $tap_width * $row_height) / ($utilisation / 100.0)}]
    return [expr {max(1, int(ceil($needed / ($rows * $row_height * $site_width) - 1e-9)))}]
}

# Size the core for the cell area (logic, ties, spares and antenna cells, in
# um2) at the utilisation target, counting the endcaps. Give the row count
# whose core is closest to square, and its sites a row. The taps inside the
# rows depend on where tapcell puts them, so the flow counts them and widens
# the rows from here.
proc core_size {cell_area utilisation row_height site_width tap_width} {
    set utilisation [utilisation_value $utilisation]
    if {![string is double -strict $cell_area] || $cell_area <= 0} {
        error "the cell area is $cell_area um2, and it must be above 0"
    }
    set best {}
    set best_skew 0
    set side [expr {sqrt($cell_area / ($utilisation / 100.0))}]
    set most_rows [expr {int(ceil(2.0 * $side / $row_height)) + 1}]
    for {set rows 1} {$rows <= $most_rows} {incr rows} {
        set sites [sites_for $rows $cell_area $utilisation $row_height $site_width $tap_width]
        set skew [expr {abs(log(($sites * $site_width) / ($rows * $row_height)))}]
        if {$best eq "" || $skew < $best_skew - 1e-9} {
            set best [list $rows $sites]
            set best_skew $skew
        }
    }
    return $best
}

# Give the kit's per-layer RC fit as {layer {res value cap value}}, read from
# the LAYERS_RC lines of its LibreLane configuration.
proc kit_layer_rc {path layers} {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach {match layer kind value} [regexp -all -inline -line \
            {^\s*dict set ::env\(LAYERS_RC\) "\*" (\S+) (res|cap) (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            stop "$path gives $layer $kind as $value"
        }
        dict set values $layer $kind $value
    }
    foreach layer $layers {
        foreach kind {res cap} {
            if {![dict exists $values $layer $kind]} {
                stop "$path has no $kind of $layer"
            }
        }
    }
    return $values
}

# sort rows {output input arrival_ns} with the slowest first
proc worst_first {rows} {
    return [lsort -real -decreasing -index 2 $rows]
}

# Give the row cells that a flow log names as missing from its block, as
# {found names}, {absent {}} when the log has no row cell line, or
# {garbled line} when the line does not parse or its count disagrees.
proc missing_row_cells {text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^flow: .*row cell}]
    if {[llength $lines] == 0} {
        return {absent {}}
    }
    set line [lindex $lines end]
    if {[regexp {^flow: \d+ row cells?, none missing from the block$} $line]} {
        return {found {}}
    }
    if {[regexp {^flow: \d+ row cells?, (\d+) missing from the block: (\S+(, \S+)*)$} $line -> count names]} {
        set names [split [string map {", " " "} $names]]
        if {[llength $names] == $count} {
            return [list found $names]
        }
    }
    return [list garbled $line]
}

# Give the sweep's line for one target from the flow's exit status and log.
# A run counts as routed only when it exited 0 and its log has the core,
# utilisation, row cell and routed lines.
proc sweep_line {target status log seconds} {
    if {![file readable $log]} {
        return "sweep: $target% failed after $seconds s: cannot read $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set flow_lines [lsearch -all -inline -regexp [split $text \n] {^flow: }]
    set error_line [lindex [lsearch -all -inline -regexp [split $text \n] {^\[ERROR }] 0]
    set core [regexp -inline -line {^flow: core (\S+) x (\S+) um} $text]
    set use [regexp -inline -line {^flow: cells .* utilisation (\S+)% \(target} $text]
    set pins [regexp -inline -line {^flow: (\d+) unreachable pins?,} $text]
    set routed [regexp -line {^flow: routed with 0 violations} $text]
    lassign [missing_row_cells $text] cells_state missing
    if {$cells_state eq "garbled"} {
        return "sweep: $target% failed after $seconds s: the row cell line does not parse: $missing"
    }
    if {$status == 0 && $routed && [llength $core] && [llength $use] && [llength $pins] && $cells_state eq "found"} {
        set cells [expr {[llength $missing] ? "row cells missing [join $missing]" : "no row cell missing"}]
        return [format "sweep: %s%% routed with 0 violations, utilisation %s%%, core %s x %s um, %s unreachable, %s, %d s" \
            $target [lindex $use 1] [lindex $core 1] [lindex $core 2] [lindex $pins 1] $cells $seconds]
    }
    set reason [expr {[llength $flow_lines] ? [lindex $flow_lines end] : "no flow line"}]
    if {$status == 0} {
        set reason "exit 0 without the routed lines, last $reason"
    }
    if {$error_line ne ""} {
        append reason " ($error_line)"
    }
    return "sweep: $target% failed after $seconds s: $reason"
}

# sort database objects by name
proc by_name {objects} {
    set pairs [lmap object $objects {list [$object getName] $object}]
    return [lmap pair [lsort -dictionary -index 0 $pairs] {lindex $pair 1}]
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
                set inst [odb::dbInst_create $block $master decap_$count]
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

# give the signal net of a terminal, or an empty string
proc signal_net {iterm} {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} {
        return ""
    }
    return [$net getName]
}

# Give the terminals that pin access stopped on, one {instance pin reason} each,
# from the router's messages. DRT-0073 names a terminal without an access
# point, and DRT-0087 an instance whose points combine into no pattern, so
# each of its signal terminals is given.
proc stopped_terminals {messages} {
    set block [ord::get_db_block]
    set terminals {}
    foreach {match inst pin} [regexp -all -inline -line \
            {^\[ERROR DRT-0073\] No access point for (\S+)/([^/\s]+) \(\S+\)\.$} $messages] {
        set iterm [$block findITerm $inst/$pin]
        if {$iterm eq "NULL"} {
            stop "the router names $inst/$pin, which is not in the block"
        }
        lappend terminals [list $inst $pin "no access point on net [signal_net $iterm] (DRT-0073)"]
    }
    foreach {match inst} [regexp -all -inline -line \
            {^\[WARNING DRT-0087\] No valid pattern for unique instance (\S+), master is \S+\.$} $messages] {
        set found [$block findInst $inst]
        if {$found eq "NULL"} {
            stop "the router names $inst, which is not in the block"
        }
        foreach iterm [$found getITerms] {
            set net [signal_net $iterm]
            if {$net ne ""} {
                lappend terminals [list $inst [[$iterm getMTerm] getName] \
                    "no access pattern for its instance on net $net (DRT-0087)"]
            }
        }
    }
    return [lsort -unique $terminals]
}

# give the signal terminals that routing left without a preferred access point
proc terminals_without_access {} {
    set terminals {}
    foreach inst [by_name [[ord::get_db_block] getInsts]] {
        foreach iterm [$inst getITerms] {
            set net [signal_net $iterm]
            if {$net ne "" && [llength [$iterm getPrefAccessPoints]] == 0} {
                lappend terminals [list [$inst getName] [[$iterm getMTerm] getName] "no access point on net $net"]
            }
        }
    }
    return $terminals
}

# write terminals {instance pin reason}, one instance/pin and its reason a line; give the count
proc write_unreachable {path writer terminals} {
    set handle [open $path w]
    puts $handle "# unreachable pins of [[ord::get_db_block] getName], written by $writer: instance/pin and reason"
    foreach terminal $terminals {
        lassign $terminal inst pin reason
        puts $handle "$inst/$pin $reason"
    }
    close $handle
    return [llength $terminals]
}

# give the sorted masters that the netlist instantiates, each of which must be in the LEF
proc netlist_masters {netlist cell_lef} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set masters {}
    foreach {match master} [regexp -all -inline -line {^\s*(rb_\w+|sg13g2_\w+|\w+)\s+\w+\s*\(} $text] {
        if {$master ni {module input output wire assign}} {
            lappend masters $master
        }
    }
    set masters [lsort -unique $masters]
    if {[llength $masters] == 0} {
        stop "$netlist instantiates no cell"
    }
    set db [ord::get_db]
    foreach master $masters {
        if {[$db findMaster $master] eq "NULL"} {
            stop "$netlist uses $master, which $cell_lef lacks"
        }
    }
    return $masters
}

# find a master of the cell LEF, or stop
proc find_master {name cell_lef} {
    set found [[ord::get_db] findMaster $name]
    if {$found eq "NULL"} {
        stop "$name is not in $cell_lef"
    }
    return $found
}

# find a site of the cell LEF, or stop
proc find_site {name cell_lef} {
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite $name]
        if {$site ne "NULL"} {
            return $site
        }
    }
    stop "$name is not in $cell_lef"
}

# Give the total leakage in nW of counts {master count} from leakages
# {master pW}. A master without a leakage figure stops the sum.
proc leakage_total {counts leakages} {
    set total 0.0
    dict for {master count} $counts {
        if {![dict exists $leakages $master]} {
            stop "no leakage figure for $master"
        }
        set value [dict get $leakages $master]
        if {![string is double -strict $value] || $value < 0} {
            stop "the leakage of $master is '$value'"
        }
        set total [expr {$total + $count * $value}]
    }
    return [expr {$total / 1000.0}]
}

# give the cell_leakage_power of every cell of a Liberty file, in pW
proc liberty_leakages {path} {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
    if {[catch {libread::library [libread::read_file $path]} library]} {
        stop $library
    }
    set unit [string trim [libread::attribute $library leakage_power_unit] {"}]
    set scales {1pW 1 1nW 1e3 1uW 1e6}
    if {![dict exists $scales $unit]} {
        stop "$path has the leakage unit '$unit'"
    }
    set leakages {}
    foreach cell [libread::cells $library] {
        set value [libread::attribute $cell cell_leakage_power]
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            stop "$path gives [libread::name $cell] the leakage '$value'"
        }
        dict set leakages [libread::name $cell] [expr {$value * [dict get $scales $unit]}]
    }
    return $leakages
}

# count the instances of the block by master
proc master_counts {} {
    set counts {}
    foreach inst [[ord::get_db_block] getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    return [lsort -stride 2 $counts]
}

# print how many of the row cells the block lacks, and which
proc report_row_cells {row_cells} {
    set counts [master_counts]
    set missing {}
    foreach name $row_cells {
        if {![dict exists $counts $name]} {
            lappend missing $name
        }
    }
    set total "[llength $row_cells] row [expr {[llength $row_cells] == 1 ? "cell" : "cells"}]"
    if {[llength $missing] == 0} {
        puts "flow: $total, none missing from the block"
    } else {
        puts "flow: $total, [llength $missing] missing from the block: [join $missing {, }]"
    }
}


# Route on Metal1 to Metal5, list the pins that pin access could not reach,
# stop on any violation or unrouted net, and write the database and DEF.
proc route_and_write {out script start} {
    puts "flow: routing on Metal1 to Metal5"
    file delete $out/unreachable_pins.txt
    set_routing_layers -signal Metal1-Metal5
    global_route

    # Keep the router's messages, because pin access stops it on an
    # unreachable pin before any access point reaches the database.
    utl::teeStringBegin
    set failed [catch {detailed_route -or_seed 1 -output_drc $out/route_drc.rpt} message]
    set messages [utl::teeStringEnd]

    # list the pins that pin access could not reach
    set terminals [stopped_terminals $messages]
    if {$failed && [llength $terminals] == 0} {
        stop "detailed_route stopped with $message"
    }
    if {!$failed} {
        set terminals [lsort -unique [concat $terminals [terminals_without_access]]]
    }
    set unreachable [write_unreachable $out/unreachable_pins.txt $script $terminals]
    puts "flow: $unreachable unreachable [expr {$unreachable == 1 ? "pin" : "pins"}], listed in $out/unreachable_pins.txt"
    if {$failed} {
        stop "pin access stopped detailed_route with $message"
    }

    # stop on any violation or unrouted net
    set violations [detailed_route_num_drvs]
    if {$violations != 0} {
        stop "detailed_route left $violations violations (see $out/route_drc.rpt)"
    }
    if {![design_is_routed -verbose]} {
        stop "detailed_route left nets unrouted (listed above)"
    }

    # write the database and DEF
    puts "flow: writing the database and DEF"
    write_db $out/final.odb
    write_def $out/final.def
    puts "flow: routed with 0 violations in [expr {([clock milliseconds] - $start) / 1000}] s"
    puts "flow: wrote $out/final.odb and $out/final.def"
}

# read the tech and cell LEF and link the netlist, or stop
proc read_and_link {tech_lef cell_lef netlist top} {
    puts "flow: reading $cell_lef and $netlist"
    if {[catch {read_lef $tech_lef} message] || [catch {read_lef $cell_lef} message]} {
        stop "a LEF could not be read: $message"
    }
    set masters [netlist_masters $netlist $cell_lef]
    puts "flow: netlist uses [join $masters {, }]"
    if {[catch {read_verilog $netlist} message] || [catch {link_design $top} message]} {
        stop "the netlist could not be linked: $message"
    }
}
