# kit tie bench

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit_tie]
source [file join $root benches kit_tie_level.tcl]
source [file join $root tests built.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_kit_tie.[pid]]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc rounded {figures} {
    return [dict map {name value} $figures {format %.3f $value}]
}

test instance_port_order {an instance line follows the subcircuit's own port order} -body {
    list [tie::instance xhi hi $cases/normal/rb_tiehi.spice rb_tiehi] \
        [tie::instance xhi hi $cases/reordered/rb_tiehi.spice rb_tiehi] \
        [tie::instance xlo lo $cases/reordered/rb_tielo.spice rb_tielo]
} -result {{xhi hi vdd vss rb_tiehi} {xhi vss vdd hi rb_tiehi} {xlo vdd lo vss rb_tielo}}

test port_order_same_figures {ports in another order give the same figures as the extracted order} -body {
    set normal [tie::level rb_tiehi rb_tielo $cases/normal typ_1p20V_25C $scratch/normal]
    set reordered [tie::level rb_tiehi rb_tielo $cases/reordered typ_1p20V_25C $scratch/reordered]
    list [dict map {name value} $normal {format %.1f $value}] [expr {[rounded $normal] eq [rounded $reordered]}]
} -result {{hi_drop_mv 17.8 lo_rise_mv 9.4} 1}

test netlist_missing {a missing netlist fails} -body {
    tie::level rb_tiehi rb_tielo $scratch/nothing typ_1p20V_25C $scratch/missing
} -returnCodes error -match glob -result {ngspice: no extracted netlist */nothing/rb_tiehi.spice (run signoff extract first)}

test netlist_other_cell {a netlist without a subcircuit of its cell fails} -body {
    tie::level rb_tiehi rb_tielo $cases/no_subckt typ_1p20V_25C $scratch/no_subckt
} -returnCodes error -match glob -result {char: */no_subckt/rb_tiehi.spice has no subcircuit rb_tiehi}

test netlist_no_ends {a netlist without .ends fails} -body {
    tie::level rb_tiehi rb_tielo $cases/no_ends typ_1p20V_25C $scratch/no_ends
} -returnCodes error -match glob -result {char: */no_ends/rb_tiehi.spice has no .ends}

test netlist_no_output {a subcircuit with its supplies alone fails} -body {
    tie::level rb_tiehi rb_tielo $cases/no_output typ_1p20V_25C $scratch/no_output
} -returnCodes error -match glob -result {ngspice: */no_output/rb_tiehi.spice: rb_tiehi has 0 ports besides VDD and VSS, not one output}

test netlist_two_outputs {a subcircuit with two ports besides its supplies fails} -body {
    tie::level rb_tiehi rb_tielo $cases/two_outputs typ_1p20V_25C $scratch/two_outputs
} -returnCodes error -match glob -result {ngspice: */two_outputs/rb_tiehi.spice: rb_tiehi has 2 ports besides VDD and VSS, not one output}

test bench_no_instance {a bench without its tie-high instance fails} -body {
    set saved $tie::root
    set tie::root $cases/no_instance
    set status [catch {tie::deck rb_tiehi rb_tielo $cases/normal typ_1p20V_25C} message]
    set tie::root $saved
    list $status $message
} -result {1 {ngspice: benches/tie_level.sp has 0 instance lines of rb_tiehi, not one}}

test command_line_table {the command line writes a row for each library and corner in the folder it is given} -body {
    foreach cell {rb_tiehi rb_tielo sg13g2_tiehi sg13g2_tielo} {
        require_built $root build/extracted/$cell.spice build/extracted/$cell.spice
    }
    exec tclsh [file join $root benches kit_tie_level.tcl] [file join $root build extracted] $scratch/table
    set rows {}
    foreach line [split [string trim [read_text $scratch/table/table.md]] \n] {
        if {[regexp {^\| (\S+) \| (\S+), \S+ \| [0-9.]+ \| [0-9.]+ \|$} $line -> corner high]} {
            lappend rows "$corner $high"
        }
    }
    set rows
} -result {{typ_1p20V_25C rb_tiehi} {typ_1p20V_25C sg13g2_tiehi} {slow_1p08V_125C rb_tiehi} {slow_1p08V_125C sg13g2_tiehi}}

test command_line_usage {one argument alone is refused} -body {
    catch {exec tclsh [file join $root benches kit_tie_level.tcl] $scratch/only} message options
    list [lindex [dict get $options -errorcode] 2] [string match {usage:*} $message]
} -result {2 1}

file delete -force $scratch
cleanupTests
