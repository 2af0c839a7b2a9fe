# block flow inputs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_flow.[pid]]
set committed_lef [file join $root lef rowbase.lef]
source [file join $root tech util.tcl]
source [file join $root block results.tcl]
source [file join $root tests platform_copy.tcl]
source [file join $root tests def.tcl]

# run the flow from the project root with some settings replaced and give its status and last flow line
proc flow {settings} {
    return [lrange [flow_lines $settings] 0 1]
}

# run the flow with some settings replaced and give its status, last flow line and every flow line
proc flow_lines {settings} {
    if {![dict exists $settings RB_BLOCK_OUT]} {
        dict set settings RB_BLOCK_OUT $::scratch/block
    }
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

# give the result file of a run under the scratch folder
proc results {folder} {
    read_results [file join $::scratch $folder flow.results] status
}

file delete -force $scratch
file mkdir $scratch

# the rowbase platform on the committed LEF
set committed [platform_copy $root $scratch/committed.tcl [list cell_lef $committed_lef]]

test missing_lef {a missing cell LEF stops the flow} -body {
    flow [list RB_PLATFORM [platform_copy $root $scratch/no_lef.tcl [list cell_lef $scratch/none.lef]]]
} -result [list 1 "flow: cannot read $scratch/none.lef"]

test garbled_lef {a garbled cell LEF stops the flow} -body {
    flow [list RB_PLATFORM [platform_copy $root $scratch/garbled.tcl [list cell_lef $cases/garbled.lef]] \
        RB_NETLIST $cases/one_inverter.v]
} -result [list 1 "flow: a LEF could not be read: ODB-0292 (\[ERROR ODB-0292\] LEF data from $cases/garbled.lef\
    is discarded due to errors)"]

test missing_netlist {a missing netlist stops the flow} -body {
    flow [list RB_NETLIST $scratch/none.v RB_PLATFORM $committed]
} -result [list 1 "flow: cannot read $scratch/none.v"]

test unknown_cell {a cell that the LEF lacks stops the flow} -body {
    flow [list RB_NETLIST $cases/unknown_cell.v RB_PLATFORM $committed]
} -result [list 1 "flow: $cases/unknown_cell.v uses rb_nand9_1, which $committed_lef lacks"]

test unknown_top {a top module that the netlist lacks stops the flow} -body {
    flow [list RB_NETLIST $cases/one_inverter.v RB_PLATFORM $committed RB_TOP no_block]
} -result [list 1 "flow: $cases/one_inverter.v could not be linked with the top module no_block: STA-1398\
    (\[ERROR STA-1398\] no_block is not a verilog module.)"]

test no_kit {an unset PDK_ROOT stops the flow} -body {
    flow [list PDK_ROOT "" RB_PLATFORM $committed]
} -result {1 {flow: PDK_ROOT is not set to a folder that holds ihp-sg13g2}}

test tcl_error {an error outside the flow's own checks also stops it, with its message} -setup {
    close [open $scratch/plain_file w]
} -body {
    flow [list RB_PLATFORM $committed RB_NETLIST $cases/one_inverter.v RB_BLOCK_OUT $scratch/plain_file/block]
} -match glob -result {1 {flow: Tcl error: can't create directory "*/plain_file": file already exists}}

# the platform
test platform_unknown {a platform name without a file stops the flow} -body {
    flow {RB_PLATFORM nokit}
} -result {1 {flow: no platform named nokit in block/platform (there are rowbase, sg13g2)}}

test platform_missing_key {a platform file without a key stops the flow, naming the key} -body {
    flow [list RB_PLATFORM [platform_without_decap $root $scratch/no_decap.tcl]]
} -result [list 1 "flow: the platform file $scratch/no_decap.tcl has no decap"]

test clock_buffer_missing {a clock buffer that the cell LEF lacks stops the flow before the netlist is read} -body {
    flow [list RB_PLATFORM [platform_copy $root $scratch/clock.tcl [list cell_lef $committed_lef \
        clock_buffers {rb_buf_2 rb_buf_9}]] RB_NETLIST $cases/unknown_cell.v]
} -result [list 1 "flow: rb_buf_9 is not in $committed_lef"]

test tie_pin_missing {a tie cell without the platform's output pin stops the flow} -body {
    flow [list RB_PLATFORM [platform_copy $root $scratch/tie.tcl [list cell_lef $committed_lef \
        tie_high {rb_tiehi LO}]] RB_NETLIST $cases/one_inverter.v]
} -result [list 1 "flow: rb_tiehi in $committed_lef has no output LO"]

# netlist names that global_connect would take for the supplies
test supply_port {a block input named VDD stops the flow before the power grid} -body {
    flow [list RB_NETLIST $cases/vdd_input.v RB_PLATFORM $committed]
} -result {1 {flow: the block port VDD has the name of a supply net (VDD, VSS)}}

test supply_port_kit {a block input named VDD stops the flow on the kit's library too} -body {
    flow [list RB_NETLIST $cases/vdd_input_kit.v RB_PLATFORM sg13g2]
} -result {1 {flow: the block port VDD has the name of a supply net (VDD, VSS)}}

test supply_net {an internal net named VSS stops the flow} -body {
    flow [list RB_NETLIST $cases/vss_net.v RB_PLATFORM $committed]
} -result {1 {flow: the net VSS of the netlist has the name of a supply net (VDD, VSS)}}

# the result file of a run that stops
test failed_results {a flow that stops writes the status failed, its reason and the figures that it has} -setup {
    file mkdir $scratch/failed
    write_results $scratch/failed/flow.results tests/block_flow.test {status routed}
} -body {
    set outcome [flow [list RB_NETLIST $scratch/none.v RB_PLATFORM $committed RB_BLOCK_OUT $scratch/failed]]
    set results [results failed]
    list $outcome [dict get $results status] [dict get $results reason] [dict get $results platform] \
        [dict get $results target] [dict exists $results rows]
} -result [list [list 1 "flow: cannot read $scratch/none.v"] failed "cannot read $scratch/none.v" committed 70 0]

test stale_results_removed {an earlier result file is removed even when the new one can't be written} -setup {
    write_results $scratch/stale/flow.results tests/block_flow.test {status routed}
    file mkdir $scratch/stale/flow.results.tmp
} -body {
    lassign [flow_lines [list RB_NETLIST $scratch/none.v RB_PLATFORM $committed RB_BLOCK_OUT $scratch/stale]] \
        status last lines
    list $status [lindex $lines end-1] $last [file exists $scratch/stale/flow.results]
} -match glob -result [list 1 "flow: could not write $scratch/stale/flow.results: *" \
    "flow: cannot read $scratch/none.v" 0]

test failed_tcl_error_results {a Tcl error after the floorplan is written as the reason, with the floorplan} -setup {
    set handle [open $scratch/failing_tracks.tcl w]
    puts $handle "error {no tracks made}"
    close $handle
} -body {
    set outcome [flow [list RB_PLATFORM [platform_copy $root $scratch/failing.tcl [list cell_lef $committed_lef \
        tracks $scratch/failing_tracks.tcl]] RB_NETLIST $cases/one_inverter.v RB_BLOCK_OUT $scratch/failing]]
    set results [results failing]
    list $outcome [dict get $results status] [dict get $results reason] [dict exists $results rows]
} -result {{1 {flow: Tcl error: no tracks made}} failed {Tcl error: no tracks made} 1}

test utilisation_zero {a utilisation target of 0 stops the flow} -body {
    flow [list RB_UTILISATION 0]
} -result {1 {flow: RB_UTILISATION: the utilisation target is 0, and it must be above 0 and at most 100 percent}}

test utilisation_over {a utilisation target over 100 percent stops the flow} -body {
    flow [list RB_UTILISATION 101]
} -result {1 {flow: RB_UTILISATION: the utilisation target is 101, and it must be above 0 and at most 100 percent}}

test utilisation_text {a utilisation target that is not a number stops the flow} -body {
    flow [list RB_UTILISATION 70%]
} -result {1 {flow: RB_UTILISATION: the utilisation target is 70%, and it must be above 0 and at most 100 percent}}

test no_antenna_cell {a cell LEF without rb_antenna stops the flow} -setup {
    set handle [open $committed_lef r]
    set text [read $handle]
    close $handle
    regsub {MACRO rb_antenna\n.*?END rb_antenna\n} $text {} text
    set handle [open $scratch/no_antenna.lef w]
    puts -nonewline $handle $text
    close $handle
} -body {
    flow [list RB_PLATFORM [platform_copy $root $scratch/no_antenna.tcl [list cell_lef $scratch/no_antenna.lef]] \
        RB_NETLIST $cases/one_inverter.v]
} -result [list 1 "flow: rb_antenna is not in $scratch/no_antenna.lef"]

# Three gates or one at 70% size a core narrower than the Metal4 straps
# need, so the flow widens it to 44 sites of 0.48 um, the least that is
# 20.68 um wide, and places it at the target's density.
foreach {name platform netlist} {
    rowbase rowbase few_gates.v
    sg13g2 sg13g2 few_gates_kit.v
    sg13g2_one sg13g2 one_inverter_kit.v
} {
    test small_block_$name "a block of [file rootname $netlist] on $platform is widened for the straps and routes" -body {
        set setting [expr {$platform eq "rowbase" ? $committed : $platform}]
        lassign [flow_lines [list RB_PLATFORM $setting RB_NETLIST $cases/$netlist RB_BLOCK_OUT $scratch/small_$name]] \
            status last lines
        puts "block_flow: [join $lines "\nblock_flow: "]"
        if {$status} {
            return [list $status $last]
        }
        set results [results small_$name]
        list $status [regexp {^flow: \d+ rows of \d+ sites widened to 44 for the Metal4 straps, which need a core 20.68 um\
            wide$} [lsearch -inline $lines {*Metal4 straps*}]] \
            [lmap key {status strap_core_width sites core_width violations} {dict get $results $key}] \
            [expr {[dict get $results strap_sites] > 0 && [dict get $results utilisation] < 70}]
    } -result {0 1 {routed 20.68 44 21.12 0} 1}
}

# added instances
test antenna_names {inputs a[0] and a_0 get antenna cells of their own names, and the block routes} -body {
    lassign [flow [list RB_PLATFORM $committed RB_NETLIST $cases/bus_and_scalar.v RB_UTILISATION 30 \
        RB_BLOCK_OUT $scratch/antenna_names]] status last
    if {$status} {
        return [list $status $last]
    }
    set def [def_read $scratch/antenna_names/final.def]
    set antennas [dict keys [dict filter [dict get $def components] value rb_antenna]]
    set cells {}
    dict for {net members} [dict get $def nets] {
        foreach member $members {
            if {[lindex $member 0] in $antennas} {
                lappend cells $net [lindex $member 0]
            }
        }
    }
    list $status $last [dict get [results antenna_names] antenna_cells] [lsort $antennas] [lsort -stride 2 $cells]
} -result [list 0 "flow: wrote $scratch/antenna_names/final.odb, final.def and flow.results" 3 \
    {antenna_a_0 antenna_a_0_1 antenna_a_1} {{a[0]} antenna_a_0 {a[1]} antenna_a_1 a_0 antenna_a_0_1}]

test spare_name_taken {a netlist instance with a spare's name stops the flow} -body {
    flow [list RB_PLATFORM $committed RB_NETLIST $cases/spare_name_taken.v]
} -result {1 {flow: could not add spare_rb_inv_1, an instance of rb_inv_1: the name may be taken}}

test spare_net_taken {a netlist net with a spare tie net's name stops the flow} -body {
    flow [list RB_PLATFORM $committed RB_NETLIST $cases/spare_net_taken.v]
} -result {1 {flow: could not add the net spare_rb_inv_1_tie: the name may be taken}}

# The one-inverter block routes at 30%, where its core is wide enough for
# the Metal4 straps, and holds every cell of the committed LEF.
test row_cell_missing {a LEF cell that the block does not hold is named in the row cell line and the results} -setup {
    set handle [open $committed_lef r]
    set text [read $handle]
    close $handle
    set handle [open $cases/unused_cell.lef r]
    set macro [read $handle]
    close $handle
    set handle [open $scratch/unused_cell.lef w]
    puts -nonewline $handle [regsub {END LIBRARY\s*$} $text "$macro\nEND LIBRARY\n"]
    close $handle
} -body {
    set platform [platform_copy $root $scratch/unused_cell.tcl [list cell_lef $scratch/unused_cell.lef]]
    lassign [flow_lines [list RB_PLATFORM $platform RB_NETLIST $cases/one_inverter.v RB_UTILISATION 30 \
        RB_BLOCK_OUT $scratch/unused]] status last lines
    puts "block_flow: [join $lines "\nblock_flow: "]"
    set results [results unused]
    list $status [lsearch -all -inline -regexp $lines {row cell}] \
        [lmap key {status row_cells missing_row_cells missing_row_cell_names} {dict get $results $key}]
} -result {0 {{flow: 14 row cells, 1 missing from the block: rb_test_unused}} {routed 14 1 rb_test_unused}}

file delete -force $scratch
cleanupTests
