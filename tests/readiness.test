# block readiness report

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases readiness]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_readiness.[pid]]
file mkdir $scratch
source [file join $root tests built.tcl]
source [file join $root tests kit_folder.tcl]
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

# route the antenna case once into the scratch folder; give the folder
proc antenna_case {} {
    set folder [file join $::scratch antenna_case]
    if {![file exists [file join $folder final.odb]]} {
        exec env RB_CASE_OUT=$folder openroad -no_init -exit [file join $::root tests cases readiness_antenna route.tcl] \
            >& [file join $::scratch route.log]
        puts "readiness: routed the antenna case"
    }
    return $folder
}

# density script and the kit's deck
set density_script [file join $root checks readiness_density.py]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set density_runner [file join $pdk_root ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
set density_deck [file join [file dirname $density_runner] rule_decks density.drc]

# draw a density case in the scratch folder; give its path
proc density_gds {name metal1 metal3} {
    set gds [file join $::scratch $name.gds]
    exec $::python [file join $::root tests cases readiness_density density_gds.py] --out $gds \
        --metal1 $metal1 --metal3 $metal3
    return $gds
}

# Run the density path on a drawn case once, in a folder of its own, and
# give {rules figures}.
set density_runs {}
proc density_run {name metal1 metal3} {
    if {![dict exists $::density_runs $name]} {
        set gds [density_gds $name $metal1 $metal3]
        set result [readiness::density_figures $::python $::density_runner $gds density [file join $::scratch $name]]
        puts "readiness: density case $name, Metal1 $metal1%, Metal3 $metal3%,\
            [llength [lindex $result 1]] markers"
        dict set ::density_runs $name $result
    }
    return [dict get $::density_runs $name]
}

# give the text of one file of the density run on the outside case
proc density_file {pattern} {
    density_run outside 34.9 60.1
    set paths [glob -directory [file join $::scratch outside] $pattern]
    set handle [open [lindex $paths 0] r]
    set text [read $handle]
    close $handle
    return $text
}

# draw one strip; give its path
proc strip_gds {distance contacted} {
    set gds [file join $::scratch strip_${distance}_$contacted.gds]
    exec $::python [file join $::cases strip_gds.py] --out $gds --distance $distance --contacted $contacted
    return $gds
}

# measure one drawn strip; give the layout script's worst distance
proc strip_distance {distance contacted} {
    set gds [strip_gds $distance $contacted]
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

# run the layout script under a PDK_ROOT and give its status and output
proc layout_run {pdk_root} {
    set gds [strip_gds 5 yes]
    with_pdk_root $pdk_root {
        set status [catch {exec $::python [file join $::root checks readiness_layout.py] --gds $gds --top strip \
            --core 0 0 60 3} output]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}

test layout_no_kit {the layout script gives the common message for an unset PDK_ROOT or one without ihp-sg13g2} -body {
    file mkdir [file join $scratch nokit]
    lmap value [list unset [file join $scratch nokit]] {
        lassign [layout_run $value] status output
        list $status $output [catch {readiness::read_strips $output} message] $message
    }
} -result [lrepeat 2 {1 {readiness_layout: PDK_ROOT is not set to a folder that holds ihp-sg13g2} 1\
    {the layout script stopped: PDK_ROOT is not set to a folder that holds ihp-sg13g2}}]

test layout_layer_missing {a kit layer table without a layer that the layout script reads fails and names it} -body {
    set folder [kit_folder [file join $scratch short_table] [file join $root tests cases kit_layers layers.lyp]]
    layout_run $folder
} -result [list 1 "readiness_layout: the kit's layer file [kit_layer_file [file join $scratch short_table]] has no layer Cont.drawing"]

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
    set folder [antenna_case]
    set table [file join $root tests cases readiness_antenna table.tcl]
    catch {exec env RB_CASE_OUT=$folder openroad -no_init -exit $table 2>@1} output
    set rows [lmap line [lsearch -all -inline [split $output \n] table:*] {string range $line 7 end}]
    puts "readiness: routed case table [join $rows {, }]"
    set rows
} -result {{| a | far_a1/A |} {| a | far_a2/A |} {| b | far_b/A |} {| d | d_low/A |}}

test antenna_readiness_report {the readiness report of the routed case lists each violating pin and fails only on its taps} -body {
    set folder [antenna_case]
    set gds_folder [file dirname [built_file $root build/gds/rb_inv_1.gds cells]]
    set tech_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    exec $python [file join $root block merge_gds.py] --def [file join $folder final.def] --lef $tech_lef \
        --lef [file join $root lef rowbase.lef] --gds-dir $gds_folder --out [file join $folder final.gds]
    catch {exec env RB_BLOCK_OUT=$folder RB_CELLS=rb_inv_1 openroad -no_init -exit \
        [file join $root checks readiness.tcl] 2>@1} output
    set failures [lsearch -all -inline [split $output \n] "readiness: FAIL *"]
    puts "readiness: routed case gave [llength $failures] failures"
    set handle [open [file join $folder readiness.md] r]
    set report [read $handle]
    close $handle
    regexp {## Antenna \(reported\)\n\n\| Net \| Pin \|\n\| --- \| --- \|\n(.*?)\n\n} $report -> rows
    list [split $rows \n] [lsearch -all -inline -not $failures "*no contacted tie*"]
} -result {{{| a | far_a1/A |} {| a | far_a2/A |} {| b | far_b/A |} {| d | d_low/A |}} {}}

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

test density_outside {Metal1 just under its 35% minimum and Metal3 just over its 60% maximum are flagged} -body {
    lassign [density_run outside 34.9 60.1] rules figures
    list [lsearch -all -inline -index 0 $figures M1.j] [lsearch -all -inline -index 0 $figures M3.k] \
        [lmap rule {M1.j M3.k} {expr {$rule in [readiness::density_clear $rules $figures]}}]
} -result {{{M1.j 34.900 35.000}} {{M3.k 60.100 60.000}} {0 0}}

test density_inside {Metal1 just over its minimum and Metal3 just under its maximum are not flagged} -body {
    lassign [density_run inside 35.1 59.9] rules figures
    set clear [readiness::density_clear $rules $figures]
    list [lmap rule {M1.j M1.k M3.j M3.k} {expr {$rule in $clear}}] \
        [lsearch -all -inline -regexp -index 0 $figures {^M[13]\.[jk]$}]
} -result {{1 1 1 1} {}}

test density_deck_rules {the rule list read from the kit's deck holds the rules that it names in loops} -body {
    catch {exec $python $density_script rules $density_deck} output
    set rules [readiness::read_density $output rule]
    list [llength $rules] [lrange $rules 7 14] [lrange $rules 15 24] [lrange $rules end-6 end]
} -result {37 {M2.j M3.j M4.j M5.j M2.k M3.k M4.k M5.k}\
    {M1Fil.h M2Fil.h M3Fil.h M4Fil.h M5Fil.h M1Fil.k M2Fil.k M3Fil.k M4Fil.k M5Fil.k}\
    {Slt.i_M1 Slt.i_M2 Slt.i_M3 Slt.i_M4 Slt.i_M5 Slt.i_TM1 Slt.i_TM2}}

test density_rule_missing {a rule of the deck missing from the rules that ran fails} -body {
    catch {exec $python $density_script rules $density_deck} output
    set rules [readiness::read_density $output rule]
    readiness::check_density_rules $rules [lsearch -all -inline -not -exact $rules M3Fil.k]
} -returnCodes error -result {the kit's density deck did not run M3Fil.k}

test density_rule_skipped {a deck copy whose TM2.d never logs that it ran fails the density run} -body {
    set copy [file join $scratch kit tech drc]
    file mkdir [file dirname $copy]
    file copy [file dirname $density_runner] $copy
    set deck [file join $copy rule_decks density.drc]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set line "logger.info('Executing rule TM2.d')"
    if {[string first $line $text] < 0} {
        error "the kit's deck has no line $line"
    }
    set handle [open $deck w]
    puts -nonewline $handle [string map [list $line "if false\n$line\nend"] $text]
    close $handle
    set gds [density_gds skipped 34.9 60.1]
    readiness::density_figures $python [file join $copy run_drc.py] $gds density [file join $scratch skipped]
} -returnCodes error -result {the kit's density deck did not run TM2.d}

test density_report_missing {a missing density report fails} -body {
    catch {exec $python $density_script markers [file join $scratch missing.lyrdb]} output
    readiness::read_density $output marker
} -returnCodes error -match glob -result {the density script stopped: cannot read */missing.lyrdb}

test density_report_garbled {a garbled density report fails} -body {
    set path [file join $scratch garbled.lyrdb]
    set handle [open $path w]
    puts $handle "not a report database"
    close $handle
    catch {exec $python $density_script markers $path} output
    readiness::read_density $output marker
} -returnCodes error -match glob -result {the density script stopped: cannot read */garbled.lyrdb: *}

test density_report_cut {a density report cut part way fails} -body {
    set text [density_file *density.lyrdb]
    set path [file join $scratch cut.lyrdb]
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
    catch {exec $python $density_script markers $path} output
    readiness::read_density $output marker
} -returnCodes error -match glob -result {the density script stopped: cannot read */cut.lyrdb: *}

test density_report_without_markers {a report database without the markers that run_drc.py names fails} -body {
    set text [density_file *density.lyrdb]
    set path [file join $scratch no_markers.lyrdb]
    set handle [open $path w]
    puts -nonewline $handle [regsub {<items>.*</items>} $text {<items>
 </items>}]
    close $handle
    catch {exec $python $density_script markers $path} output
    set figures [readiness::read_density $output marker]
    readiness::check_density_verdict $figures [density_file run.log] 1
} -returnCodes error -match glob -result {the density report has markers of {}, and run_drc.py names {AFil.g * M1.j * M3.k *} as violated}

test density_no_verdict {a run_drc.py log without its verdict fails} -body {
    readiness::check_density_verdict {} "Running IHP-SG13G2 density checks\n" 0
} -returnCodes error -result {run_drc.py gave no verdict}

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
