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

# Give the least core width in um that holds one pair of VDD and VSS straps
# of the given width, pitch and offset. pdngen stops with PDN-0185 on a core
# narrower than the offset, both straps and the spacing between them, which
# it takes as half the pitch less the width, rounded down to the
# manufacturing grid.
proc strap_core_width {width pitch offset grid} {
    foreach value [list $width $pitch $offset $grid] {
        if {![string is double -strict $value] || $value < 0} {
            error "the strap width, pitch, offset and grid are '$width $pitch $offset $grid', and each must be\
                a length in um"
        }
    }
    if {$grid <= 0 || $width <= 0 || $pitch < 2 * $width} {
        error "straps $width um wide at a pitch of $pitch um on a grid of $grid um leave no spacing"
    }
    set width [expr {round($width / $grid)}]
    set pitch [expr {round($pitch / $grid)}]
    set offset [expr {round($offset / $grid)}]
    set spacing [expr {$pitch / 2 - $width}]
    return [expr {($offset + 2 * $width + $spacing) * $grid}]
}

# give the fewest sites whose row is at least width um wide
proc sites_for_width {width site_width} {
    return [expr {max(1, int(ceil($width / $site_width - 1e-9)))}]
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

# sort database objects by name
proc by_name {objects} {
    set pairs [lmap object $objects {list [$object getName] $object}]
    return [lmap pair [lsort -dictionary -index 0 $pairs] {lindex $pair 1}]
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

# read the tech and cell LEF, or stop
proc read_views {tech_lef cell_lef} {
    puts "flow: reading $tech_lef and $cell_lef"
    if {[catch {read_lef $tech_lef} message] || [catch {read_lef $cell_lef} message]} {
        stop "a LEF could not be read: $message"
    }
}

# link the netlist under its top module, or stop
proc link_netlist {netlist cell_lef top} {
    puts "flow: linking $top from $netlist"
    set masters [netlist_masters $netlist $cell_lef]
    puts "flow: netlist uses [join $masters {, }]"
    if {[catch {read_verilog $netlist} message] || [catch {link_design $top} message]} {
        stop "$netlist could not be linked with the top module $top: $message"
    }
}

# Give the figures of a flow's result file. Stop on a file that is missing
# or does not parse, a status other than routed or failed, a failed run
# without its reason, and a routed run without a figure that the sweep prints
# or with a figure out of form. The missing row cells must agree with their
# count.
proc read_flow_results {path} {
    set results [read_results $path status]
    set status [dict get $results status]
    if {$status eq "failed"} {
        set keys reason
    } elseif {$status eq "routed"} {
        set keys {utilisation core_width core_height unreachable_pins violations row_cells missing_row_cells
            missing_row_cell_names}
    } else {
        stop "the result file $path gives the status '$status'"
    }
    need_results $path $results $keys
    if {$status eq "failed"} {
        if {[dict get $results reason] eq ""} {
            stop "the result file $path gives no reason"
        }
        return $results
    }

    # check the figures of a routed run
    foreach key {utilisation core_width core_height} {
        set value [dict get $results $key]
        if {![string is double -strict $value] || $value <= 0} {
            stop "the result file $path gives $key as '$value'"
        }
    }
    foreach key {unreachable_pins violations row_cells missing_row_cells} {
        set value [dict get $results $key]
        if {![string is digit -strict $value]} {
            stop "the result file $path gives $key as '$value'"
        }
    }
    if {[dict get $results violations] != 0} {
        stop "the result file $path gives the status routed with [dict get $results violations] violations"
    }
    set names [dict get $results missing_row_cell_names]
    set count [dict get $results missing_row_cells]
    if {[llength $names] != $count || $count > [dict get $results row_cells]} {
        stop "the result file $path gives $count of [dict get $results row_cells] row cells as missing\
            and names [llength $names]"
    }
    return $results
}

# Give the sweep's outcome of one run and its line, from the flow's exit
# status and result file. A run is routed when it exited 0 and its file says
# routed, and failed when its file says failed with a reason. It is broken
# when its file is missing, does not parse or lacks a figure, or says routed
# after a non-zero exit. Any error in the reading breaks the run rather than
# stopping the sweep at once, because the runs report from event handlers.
proc sweep_outcome {target exit_status path seconds} {
    if {[catch {read_flow_results $path} results options]} {
        set reason [expr {[stopped $options] ? $results : "Tcl error: $results"}]
        return [list broken "sweep: $target% broken after $seconds s: $reason"]
    }
    if {[dict get $results status] eq "failed"} {
        return [list failed "sweep: $target% failed after $seconds s: [dict get $results reason]"]
    }
    if {$exit_status != 0} {
        return [list broken "sweep: $target% broken after $seconds s: the flow exited non-zero\
            although $path gives the status routed"]
    }
    set missing [dict get $results missing_row_cell_names]
    set cells [expr {[llength $missing] ? "row cells missing $missing" : "no row cell missing"}]
    return [list routed [format "sweep: %s%% routed with 0 violations, utilisation %s%%, core %s x %s um,\
        %s unreachable, %s, %d s" $target [dict get $results utilisation] [dict get $results core_width] \
        [dict get $results core_height] [dict get $results unreachable_pins] $cells $seconds]]
}
