# block flow inputs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_flow.[pid]]
set committed_lef [file join $root lef rowbase.lef]

# run the flow from the project root with some settings replaced and give its status and last flow line
proc flow {settings} {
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
    return [list $status [lindex $lines end]]
}

file delete -force $scratch
file mkdir $scratch

test missing_lef {a missing cell LEF stops the flow} -body {
    flow [list RB_CELL_LEF $scratch/none.lef]
} -result [list 1 "flow: cannot read $scratch/none.lef"]

test garbled_lef {a garbled cell LEF stops the flow} -body {
    flow [list RB_CELL_LEF $cases/garbled.lef]
} -result {1 {flow: a LEF could not be read: ODB-0292}}

test missing_netlist {a missing netlist stops the flow} -body {
    flow [list RB_NETLIST $scratch/none.v RB_CELL_LEF $committed_lef]
} -result [list 1 "flow: cannot read $scratch/none.v"]

test unknown_cell {a cell that the LEF lacks stops the flow} -body {
    flow [list RB_NETLIST $cases/unknown_cell.v RB_CELL_LEF $committed_lef]
} -result [list 1 "flow: $cases/unknown_cell.v uses rb_nand9_1, which $committed_lef lacks"]

test no_kit {an unset PDK_ROOT stops the flow} -body {
    flow [list PDK_ROOT "" RB_CELL_LEF $committed_lef]
} -result {1 {flow: PDK_ROOT is not set}}

test tcl_error {an error outside the flow's own checks also stops it, with its message} -setup {
    close [open $scratch/plain_file w]
} -body {
    flow [list RB_CELL_LEF $committed_lef RB_BLOCK_OUT $scratch/plain_file/block]
} -match glob -result {1 {flow: Tcl error: can't create directory "*/plain_file": file already exists}}

file delete -force $scratch
cleanupTests
