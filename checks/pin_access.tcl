# rowbase pin access check

set checks [file dirname [file normalize [info script]]]
source [file join [file dirname $checks] tech util.tcl]
source [file join $checks pin_access_report.tcl]

# read the kit's tech LEF and the cell LEF, giving the cell LEF's masters by name
proc read_views {tech_lef cell_lef} {
    foreach path [list $tech_lef $cell_lef] {
        if {![file isfile $path] || ![file readable $path]} {
            stop "cannot read $path"
        }
    }
    set db [ord::get_db]
    if {[catch {read_lef $tech_lef} message]} {
        stop "$tech_lef could not be read: $message"
    }
    set before [llength [$db getLibs]]
    if {[catch {read_lef $cell_lef} message]} {
        stop "$cell_lef could not be read: $message"
    }
    set masters {}
    foreach lib [lrange [$db getLibs] $before end] {
        foreach master [$lib getMasters] {
            dict set masters [$master getName] $master
        }
    }
    if {[dict size $masters] == 0} {
        stop "$cell_lef has no cell"
    }
    puts "pin_access: read $cell_lef, [dict size $masters] [pinaccess::plural [dict size $masters] cell]"
    return $masters
}

# the named cells, or every CORE cell of the LEF
proc cell_list {masters names cell_lef} {
    set names [string trim [regsub -all {[\s,]+} $names " "]]
    if {$names ne ""} {
        foreach cell [split $names] {
            if {![dict exists $masters $cell]} {
                stop "$cell is not in $cell_lef"
            }
        }
        return [split $names]
    }
    set cells {}
    dict for {name master} $masters {
        if {[string match CORE* [$master getType]]} {
            lappend cells $name
        }
    }
    if {[llength $cells] == 0} {
        stop "$cell_lef has no CORE cell"
    }
    return [lsort $cells]
}

# pins other than the supplies, by cell
proc signal_pins {masters cells site} {
    set pins {}
    foreach cell $cells {
        set master [dict get $masters $cell]
        if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne $site} {
            stop "$cell is not on $site"
        }
        set names {}
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} {
                lappend names [$mterm getName]
            }
        }
        dict set pins $cell $names
    }
    return $pins
}

proc verilog_name {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
        return $name
    }
    return "\\$name "
}

# One instance per cell, each pin on a wire of its own. The module has no
# ports, because unplaced block terminals crash OpenROAD's pin access.
proc write_netlist {path top cells pins} {
    set wires ""
    set instances ""
    set count 0
    foreach cell $cells {
        set connections {}
        foreach pin [dict get $pins $cell] {
            append wires "  wire w$count;\n"
            lappend connections ".[verilog_name $pin](w$count)"
            incr count
        }
        append instances "  $cell cell_$cell ([join $connections {, }]);\n"
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle "module $top;\n${wires}${instances}endmodule\n"
    close $handle
}

# Two rows, R0 below and MX above, wide enough for the cells one site apart.
# The floorplan snaps the core to whole rows and sites, so the margins are
# whole ones. Gives the rows as {orient y x} from the bottom and the cell
# offsets from the row start.
proc floorplan {masters cells site row_height} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set site_width [[[dict get $masters [lindex $cells 0]] getSite] getWidth]
    set offsets {}
    set width 0
    foreach cell $cells {
        dict set offsets $cell $width
        set sites [expr {([[dict get $masters $cell] getWidth] + $site_width - 1) / $site_width}]
        incr width [expr {($sites + 1) * $site_width}]
    }
    set core_width [expr {double($width) / $dbu}]
    set margin [expr {2.0 * $site_width / $dbu}]
    initialize_floorplan -site $site \
        -die_area [list 0 0 [expr {$core_width + 2 * $margin}] [expr {4 * $row_height}]] \
        -core_area [list $margin $row_height [expr {$margin + $core_width}] [expr {3 * $row_height}]]
    source tech/tracks.tcl

    set rows {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        lappend rows [list [$row getOrient] $y $x]
    }
    set rows [lsort -integer -index 1 $rows]
    if {[llength $rows] != 2 || [lindex $rows 0 0] ne "R0" || [lindex $rows 1 0] ne "MX"} {
        stop "the floorplan should have an R0 row below an MX row, not $rows"
    }
    return [list $rows $offsets]
}

# Give the pin shapes on layer of every placed cell as rectangle lists by
# {cell pin}, in the block's DBU. Via shapes in a pin are left out.
proc pin_shapes {block layer} {
    set shapes {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set cell [$master getName]
        lassign [$inst getOrigin] origin_x origin_y
        foreach mterm [$master getMTerms] {
            set rects {}
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    if {[$box isVia] || [[$box getTechLayer] getName] ne $layer} {
                        continue
                    }
                    set rect [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                    lappend rects [pinaccess::place $rect [$inst getOrient] $origin_x $origin_y]
                }
            }
            dict set shapes [list $cell [$mterm getName]] $rects
        }
    }
    return $shapes
}

# Counts of one orientation from the points OpenROAD has just found. The list
# holds only the last run's points, so each orientation has a run of its own.
# A point's place is taken from the instance's lower left corner and a pin
# shape's from its origin, as OpenDB gives them.
proc count_points {block orient} {
    set tech [ord::get_db_tech]
    set layer Metal1
    set grid_x [[$block findTrackGrid [$tech findLayer Metal2]] getGridX]
    set grid_y [[$block findTrackGrid [$tech findLayer $layer]] getGridY]
    set location {}
    foreach inst [$block getInsts] {
        dict set location [[$inst getMaster] getName] [$inst getLocation]
    }
    if {[catch {pinaccess::landing [$block getDefUnits]} sides]} {
        stop $sides
    }
    set shapes [pin_shapes $block $layer]
    set points {}
    foreach point [$block getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin eq "NULL"} {
            continue
        }
        set mterm [$mpin getMTerm]
        set cell [[$mterm getMaster] getName]
        if {![dict exists $location $cell]} {
            continue
        }
        lassign [dict get $location $cell] inst_x inst_y
        lassign [$point getPoint] x y
        lappend points [list $cell [$mterm getName] [[$point getLayer] getName] \
            [$point hasAccess UP] [expr {$inst_x + $x}] [expr {$inst_y + $y}]]
    }
    puts "pin_access: $orient gave [llength $points] [pinaccess::plural [llength $points] point] of any kind"
    if {[catch {pinaccess::count $points $grid_x $grid_y $shapes $sides $layer} counts]} {
        stop "$counts in $orient"
    }
    return $counts
}

# place every cell in one orientation and run the analysis
proc analyse {rows offsets} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set counts {}
    foreach orient {N FS} odb_orient {R0 MX} row $rows {
        lassign $row - row_y row_x
        foreach inst [$block getInsts] {
            set cell [[$inst getMaster] getName]
            $inst setOrient $odb_orient
            $inst setLocation [expr {$row_x + [dict get $offsets $cell]}] $row_y
            $inst setPlacementStatus PLACED
        }
        puts "pin_access: $orient, cells at y [expr {double($row_y) / $dbu}] um"
        if {[catch {pin_access} message]} {
            stop "OpenROAD's pin access stopped in $orient with $message (its error above names the pin)"
        }
        dict set counts $orient [count_points $block $orient]
    }
    return $counts
}

# table rows {cell pin n fs}; a count that could not be read is ?
proc table_rows {cells pins counts} {
    set rows {}
    foreach cell $cells {
        if {[llength [dict get $pins $cell]] == 0} {
            lappend rows [list $cell "" - -]
            continue
        }
        foreach pin [dict get $pins $cell] {
            set row [list $cell $pin]
            foreach orient {N FS} {
                if {[dict exists $counts $orient [list $cell $pin]]} {
                    lappend row [dict get $counts $orient [list $cell $pin]]
                } else {
                    lappend row ?
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

proc main {} {
    set tech_lef [kit_tech_lef]
    set cell_lef [setting RB_CELL_LEF build/lef/rowbase.lef]
    set out [setting RB_PIN_ACCESS_OUT build/checks/pin_access.txt]
    set minimum [setting RB_MIN_ACCESS 2]
    set site rb_site
    set row_height 3.15

    # The template asks for two access points, so a lower limit is refused.
    if {![string is integer -strict $minimum] || $minimum < 2} {
        stop "RB_MIN_ACCESS is $minimum, and the template needs at least 2"
    }

    # cells and their signal pins
    set masters [read_views $tech_lef $cell_lef]
    set cells [cell_list $masters [setting RB_CELLS ""] $cell_lef]
    set pins [signal_pins $masters $cells $site]
    set placed {}
    foreach cell $cells {
        if {[llength [dict get $pins $cell]] > 0} {
            lappend placed $cell
        }
    }
    puts "pin_access: [llength $cells] [pinaccess::plural [llength $cells] cell],\
        [llength $placed] with signal pins, at least $minimum access points each"

    # analysis in N and FS
    set counts {}
    if {[llength $placed] > 0} {
        set netlist [file join [file dirname $out] pin_access.v]
        write_netlist $netlist pin_access_cells $placed $pins
        if {[catch {read_verilog $netlist} message] || [catch {link_design pin_access_cells} message]} {
            stop "$netlist could not be linked: $message"
        }
        lassign [floorplan $masters $placed $site $row_height] rows offsets
        set_routing_layers -signal Metal1-Metal5
        set counts [analyse $rows $offsets]
    }

    # table and verdict
    set rows [table_rows $cells $pins $counts]
    set table [pinaccess::table $rows]
    puts -nonewline $table
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $table
    close $handle
    puts "pin_access: wrote $out"

    set failures [pinaccess::failures $rows $minimum]
    if {[llength $failures] == 0} {
        puts [pinaccess::pass_line $rows $minimum]
        return 0
    }
    foreach line $failures {
        puts $line
    }
    # repeat the first failure so that it is always the last line
    if {[llength $failures] > 1} {
        puts [lindex $failures 0]
    }
    return 1
}

# end every error with a FAIL line and a non-zero status
exit [run_main "pin_access: FAIL "]
