# block readiness report

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases readiness]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_readiness.[pid]]
file mkdir $scratch
source [file join $root tests built.tcl]
source [file join $root checks readiness_report.tcl]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# read a file of the antenna fixture
proc fixture {name} {
    set handle [open [file join $::root tests fixtures readiness_antenna $name] r]
    set text [read $handle]
    close $handle
    return $text
}
set antenna_report [fixture antenna.rpt]
set antenna_counts [readiness::antenna_counts [fixture antenna_counts.txt]]

# measure one drawn strip; give the layout script's worst distance
proc strip_distance {distance contacted} {
    set gds [file join $::scratch strip_${distance}_$contacted.gds]
    exec $::python [file join $::cases strip_gds.py] --out $gds --distance $distance --contacted $contacted
    set output [exec $::python [file join $::root checks readiness_layout.py] --gds $gds --top strip --core 0 0 60 3]
    set rows [readiness::read_strips $output]
    puts "readiness: strip at $distance um, tie $contacted: [lindex [readiness::worst_strip $rows] 2] um"
    return $rows
}

# run the report on a block folder; give its exit status and last line
proc run_report {folder} {
    set status [catch {exec env RB_BLOCK_OUT=$folder RB_CELLS=rb_tap openroad -no_init -exit \
        [file join $::root checks readiness.tcl] 2>@1} output]
    set lines [lsearch -all -inline [split $output \n] readiness:*]
    return [list $status [lindex $lines end]]
}

set driven {u1/A n1 SIGNAL 0 1}

test input_on_vdd {an input on VDD fails} -body {
    readiness::rail_inputs [list $driven {spare/A VDD POWER 1 0}]
} -result {{spare/A is on the POWER net VDD}}

test input_on_vss {an input on VSS fails} -body {
    readiness::rail_inputs [list {spare/B VSS GROUND 1 0} $driven]
} -result {{spare/B is on the GROUND net VSS}}

test input_special {an input on a special signal net fails} -body {
    readiness::rail_inputs [list {spare/A strap SIGNAL 1 1}]
} -result {{spare/A is on the special net strap}}

test input_undriven {an input on a net that nothing drives fails, as does one on no net} -body {
    readiness::rail_inputs [list {spare/A n2 SIGNAL 0 0} {spare/B {} {} 0 0}]
} -result {{spare/A is on n2, which nothing drives} {spare/B is on no net}}

test input_driven {an input driven by an output passes} -body {
    readiness::rail_inputs [list $driven]
} -result {}

test input_garbled {a record without five fields fails} -body {
    readiness::rail_inputs [list {spare/A VDD POWER}]
} -returnCodes error -match glob -result {an input record has 3 fields*}

test tie_under {a diffusion 19.99 um from a contacted tie passes} -body {
    readiness::wide_strips [strip_distance 19.99 yes] $readiness::tie_limit
} -result {}

test tie_past {a diffusion 20.01 um from a contacted tie fails} -body {
    llength [readiness::wide_strips [strip_distance 20.01 yes] $readiness::tie_limit]
} -result 1

test tie_uncontacted {a tie without a contact counts as no tie} -body {
    lindex [readiness::worst_strip [strip_distance 5 no]] 2
} -result inf

test tie_detached {a tie contacted to Metal1 off the rail counts as no tie} -body {
    lindex [readiness::worst_strip [strip_distance 5 detached]] 2
} -result inf

test tie_limit_exact {a distance of exactly 20 um passes and one just past it fails} -body {
    list [readiness::wide_strips {{nwell {0 0 1 1} 20.00 0 0 1}} 20.0] \
        [llength [readiness::wide_strips {{nwell {0 0 1 1} 20.01 0 0 1}} 20.0]]
} -result {{} 1}

test worst_both_orders {the worst strip is found in either order} -body {
    set near {nwell {0 0 1 1} 12.5 0 0 2}
    set far {substrate {0 1 1 2} 18.25 0 0 2}
    set none {nwell {0 2 1 3} inf 0 0 0}
    list [lindex [readiness::worst_strip [list $near $far]] 2] [lindex [readiness::worst_strip [list $far $near]] 2] \
        [lindex [readiness::worst_strip [list $none $far]] 2] [lindex [readiness::worst_strip [list $far $none]] 2]
} -result {18.25 18.25 inf inf}

test strips_no_count {layout output without its closing count fails} -body {
    readiness::read_strips "strip nwell 0 0 1 1 worst 2.00 at 0 0 ties 1"
} -returnCodes error -result {the layout script gave no strip count}

test strips_garbled {a garbled strip line fails} -body {
    readiness::read_strips "strip nwell 0 0 1 1 worst far at 0 0 ties 1\nreadiness_layout: 1 strips measured"
} -returnCodes error -match glob -result {unread*}

test strips_stopped {the layout script's own error fails} -body {
    readiness::read_strips "readiness_layout: no VDD label on Metal1"
} -returnCodes error -result {the layout script stopped: no VDD label on Metal1}

test strips_layout_unread {a GDS that cannot be read fails in the layout script} -body {
    set gds [file join $scratch garbled.gds]
    set handle [open $gds w]
    puts $handle "not a layout"
    close $handle
    catch {exec $python [file join $root checks readiness_layout.py] --gds $gds --top strip --core 0 0 1 1} output
    readiness::read_strips $output
} -returnCodes error -match glob -result {the layout script stopped: cannot read*}

test cells_missing {a library cell that the block lacks fails} -body {
    list [readiness::missing_cells {rb_tap rb_inv_1 rb_fill_1} {rb_tap 40 rb_inv_1 3 rb_fill_1 0}] \
        [readiness::missing_cells {rb_tap rb_inv_1} {rb_inv_1 3 rb_tap 40}]
} -result {rb_fill_1 {}}

test unreachable_garbled {an unreachable list without the flow's header fails} -body {
    set path [file join $scratch unreachable.txt]
    set handle [open $path w]
    puts $handle "u1/A"
    close $handle
    readiness::read_unreachable $path
} -returnCodes error -match glob -result {*does not begin with the flow's header}

test antenna_pin_first {an antenna report with a pin before its net fails} -body {
    readiness::read_antenna "  Pin:   u1/A (rb_inv_1)\n" 0 0
} -returnCodes error -result {the antenna report gives pin u1/A before any net}

test antenna_fixture_pins {each violating pin of a real report is read with its net, and a clean pin is not} -body {
    readiness::read_antenna $antenna_report {*}$antenna_counts
} -result {{a far_a1/A} {a far_a2/A} {b far_b/A} {d d_low/A}}

test antenna_empty {an empty report with counts of zero gives no violation} -body {
    readiness::read_antenna "" 0 0
} -result {}

test antenna_rows {each violating pin of a real report is a row of the antenna table} -body {
    readiness::antenna_rows [readiness::read_antenna $antenna_report {*}$antenna_counts]
} -result {{| a | far_a1/A |} {| a | far_a2/A |} {| b | far_b/A |} {| d | d_low/A |}}

test antenna_table_routed {check_antennas on the routed case fills the antenna table in OpenROAD} -body {
    set folder [file join $scratch antenna_case]
    set case [file join $root tests cases readiness_antenna]
    exec env RB_CASE_OUT=$folder openroad -no_init -exit [file join $case route.tcl] >& [file join $scratch route.log]
    catch {exec env RB_CASE_OUT=$folder openroad -no_init -exit [file join $case table.tcl] 2>@1} output
    set rows [lmap line [lsearch -all -inline [split $output \n] table:*] {string range $line 7 end}]
    puts "readiness: routed case table [join $rows {, }]"
    set rows
} -result {{| a | far_a1/A |} {| a | far_a2/A |} {| b | far_b/A |} {| d | d_low/A |}}

test antenna_garbled {a garbled line in the antenna report fails} -body {
    readiness::read_antenna [string map {"Partial area ratio" "Partial ratio"} $antenna_report] {*}$antenna_counts
} -returnCodes error -match glob -result {the antenna report has an unread line: *Partial ratio:*}

test antenna_cut_in_line {an antenna report cut part way through a line fails} -body {
    set cut [string range $antenna_report 0 [string first "Required ratio:  200.00" $antenna_report]+20]
    readiness::read_antenna $cut {*}$antenna_counts
} -returnCodes error -result {the antenna report is cut inside a line}

test antenna_cut_in_layer {an antenna report cut at a line end inside a layer fails} -body {
    set cut [string range $antenna_report 0 [string first "Layer: Via2" $antenna_report [string first "Net: b" $antenna_report]]+11]
    readiness::read_antenna $cut {*}$antenna_counts
} -returnCodes error -result {the antenna report is cut short in net b}

test antenna_cut_after_clean_pin {an antenna report cut after the clean pin of a violating net fails} -body {
    set cut [string range $antenna_report 0 [string first "  Pin:   d_low/A" $antenna_report]-1]
    readiness::read_antenna $cut {*}$antenna_counts
} -returnCodes error -result {the antenna report lists net d without a violated pin}

test antenna_cut_between_nets {an antenna report cut between nets fails on check_antennas's counts} -body {
    set cut [string range $antenna_report 0 [string first "Net: d" $antenna_report]-1]
    readiness::read_antenna $cut {*}$antenna_counts
} -returnCodes error -result {the antenna report holds 3 violating pins on 2 nets, and check_antennas counted 4 pins on 3 nets}

test antenna_counts_missing {check_antennas output without its pin count fails} -body {
    readiness::antenna_counts "\[INFO ANT-0002\] Found 3 net violations.\n"
} -returnCodes error -result {check_antennas did not print its net and pin counts (ANT-0002 and ANT-0001) once each}

test report_no_database {the report fails on a missing database} -body {
    file mkdir [file join $scratch empty]
    run_report [file join $scratch empty]
} -match glob -result {1 {readiness: cannot read */empty/final.odb}}

test report_garbled_database {the report fails on a garbled database} -body {
    file mkdir [file join $scratch garbled]
    set handle [open [file join $scratch garbled final.odb] w]
    puts $handle "not a database"
    close $handle
    run_report [file join $scratch garbled]
} -match glob -result {1 {readiness: */garbled/final.odb could not be read*}}

file delete -force $scratch
cleanupTests
