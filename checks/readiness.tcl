# rowbase block readiness

set checks [file dirname [file normalize [info script]]]
set root [file dirname $checks]
source [file join $root tech util.tcl]
source [file join $checks readiness_report.tcl]

# read the routed block, or stop
proc read_block {path} {
    if {![file isfile $path] || ![file readable $path]} {
        stop "cannot read $path"
    }
    if {[catch {read_db $path} message]} {
        stop "$path could not be read: [lindex [split $message \n] 0]"
    }
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        stop "$path holds no block"
    }
    return $block
}

# give {instance/pin net sigtype special drivers} for every input pin of an instance
proc input_pins {block} {
    set pins {}
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] in {POWER GROUND} || [$mterm getIoType] ne "INPUT"} {
                continue
            }
            set name [$inst getName]/[$mterm getName]
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend pins [list $name "" "" 0 0]
                continue
            }
            set drivers 0
            foreach other [$net getITerms] {
                if {[[$other getMTerm] getIoType] in {OUTPUT INOUT}} {
                    incr drivers
                }
            }
            foreach bterm [$net getBTerms] {
                if {[$bterm getIoType] in {INPUT INOUT}} {
                    incr drivers
                }
            }
            lappend pins [list $name [$net getName] [$net getSigType] [$net isSpecial] $drivers]
        }
    }
    return [lsort -dictionary -index 0 $pins]
}

# count the instances of each master
proc master_counts {block} {
    set counts {}
    foreach inst [$block getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    return $counts
}

# run the layout script on the merged GDS and give its strip rows
proc tie_strips {gds top core} {
    set python [setting PYTHON_EXE python3]
    set script [file join $::checks readiness_layout.py]
    if {![file readable $gds]} {
        stop "cannot read $gds"
    }
    set status [catch {exec $python $script --gds $gds --top $top --core {*}$core 2>@1} output]
    if {$status} {
        stop "the layout script failed: [lindex [split [string trim $output] \n] end]"
    }
    if {[catch {readiness::read_strips $output} rows]} {
        stop $rows
    }
    return $rows
}

proc main {} {
    set block_folder [setting RB_BLOCK_OUT build/block]
    set odb [file join $block_folder final.odb]
    set gds [file join $block_folder final.gds]
    set unreachable_list [file join $block_folder unreachable_pins.txt]
    set out [file join $block_folder readiness.md]
    file delete $out
    set runner [file join [pdk_root] ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    set cells [setting RB_CELLS ""]
    if {[llength $cells] == 0} {
        stop "RB_CELLS names no library cell"
    }
    set failures {}
    set lines {}

    # read the block
    puts "readiness: reading $odb"
    set block [read_block $odb]
    set top [$block getName]
    set dbu [$block getDefUnits]
    set core_box [$block getCoreArea]
    set core [lmap value [list [$core_box xMin] [$core_box yMin] [$core_box xMax] [$core_box yMax]] {
        format %.3f [expr {double($value) / $dbu}]
    }]

    # check inputs on rails
    set pins [input_pins $block]
    set tied [readiness::rail_inputs $pins]
    puts "readiness: [llength $pins] input pins, [llength $tied] on a rail or undriven"
    lappend lines "## Inputs on a rail" "" "| Pin | Finding |" "| --- | --- |"
    foreach finding $tied {
        lappend lines "| [lindex $finding 0] | [lrange $finding 1 end] |"
        lappend failures "input [lindex $finding 0] [lrange $finding 1 end]"
    }
    if {[llength $tied] == 0} {
        lappend lines "| none of [llength $pins] | pass |"
    }

    # measure tie distance
    puts "readiness: measuring tie distance on $gds"
    set strips [tie_strips $gds $top $core]
    set worst [readiness::worst_strip $strips]
    set wide [readiness::wide_strips $strips $::readiness::tie_limit]
    lassign $worst kind box distance x y
    set shown [expr {$distance eq "inf" ? "none in a strip" : "$distance um"}]
    puts "readiness: [llength $strips] strips, largest distance to a contacted tie $shown ($kind at $x $y)"
    lappend lines "" "## Tap interval" "" \
        "The largest distance from device diffusion to a contacted tie of its own strip must be at most\
        $::readiness::tie_limit um (LU.a and LU.b)." "" \
        "| Strip | Bottom (um) | Largest distance (um) | At (um) | Contacted ties |" "| --- | --- | --- | --- | --- |"
    foreach row [lsort -real -index {1 1} $strips] {
        lassign $row kind box distance x y ties
        lappend lines "| $kind | [lindex $box 1] | $distance | $x, $y | $ties |"
    }
    foreach row $wide {
        lassign $row kind box distance x y
        if {$distance eq "inf"} {
            lappend failures "no contacted tie in the $kind strip of the diffusion at $x $y"
        } else {
            lappend failures "tie distance $distance um in the $kind strip at $x $y"
        }
    }

    # count the library cells
    set counts [master_counts $block]
    set missing [readiness::missing_cells $cells $counts]
    puts "readiness: [expr {[llength $cells] - [llength $missing]}] of [llength $cells] library cells placed"
    lappend lines "" "## Cells" "" "| Cell | Count |" "| --- | --- |"
    foreach cell $cells {
        lappend lines "| $cell | [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}] |"
    }
    foreach cell $missing {
        lappend failures "cell $cell is not in the block"
    }

    # report antenna violations
    if {[catch {readiness::antenna_violations [file join $block_folder readiness_antenna.rpt]} antennas]} {
        stop $antennas
    }
    set nets [llength [lsort -unique [lmap violation $antennas {lindex $violation 0}]]]
    puts "readiness: check_antennas gives [readiness::plural [llength $antennas] {violating pin}]\
        on [readiness::plural $nets net]"
    lappend lines "" "## Antenna (reported)" "" "| Net | Pin |" "| --- | --- |" {*}[readiness::antenna_rows $antennas]

    # report density
    puts "readiness: running the kit's density rules"
    set python [setting PYTHON_EXE python3]
    if {[catch {readiness::density_figures $python $runner $gds $top [file join $block_folder readiness_density]} \
            density]} {
        stop $density
    }
    lassign $density rules figures
    puts "readiness: [llength $rules] density rules ran, [llength $figures] markers"
    lappend lines "" "## Density (reported)" "" \
        "The kit's deck (run_drc.py --density_only) gives a figure only for a rule that it flags." "" \
        "| Rule | Density (%) | Limit (%) |" "| --- | --- | --- |"
    foreach figure $figures {
        lappend lines "| [join $figure { | }] |"
    }
    lappend lines "" "Not flagged: [join [readiness::density_clear $rules $figures] {, }]."

    # report unreachable pins
    if {[catch {readiness::read_unreachable $unreachable_list} unreachable]} {
        stop $unreachable
    }
    puts "readiness: [llength $unreachable] unreachable pins in the flow's list"
    lappend lines "" "## Unreachable pins (reported)" "" "| Pin | Reason |" "| --- | --- |"
    foreach pin $unreachable {
        lappend lines "| [lindex $pin 0] | [lindex $pin 1] |"
    }
    if {[llength $unreachable] == 0} {
        lappend lines "| none | |"
    }

    # write the report
    set verdict [expr {[llength $failures] == 0 ? "PASS" : "FAIL"}]
    set handle [open $out w]
    puts $handle "# Readiness of $top"
    puts $handle ""
    puts $handle "Written by checks/readiness.tcl from $odb and $gds. Verdict: $verdict."
    puts $handle ""
    puts $handle [join $lines \n]
    close $handle
    foreach failure $failures {
        puts "readiness: FAIL $failure"
    }
    puts "readiness: $verdict, wrote $out"
    if {[llength $failures] != 0} {
        exit 1
    }
}

run_main "readiness: "
