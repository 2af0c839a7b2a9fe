# block flow inputs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_flow.[pid]]

# run the flow from the project root with some inputs replaced
proc flow {settings} {
    lappend settings RB_BLOCK_OUT $::scratch
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec openroad -no_init -exit block/flow.tcl 2>@1} output]
    cd $here
    foreach {name value} $settings {
        unset ::env($name)
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^flow: }]
    return [list $status [lindex $lines end]]
}

test missing_lef {a missing cell LEF stops the flow} -body {
    flow [list RB_CELL_LEF $scratch/nokit.lef]
} -result [list 1 "flow: cannot read $scratch/nokit.lef"]

test garbled_lef {a garbled cell LEF stops the flow} -body {
    lindex [flow [list RB_CELL_LEF $cases/garbled.lef]] 0
} -result 1

test missing_netlist {a missing netlist stops the flow} -body {
    flow [list RB_NETLIST $scratch/none.v]
} -result [list 1 "flow: cannot read $scratch/none.v"]

test unknown_cell {a cell that the LEF lacks stops the flow} -body {
    flow [list RB_NETLIST $cases/unknown_cell.v RB_CELL_LEF $root/lef/rowbase.lef]
} -result [list 1 "flow: $cases/unknown_cell.v uses rb_nand9_1, which $root/lef/rowbase.lef lacks"]

file delete -force $scratch
cleanupTests
