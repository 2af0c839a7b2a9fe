# block flow inputs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_flow.[pid]]
set committed_lef [file join $root lef rowbase.lef]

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

file delete -force $scratch
file mkdir $scratch

test missing_lef {a missing cell LEF stops the flow} -body {
    flow [list RB_CELL_LEF $scratch/none.lef]
} -result [list 1 "flow: cannot read $scratch/none.lef"]

test garbled_lef {a garbled cell LEF stops the flow} -body {
    flow [list RB_CELL_LEF $cases/garbled.lef RB_NETLIST $cases/one_inverter.v]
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
    flow [list RB_CELL_LEF $committed_lef RB_NETLIST $cases/one_inverter.v RB_BLOCK_OUT $scratch/plain_file/block]
} -match glob -result {1 {flow: Tcl error: can't create directory "*/plain_file": file already exists}}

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
    flow [list RB_CELL_LEF $scratch/no_antenna.lef RB_NETLIST $cases/one_inverter.v]
} -result [list 1 "flow: rb_antenna is not in $scratch/no_antenna.lef"]

# The one-inverter block routes at 30%, where its core is wide enough for
# the Metal4 straps, and holds every cell of the committed LEF.
test row_cell_missing {a LEF cell that the block does not hold is named in the row cell line} -setup {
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
    lassign [flow_lines [list RB_CELL_LEF $scratch/unused_cell.lef RB_NETLIST $cases/one_inverter.v RB_UTILISATION 30]] \
        status last lines
    puts "block_flow: [join $lines "\nblock_flow: "]"
    list $status [lsearch -all -inline -regexp $lines {row cell}]
} -result {0 {{flow: 14 row cells, 1 missing from the block: rb_test_unused}}}

file delete -force $scratch
cleanupTests
