# kit block flow and sums

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit_block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_kit_block.[pid]]
source [file join $root tech util.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root block helpers.tcl]
source [file join $root block results.tcl]
source [file join $root tests built.tcl]

# run the flow on the kit's platform with some settings replaced and give its status and last flow line
proc kit_flow {settings} {
    return [lrange [kit_flow_lines $settings] 0 1]
}

# run the flow on the kit's platform with some settings replaced and give its status, last flow line and
# every flow line
proc kit_flow_lines {settings} {
    set settings [dict merge {RB_PLATFORM sg13g2 RB_NETLIST build/kit_block/mapped.v} $settings]
    dict set settings RB_BLOCK_OUT $::scratch/block
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec openroad -no_init -exit block/flow.tcl 2>@1} output]
    cd $here
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^flow: }]
    return [list $status [lindex $lines end] $lines]
}

# give a stop's message, or the result when there is none
proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

file delete -force $scratch
file mkdir $scratch
puts "kit_block: scratch under $scratch"

# missing kit files
test missing_kit {a PDK_ROOT without the kit stops the flow} -body {
    kit_flow [list PDK_ROOT $scratch/nokit]
} -result {1 {flow: PDK_ROOT is not set to a folder that holds ihp-sg13g2}}

test missing_tracks {a flow folder without the kit's track script stops the flow} -body {
    kit_flow [list FLOW_HOME $scratch/noflow]
} -result [list 1 "flow: cannot read $scratch/noflow/platforms/ihp-sg13g2/make_tracks.tcl"]

test unset_flow_home {an unset FLOW_HOME stops the flow, naming the key that needs it} -body {
    kit_flow [list FLOW_HOME ""]
} -result [list 1 "flow: FLOW_HOME is not set, and tracks of the platform file $root/block/platform/sg13g2.tcl names the installed flow"]

test missing_netlist {a missing netlist stops the flow} -body {
    kit_flow [list RB_NETLIST $scratch/none.v]
} -result [list 1 "flow: cannot read $scratch/none.v"]

# routing the kit's mapped netlist
test kit_routes {the flow routes the kit's netlist on the kit's platform with no violation and no tap} -body {
    set netlist [built_file $root build/kit_block/mapped.v build/kit_block/mapped.v]
    lassign [kit_flow_lines [list RB_NETLIST $netlist]] status last lines
    puts "kit_block: [join $lines "\nkit_block: "]"
    set results [read_flow_results $scratch/block/flow.results]
    list $status [regexp {^flow: routed with 0 violations in \d+ s$} [lindex $lines end-1]] $last \
        [expr {[file exists $scratch/block/final.odb] && [file size $scratch/block/final.odb] > 0}] \
        [lsearch -all -inline -regexp $lines {row cell}] \
        [lmap key {status platform taps spares antenna_cells row_cells missing_row_cells} {dict get $results $key}]
} -result [list 0 1 "flow: wrote $scratch/block/final.odb, final.def and flow.results" 1 \
    {{flow: 4 row cells, none missing from the block}} {routed sg13g2 0 0 0 4 0}]

# sweep lines of kit result files
test sweep_routed {a routed kit run gives the sweep's routed line} -body {
    sweep_outcome 70 0 $cases/routed.results 16
} -result {routed {sweep: 70% routed with 0 violations, utilisation 69.4%, core 26.40 x 26.46 um, 0 unreachable, no row cell missing, 16 s}}

test sweep_unrouted {a kit run that exits 0 with the status failed fails with its reason} -body {
    sweep_outcome 70 0 $cases/unrouted.results 16
} -result {failed {sweep: 70% failed after 16 s: detailed_route left nets unrouted (listed above)}}

test sweep_status {a routed result file with a non-zero exit breaks the run} -body {
    sweep_outcome 70 1 $cases/routed.results 16
} -result [list broken "sweep: 70% broken after 16 s: the flow exited non-zero although $cases/routed.results gives\
    the status routed"]

# leakage sums
test leakage_sum {the total weighs each figure by its count, in nW} -body {
    leakage_total {cell_a 2 cell_b 3} {cell_a 10 cell_b 1000 cell_c 5}
} -result 3.02

test leakage_sum_swapped {swapped figures give their own total} -body {
    leakage_total {cell_a 2 cell_b 3} {cell_a 1000 cell_b 10 cell_c 5}
} -result 2.03

test leakage_missing {a master without a figure stops the sum} -body {
    message {leakage_total {cell_a 1 cell_d 1} {cell_a 10}}
} -result {no leakage figure for cell_d}

test leakage_garbled {a figure that is not a number stops the sum} -body {
    message {leakage_total {cell_a 1} {cell_a low}}
} -result {the leakage of cell_a is 'low'}

test leakage_negative {a negative figure stops the sum} -body {
    message {leakage_total {cell_a 1} {cell_a -0.1}}
} -result {the leakage of cell_a is '-0.1'}

# Liberty leakage figures
test liberty_unit {figures in nW come back in pW} -body {
    liberty_leakages $cases/leakage_nw.lib
} -result {cell_a 2500.0 cell_b 250.0}

test liberty_unknown_unit {an unknown leakage unit stops the read} -body {
    message {liberty_leakages $cases/leakage_mw.lib}
} -result "$cases/leakage_mw.lib has the leakage unit '1mW'"

test liberty_garbled {a leakage that is not a number stops the read} -body {
    message {liberty_leakages $cases/leakage_text.lib}
} -result "$cases/leakage_text.lib gives cell_b the leakage 'low'"

test liberty_missing {a missing Liberty stops the read} -body {
    message {liberty_leakages $scratch/none.lib}
} -result "cannot read $scratch/none.lib"

file delete -force $scratch
cleanupTests
