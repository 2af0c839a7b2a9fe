# antenna-area check

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases antenna_areas]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_antenna_areas.[pid]]
source [file join $root tests built.tcl]
source [file join $root tests kit_folder.tcl]

# draw the test cells
file delete -force $scratch
file mkdir $scratch/gds $scratch/empty $scratch/garbled $scratch/truncated $scratch/lef
puts [exec $python $cases/make_gds.py $scratch/gds]

# Run the check and give its status, pin rows and last line. A row is
# {cell pin keyword lef measured verdict}.
proc check {lef gds_dir args} {
    global python root
    set command [list $python -B $root/checks/antenna_areas.py --lef $lef --gds-dir $gds_dir {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set ::output $output
    set lines [split [string trim $output] \n]
    set rows [lsearch -all -inline -regexp $lines {^(tc|rb)_\S+\s}]
    return [list $status [lmap row $rows {regexp -all -inline {\S+} $row}] [lindex $lines end]]
}

# the FAIL lines of the last run, the summary line left out
proc failures {} {
    lrange [lsearch -all -inline [split $::output \n] {antenna_areas: FAIL*}] 0 end-1
}

# write a LEF from a template with @NAME@ fields filled in, and give its path
proc lef_case {template name values} {
    global cases scratch
    set handle [open $cases/$template r]
    set text [read $handle]
    close $handle
    set path $scratch/lef/$name.lef
    set handle [open $path w]
    puts -nonewline $handle [string map $values $text]
    close $handle
    return $path
}

proc inv_lef {gate diff} {
    lef_case inv.lef.in inv_${gate}_$diff [list @GATE@ $gate @DIFF@ $diff]
}

proc pair_lef {cell gate diff} {
    lef_case pair.lef.in ${cell}_${gate}_$diff [list @CELL@ $cell @GATE@ $gate @DIFF@ $diff]
}

# hand figures of rb_inv_1, whose sizes the test inverter copies, in um2
set inv_gate [format %.6f [expr {(0.74 + 1.12) * 0.13}]]
set inv_drain [format %.6f [expr {0.34 * (0.74 + 1.12)}]]

# the test inverter

test inv_exact {the test inverter's hand figures pass} -body {
    check [inv_lef $inv_gate $inv_drain] $scratch/gds
} -result [list 0 {{tc_inv A ANTENNAGATEAREA 0.241800 0.241800 pass} {tc_inv Y ANTENNADIFFAREA 0.632400 0.632400 pass}} \
    {antenna_areas: PASS 2 signal pins in 1 cell, each LEF area within 0.00001 um2 of the GDS}]

test gate_at_tolerance {a gate area 0.00001 um2 above or below passes} -body {
    lmap gate {0.241810 0.241790} {
        lindex [check [inv_lef $gate $inv_drain] $scratch/gds] 0
    }
} -result {0 0}

test gate_past_above {a gate area 0.000011 um2 above fails} -body {
    lassign [check [inv_lef 0.241811 $inv_drain] $scratch/gds] status rows last
    list $status [lindex $rows 0] [failures] $last
} -result {1 {tc_inv A ANTENNAGATEAREA 0.241811 0.241800 FAIL} {{antenna_areas: FAIL tc_inv A ANTENNAGATEAREA 0.241811 in the LEF, 0.241800 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test gate_past_below {a gate area 0.000011 um2 below fails} -body {
    lassign [check [inv_lef 0.241789 $inv_drain] $scratch/gds] status rows last
    list $status [lindex $rows 0] [failures] $last
} -result {1 {tc_inv A ANTENNAGATEAREA 0.241789 0.241800 FAIL} {{antenna_areas: FAIL tc_inv A ANTENNAGATEAREA 0.241789 in the LEF, 0.241800 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test diff_at_tolerance {a diffusion area 0.00001 um2 above or below passes} -body {
    lmap diff {0.632410 0.632390} {
        lindex [check [inv_lef $inv_gate $diff] $scratch/gds] 0
    }
} -result {0 0}

test diff_past_above {a diffusion area 0.000011 um2 above fails} -body {
    lassign [check [inv_lef $inv_gate 0.632411] $scratch/gds] status rows last
    list $status [lindex $rows 1] [failures] $last
} -result {1 {tc_inv Y ANTENNADIFFAREA 0.632411 0.632400 FAIL} {{antenna_areas: FAIL tc_inv Y ANTENNADIFFAREA 0.632411 in the LEF, 0.632400 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test diff_past_below {a diffusion area 0.000011 um2 below fails} -body {
    lassign [check [inv_lef $inv_gate 0.632389] $scratch/gds] status rows last
    list $status [lindex $rows 1] [failures] $last
} -result {1 {tc_inv Y ANTENNADIFFAREA 0.632389 0.632400 FAIL} {{antenna_areas: FAIL tc_inv Y ANTENNADIFFAREA 0.632389 in the LEF, 0.632400 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test both_wrong {both pins wrong give two failures} -body {
    lassign [check [inv_lef 0.120900 0.316200] $scratch/gds] status rows last
    list $status [llength [failures]] $last
} -result {1 2 {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}}

# The drain side is 0.34 um long and the source side 0.43 um, so taking the
# whole Activ (0.77 x 1.86 um, gate left out) or the wrong side fails.
test split_by_gate {only the diffusion on Y's side of the gate counts} -body {
    lmap diff [list [format %.6f [expr {0.77 * 1.86}]] [format %.6f [expr {0.43 * 1.86}]]] {
        lindex [check [inv_lef $inv_gate $diff] $scratch/gds] 1 1
    }
} -result {{tc_inv Y ANTENNADIFFAREA 1.432200 0.632400 FAIL} {tc_inv Y ANTENNADIFFAREA 0.799800 0.632400 FAIL}}

test series_node {an uncontacted node between two gates does not count} -body {
    check $cases/series.lef $scratch/gds
} -result {0 {{tc_series Y ANTENNADIFFAREA 0.251600 0.251600 pass}} {antenna_areas: PASS 1 signal pin in 1 cell, each LEF area within 0.00001 um2 of the GDS}}

# Two NMOS of 0.40 and 0.74 um in both orders. A pin's area is the sum of
# both, and neither device alone gives it.

set pair_gate [format %.6f [expr {0.13 * (0.40 + 0.74)}]]
set pair_drain [format %.6f [expr {0.34 * (0.40 + 0.74)}]]

test sum_both_orders {gates and drains of unequal widths are summed in either order} -body {
    lmap cell {tc_sum_narrow_first tc_sum_wide_first} {
        check [pair_lef $cell $pair_gate $pair_drain] $scratch/gds
    }
} -result [list \
    {0 {{tc_sum_narrow_first A ANTENNAGATEAREA 0.148200 0.148200 pass} {tc_sum_narrow_first Y ANTENNADIFFAREA 0.387600 0.387600 pass}} {antenna_areas: PASS 2 signal pins in 1 cell, each LEF area within 0.00001 um2 of the GDS}} \
    {0 {{tc_sum_wide_first A ANTENNAGATEAREA 0.148200 0.148200 pass} {tc_sum_wide_first Y ANTENNADIFFAREA 0.387600 0.387600 pass}} {antenna_areas: PASS 2 signal pins in 1 cell, each LEF area within 0.00001 um2 of the GDS}}]

test sum_one_device {the area of one device alone fails in either order} -body {
    set statuses {}
    foreach cell {tc_sum_narrow_first tc_sum_wide_first} {
        foreach width {0.40 0.74} {
            set gate [format %.6f [expr {0.13 * $width}]]
            set drain [format %.6f [expr {0.34 * $width}]]
            lappend statuses [lindex [check [pair_lef $cell $gate $drain] $scratch/gds] 2]
        }
    }
    set statuses
} -result {{antenna_areas: FAIL 2 of 2 signal pins in 1 cell} {antenna_areas: FAIL 2 of 2 signal pins in 1 cell} {antenna_areas: FAIL 2 of 2 signal pins in 1 cell} {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}}

test through_metal2 {drains joined through Via1 and Metal2 are one net} -body {
    lindex [check [pair_lef tc_metal2 $pair_gate $pair_drain] $scratch/gds] 1
} -result {{tc_metal2 A ANTENNAGATEAREA 0.148200 0.148200 pass} {tc_metal2 Y ANTENNADIFFAREA 0.387600 0.387600 pass}}

test diode_input {an input on a diode has diffusion area only, as in an antenna cell} -body {
    check $cases/diode.lef $scratch/gds
} -result {0 {{tc_diode A ANTENNADIFFAREA 0.288000 0.288000 pass}} {antenna_areas: PASS 1 signal pin in 1 cell, each LEF area within 0.00001 um2 of the GDS}}

# pins missing from one side

test no_gate_keyword {an input without ANTENNAGATEAREA fails} -body {
    lassign [check $cases/no_gate_area.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_inv A ANTENNAGATEAREA none 0.241800 FAIL} {tc_inv Y ANTENNADIFFAREA 0.632400 0.632400 pass}} {{antenna_areas: FAIL tc_inv A has no ANTENNAGATEAREA in the LEF, 0.241800 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test no_diff_keyword {an output without ANTENNADIFFAREA fails} -body {
    lassign [check $cases/no_diff_area.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_inv A ANTENNAGATEAREA 0.241800 0.241800 pass} {tc_inv Y ANTENNADIFFAREA none 0.632400 FAIL}} {{antenna_areas: FAIL tc_inv Y has no ANTENNADIFFAREA in the LEF, 0.632400 measured}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test gate_not_in_gds {a gate area in the LEF on a pin that reaches nothing fails} -body {
    lassign [check $cases/bare.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_bare A ANTENNAGATEAREA 0.241800 0.000000 FAIL}} {{antenna_areas: FAIL tc_bare A ANTENNAGATEAREA is 0.241800 in the LEF, and the GDS has none}} {antenna_areas: FAIL 1 of 1 signal pin in 1 cell}}

test no_device {a pin that reaches no device, with no area in the LEF, fails} -body {
    lassign [check $cases/bare_no_area.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_bare A - none 0.000000 FAIL}} {{antenna_areas: FAIL tc_bare A reaches no gate and no diffusion in the GDS}} {antenna_areas: FAIL 1 of 1 signal pin in 1 cell}}

test pin_without_label {a LEF pin with no label in the GDS fails} -body {
    lassign [check $cases/extra_pin.lef $scratch/gds] status rows last
    list $status [lsearch -all -inline -index 1 $rows B] [failures] $last
} -result {1 {{tc_inv B ANTENNAGATEAREA 0.241800 none FAIL}} {{antenna_areas: FAIL tc_inv B has no pin label on Metal1 in the GDS}} {antenna_areas: FAIL 1 of 3 signal pins in 1 cell}}

test label_without_pin {a pin label of the GDS with no pin in the LEF fails} -body {
    lassign [check $cases/no_pin_y.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_inv A ANTENNAGATEAREA 0.241800 0.241800 pass} {tc_inv Y - none - FAIL}} {{antenna_areas: FAIL tc_inv Y is a pin label in the GDS and no pin in the LEF}} {antenna_areas: FAIL 1 of 2 signal pins in 1 cell}}

test internal_label {a label on no pin shape is not a pin} -body {
    check $cases/internal.lef $scratch/gds
} -result {0 {{tc_internal A ANTENNAGATEAREA 0.241800 0.241800 pass} {tc_internal Y ANTENNADIFFAREA 0.632400 0.632400 pass}} {antenna_areas: PASS 2 signal pins in 1 cell, each LEF area within 0.00001 um2 of the GDS}}

test label_off_metal {a pin label off Metal1 leaves the cell unread} -body {
    lassign [check $cases/floating.lef $scratch/gds] status rows last
    list $status $rows [failures] $last
} -result {1 {{tc_floating A ANTENNAGATEAREA 0.241800 unread FAIL} {tc_floating Y ANTENNADIFFAREA 0.632400 unread FAIL}} {{antenna_areas: FAIL tc_floating: label A is not on Metal1}} {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}}

test via2_refused {a cell with Via2 is not measured} -body {
    lassign [check $cases/via2.lef $scratch/gds] status rows last
    list $status [failures] $last
} -result {1 {{antenna_areas: FAIL tc_via2: tc_via2 has Via2, and the check follows Metal1 and Metal2 only}} {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}}

test no_signal_pin {a LEF with no signal pin fails, never passes with none} -body {
    check $cases/fill.lef $scratch/gds
} -result [list 1 {} "antenna_areas: FAIL $cases/fill.lef has no signal pin to check"]

# missing and garbled inputs

test missing_gds {a cell without its GDS fails} -body {
    lassign [check [inv_lef $inv_gate $inv_drain] $scratch/empty] status rows last
    list $status $rows [failures] $last
} -result [list 1 {{tc_inv A ANTENNAGATEAREA 0.241800 unread FAIL} {tc_inv Y ANTENNADIFFAREA 0.632400 unread FAIL}} [list "antenna_areas: FAIL tc_inv: no GDS $scratch/empty/tc_inv.gds"] {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}]

test garbled_gds {a GDS that is not a stream fails} -body {
    set handle [open $scratch/garbled/tc_inv.gds w]
    puts $handle "not a GDS"
    close $handle
    lassign [check [inv_lef $inv_gate $inv_drain] $scratch/garbled] status rows last
    list $status [failures] $last
} -result [list 1 [list "antenna_areas: FAIL tc_inv: cannot read GDS $scratch/garbled/tc_inv.gds: Stream has unknown format: $scratch/garbled/tc_inv.gds"] {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}]

test truncated_gds {a GDS cut short fails} -body {
    set handle [open $scratch/gds/tc_inv.gds rb]
    set data [read $handle 300]
    close $handle
    set handle [open $scratch/truncated/tc_inv.gds wb]
    puts -nonewline $handle $data
    close $handle
    lassign [check [inv_lef $inv_gate $inv_drain] $scratch/truncated] status rows last
    list $status [string match "antenna_areas: FAIL tc_inv: cannot read GDS *Unexpected end-of-file*" [lindex [failures] 0]] $last
} -result {1 1 {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}}

test gds_other_cell {a GDS without the cell of its name fails} -body {
    file copy -force $scratch/gds/tc_series.gds $scratch/garbled/tc_inv.gds
    lassign [check [inv_lef $inv_gate $inv_drain] $scratch/garbled] status rows last
    list $status [failures] $last
} -result [list 1 [list "antenna_areas: FAIL tc_inv: GDS $scratch/garbled/tc_inv.gds has no cell tc_inv"] {antenna_areas: FAIL 2 of 2 signal pins in 1 cell}]

test missing_gds_folder {a missing GDS folder fails} -body {
    check [inv_lef $inv_gate $inv_drain] $scratch/none
} -result [list 1 {} "antenna_areas: FAIL GDS folder $scratch/none does not exist"]

test missing_lef {a missing LEF fails} -body {
    check $scratch/none.lef $scratch/gds
} -result [list 1 {} "antenna_areas: FAIL cannot read LEF $scratch/none.lef: No such file or directory"]

test garbled_area {an area that is not a number fails} -body {
    check $cases/garbled_area.lef $scratch/gds
} -result [list 1 {} "antenna_areas: FAIL $cases/garbled_area.lef line 17: ANTENNAGATEAREA is not an area: 0.24l800"]

test truncated_lef {a LEF cut off inside a pin fails} -body {
    check $cases/truncated.lef $scratch/gds
} -result [list 1 {} "antenna_areas: FAIL LEF $cases/truncated.lef ends inside PIN Y of tc_inv"]

test gds_as_lef {a binary file given as the LEF fails} -body {
    lassign [check $scratch/gds/tc_inv.gds $scratch/gds] status rows last
    list $status $rows [string match "antenna_areas: FAIL *$scratch/gds/tc_inv.gds*" $last]
} -result {1 {} 1}

test cell_not_in_lef {a cell named on the command line and missing from the LEF fails} -body {
    check [inv_lef $inv_gate $inv_drain] $scratch/gds --cells "tc_inv tc_none"
} -result [list 1 {} "antenna_areas: FAIL tc_none is not in $scratch/lef/inv_0.241800_0.632400.lef"]

set kit_message {antenna_areas: FAIL PDK_ROOT is not set to a folder that holds ihp-sg13g2}

test no_kit {an unset or empty PDK_ROOT gives the common message} -body {
    lmap value {unset ""} {
        with_pdk_root $value {
            check [inv_lef $inv_gate $inv_drain] $scratch/gds
        }
    }
} -result [list [list 1 {} $kit_message] [list 1 {} $kit_message]]

test pdk_root_without_kit {a PDK_ROOT without ihp-sg13g2 gives the common message} -body {
    with_pdk_root $scratch/empty {
        check [inv_lef $inv_gate $inv_drain] $scratch/gds
    }
} -result [list 1 {} $kit_message]

test kit_without_layers {a kit without its layer table fails} -body {
    set folder [kit_folder $scratch/no_table ""]
    with_pdk_root $folder {
        check [inv_lef $inv_gate $inv_drain] $scratch/gds
    }
} -result [list 1 {} "antenna_areas: FAIL cannot read the kit's layer file [kit_layer_file $scratch/no_table]: No such file or directory"]

test kit_layer_missing {a layer table without a layer that the check reads fails and names it} -body {
    set folder [kit_folder $scratch/short_table [file join $root tests cases kit_layers layers.lyp]]
    with_pdk_root $folder {
        check [inv_lef $inv_gate $inv_drain] $scratch/gds
    }
} -result [list 1 {} "antenna_areas: FAIL the kit's layer file [kit_layer_file $scratch/short_table] has no layer Cont.drawing"]

# the built library

test built_library {every signal pin of the built LEF matches its GDS, rb_inv_1 A by hand} -body {
    set lef [built_file $root build/lef/rowbase.lef "cells build/lef/rowbase.lef"]
    set handle [open $lef r]
    set cells [regexp -all -inline -line {^MACRO\s+(\S+)} [read $handle]]
    close $handle
    foreach {line cell} $cells {
        set gds [built_file $root build/gds/$cell.gds cells]
    }
    lassign [check $lef [file dirname $gds]] status rows last
    list $status [regexp {^antenna_areas: PASS \d+ signal pins in \d+ cells} $last] \
        [lsearch -all -inline -index 0 $rows rb_inv_1] [lsearch -all -inline -index 5 $rows FAIL]
} -result [list 0 1 [list "rb_inv_1 A ANTENNAGATEAREA 0.241800 $inv_gate pass" "rb_inv_1 Y ANTENNADIFFAREA 0.632400 $inv_drain pass"] {}]

file delete -force $scratch
cleanupTests
