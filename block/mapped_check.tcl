# rowbase mapped netlist check

source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty_read.tcl]

# give the library group of a Liberty file, or stop
proc liberty_library {liberty} {
    if {![file readable $liberty]} {
        stop "cannot read $liberty"
    }
    if {[catch {libread::library [libread::read_file $liberty]} library]} {
        stop $library
    }
    return $library
}

# stop unless a tie setting names a cell of the Liberty and an output pin of that cell
proc check_tie {name value library liberty} {
    lassign $value cell_name pin_name
    foreach cell [libread::cells $library] {
        if {[libread::name $cell] ne $cell_name} {
            continue
        }
        foreach pin [libread::pins $cell] {
            if {[libread::name $pin] eq $pin_name && [libread::attribute $pin direction] eq "output"} {
                return
            }
        }
        stop "$name is '$value', and $cell_name has no output pin $pin_name in $liberty"
    }
    stop "$name is '$value', and $liberty has no cell $cell_name"
}

# Give the Liberty cells with a function on an output. These are the logic
# and tie cells, because taps, fillers, decaps and antenna cells have none.
proc function_cells {liberty} {
    set library [liberty_library $liberty]
    set cells {}
    foreach cell [libread::cells $library] {
        foreach pin [libread::pins $cell] {
            if {[libread::attribute $pin direction] eq "output" && [libread::attribute $pin function] ne ""} {
                lappend cells [libread::name $cell]
                break
            }
        }
    }
    if {[llength $cells] == 0} {
        stop "$liberty has no cell with a function"
    }
    return $cells
}

# give a Yosys command's log as a string
proc yosys_output {args} {
    return [yosys tee -q -s result.string {*}$args]
}

# give the cells of each module of the design, from its RTLIL dump, as a
# dict of module to a dict of cell type to count
proc design_cells {} {
    set modules {}
    set module ""
    foreach line [split [yosys_output dump] \n] {
        if {[regexp {^module (\S+)$} $line -> name]} {
            set module [string trimleft $name \\]
            dict set modules $module {}
        } elseif {[regexp {^\s+cell (\S+) \S+$} $line -> type]} {
            if {$module eq ""} {
                stop "the RTLIL dump has a cell outside a module: $line"
            }
            set counts [dict get $modules $module]
            dict incr counts [string trimleft $type \\]
            dict set modules $module $counts
        }
    }
    return $modules
}

# Read a mapped netlist into a fresh design and give its cell counts by type.
# Stop unless it holds exactly the module top, made only of the logic and tie
# cells of the Liberty, with every constant driven by a tie cell.
proc check_mapped {netlist liberty top} {
    set allowed [function_cells $liberty]
    if {![file readable $netlist]} {
        stop "cannot read $netlist"
    }

    # read the netlist alone, so that every instance keeps its own type
    yosys design -reset
    yosys read_verilog $netlist
    set modules [design_cells]
    if {![dict exists $modules $top]} {
        stop "$netlist has no module $top"
    }
    set others [lsearch -all -inline -not -exact [dict keys $modules] $top]
    if {[llength $others] > 0} {
        stop "$netlist holds module [join $others {, }] besides $top"
    }
    set counts [dict get $modules $top]
    if {[dict size $counts] == 0} {
        stop "$netlist has no cell in $top"
    }

    # refuse every cell that is not a logic or tie cell of the Liberty
    set refused {}
    dict for {type count} $counts {
        if {$type ni $allowed} {
            lappend refused "$type ($count)"
        }
    }
    if {[llength $refused] > 0} {
        stop "$netlist holds cells that are not logic or tie cells of the Liberty: [join $refused {, }]"
    }

    # Count the constants that no tie cell drives. hilomap gives each constant
    # bit a cell of its own, so the count of those cells is the count of bits.
    yosys hilomap -hicell \$unmapped_one Y -locell \$unmapped_zero Y
    set constants [dict get [design_cells] $top]
    set loose {}
    foreach {type value} {$unmapped_one 1 $unmapped_zero 0} {
        if {[dict exists $constants $type]} {
            lappend loose "[dict get $constants $type] of $value"
        }
    }
    if {[llength $loose] > 0} {
        stop "$netlist has constant bits that no tie cell drives: [join $loose {, }]"
    }
    return [lsort -stride 2 $counts]
}

# give the area of module top from stat -liberty, after check_mapped
proc mapped_area {liberty top} {
    set report [yosys_output stat -liberty $liberty -top $top]
    if {![regexp "Chip area for module '\\\\$top': (\[0-9.\]+)" $report -> area]} {
        stop "stat -liberty gave no area for $top"
    }
    return $area
}
