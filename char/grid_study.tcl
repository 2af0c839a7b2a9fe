# table grid study

# Characterises one cell on the library's grid with every midpoint added, and
# reports, for each interval of each index, the worst error of a straight-line
# interpolation between the grid points against the midpoint's own run.
# Errors under 2 ps are left out, as the sign-off's arcs check allows them.
# tclsh char/grid_study.tcl [CELL [kit]]; with kit, the study runs on the
# kit's 7 x 7 grid instead of the library's

source [file join [file dirname [file normalize [info script]]] char.tcl]

proc midpoints {values} {
    set out {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend out $low [expr {($low + $high) / 2.0}]
    }
    lappend out [lindex $values end]
    return $out
}

# worst relative error at the midpoints of one axis
proc interval_errors {table axis grid_count other_count} {
    set result {}
    for {set k 1} {$k < 2 * $grid_count - 1} {incr k 2} {
        set worst 0.0
        for {set m 0} {$m < $other_count} {incr m} {
            if {$axis eq "slew"} {
                set low [lindex $table [expr {$k - 1}] $m]
                set high [lindex $table [expr {$k + 1}] $m]
                set middle [lindex $table $k $m]
            } else {
                set low [lindex $table $m [expr {$k - 1}]]
                set high [lindex $table $m [expr {$k + 1}]]
                set middle [lindex $table $m $k]
            }
            set error [expr {abs(($low + $high) / 2.0 - $middle)}]
            if {$error > 0.002 && $error / abs($middle) > $worst} {
                set worst [expr {$error / abs($middle)}]
            }
        }
        lappend result $worst
    }
    return $result
}

set cell [expr {[llength $argv] ? [lindex $argv 0] : "rb_inv_1"}]
set grid [expr {[lindex $argv 1] eq "kit" ? "kit" : "library"}]
set slews $char::slews
set loads $char::loads
if {$grid eq "kit"} {
    set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    set loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
}
set char::slews [midpoints $slews]
set char::loads [midpoints $loads]
set rows {}
if {[catch {
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [char::corner $cell $corner build/grid_study build/extracted]
        foreach arc [dict get $library $cell arcs] {
            foreach quantity {delay slew} {
                foreach edge {rise fall} {
                    set table [dict get $arc $quantity $edge]
                    set by_slew [interval_errors $table slew [llength $slews] [llength $char::loads]]
                    set by_load [interval_errors $table load [llength $loads] [llength $char::slews]]
                    lappend rows [list $corner "[dict get $arc input] to [dict get $arc output]" $quantity $edge \
                        [tcl::mathfunc::max {*}$by_slew] [tcl::mathfunc::max {*}$by_load] $by_slew $by_load]
                }
            }
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

set lines [list "| Corner | Arc | Table | Worst between slews | Worst between loads |" "| --- | --- | --- | --- | --- |"]
foreach row $rows {
    lassign $row corner arc quantity edge slew_worst load_worst
    lappend lines [format "| %s | %s | %s %s | %.1f%% | %.1f%% |" $corner $arc $quantity $edge \
        [expr {100 * $slew_worst}] [expr {100 * $load_worst}]]
}
file mkdir build/grid_study
set handle [open build/grid_study/$cell.$grid.md w]
puts $handle [join $lines \n]
foreach row $rows {
    lassign $row corner arc quantity edge - - by_slew by_load
    puts $handle "$corner $quantity $edge by slew interval: [lmap value $by_slew {format %.3f $value}]"
    puts $handle "$corner $quantity $edge by load interval: [lmap value $by_load {format %.3f $value}]"
}
close $handle
puts [join $lines \n]
puts "grid_study: wrote build/grid_study/$cell.$grid.md"
