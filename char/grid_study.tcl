# table grid study

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval study {
    # Leave out errors under 2 ps (0.002 ns), because the sign-off's arcs check passes any error under 2 ps.
    variable cutoff 0.002
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable kit_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable kit_loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
}

proc study::fail {message} {
    return -code error "grid_study: $message"
}

# add the midpoint of every interval
proc study::midpoints {values} {
    set out {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend out $low [expr {($low + $high) / 2.0}]
    }
    lappend out [lindex $values end]
    return $out
}

# scale the kit's loads by a cell's drive
# The first point stays, as in the kit's own tables of drive 2 and 4.
proc study::kit_grid_loads {cell} {
    variable kit_loads
    set drive [char::drive $cell]
    return [list [lindex $kit_loads 0] {*}[lmap load [lrange $kit_loads 1 end] {format %.6g [expr {$load * $drive}]}]]
}

# find the worst error of each interval
# The error is that of a straight line against the interval's midpoint run,
# relative to the midpoint.
proc study::interval_errors {table axis grid_count other_count} {
    variable cutoff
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
            if {$error > $cutoff && $error / abs($middle) > $worst} {
                set worst [expr {$error / abs($middle)}]
            }
        }
        lappend result $worst
    }
    return $result
}

# find a table's worst errors
# It returns the worst between slews, the worst between loads, and each
# interval's worst along both axes.
proc study::table_errors {table slew_count load_count} {
    if {[llength $table] != 2 * $slew_count - 1 || [llength [lindex $table 0]] != 2 * $load_count - 1} {
        fail "a table of [llength $table] by [llength [lindex $table 0]] does not fit a grid of $slew_count by $load_count with midpoints"
    }
    set by_slew [interval_errors $table slew $slew_count [expr {2 * $load_count - 1}]]
    set by_load [interval_errors $table load $load_count [expr {2 * $slew_count - 1}]]
    return [list [tcl::mathfunc::max {*}$by_slew] [tcl::mathfunc::max {*}$by_load] $by_slew $by_load]
}

# characterise one cell on the grid with midpoints
# It runs both corners and returns a row for each table.
proc study::run {cell grid build} {
    variable corners
    variable kit_slews
    variable kit_loads
    if {$grid eq "kit"} {
        set slews $kit_slews
        set loads [kit_grid_loads $cell]
    } else {
        set slews $char::slews
        set loads [char::cell_loads $cell]
    }

    # run on the grid with midpoints, then put the library's slews back
    set saved $char::slews
    set char::slews [midpoints $slews]
    set loads_of [list apply {{loads cell} {return $loads}} [midpoints $loads]]
    set status [catch {
        set libraries {}
        foreach corner $corners {
            dict set libraries $corner [char::corner $cell $corner $build/grid_study $build/extracted $loads_of]
        }
    } message options]
    set char::slews $saved
    if {$status} {
        return -options $options $message
    }

    # collect each arc's delay and slew errors
    set rows {}
    dict for {corner library} $libraries {
        foreach arc [dict get $library $cell arcs] {
            foreach quantity {delay slew} {
                foreach edge {rise fall} {
                    set errors [table_errors [dict get $arc $quantity $edge] [llength $slews] [llength $loads]]
                    lappend rows [list $corner "[dict get $arc input] to [dict get $arc output]" $quantity $edge {*}$errors]
                }
            }
        }
    }
    if {[llength $rows] == 0} {
        fail "$cell has no arcs to study"
    }
    return $rows
}

# write the study report
# It gives the summary table in Markdown, then the error of every interval.
proc study::report {rows} {
    set lines [list "| Corner | Arc | Table | Worst between slews | Worst between loads |" "| --- | --- | --- | --- | --- |"]
    foreach row $rows {
        lassign $row corner arc quantity edge slew_worst load_worst
        lappend lines [format "| %s | %s | %s %s | %.1f%% | %.1f%% |" $corner $arc $quantity $edge \
            [expr {100 * $slew_worst}] [expr {100 * $load_worst}]]
    }
    set summary [join $lines \n]

    foreach row $rows {
        lassign $row corner arc quantity edge - - by_slew by_load
        lappend lines "$corner $quantity $edge by slew interval: [lmap value $by_slew {format %.3f $value}]"
        lappend lines "$corner $quantity $edge by load interval: [lmap value $by_load {format %.3f $value}]"
    }
    return [list $summary [join $lines \n]]
}

# run from the command line
# tclsh char/grid_study.tcl [CELL [kit]] reads the build folder from RB_BUILD.
if {[info exists argv0] && [file tail $argv0] eq "grid_study.tcl"} {
    lassign $argv cell grid
    if {$cell eq ""} {
        set cell rb_inv_1
    }
    if {$grid eq ""} {
        set grid library
    }
    if {[llength $argv] > 2 || $grid ni {library kit}} {
        puts stderr "usage: tclsh char/grid_study.tcl \[CELL \[kit\]\]"
        exit 2
    }
    set build [char::setting RB_BUILD build]
    set path $build/grid_study/$cell.$grid.md
    if {[catch {
        ngs::pdk_root
        lassign [study::report [study::run $cell $grid $build]] summary text
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts $handle $text
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $summary
    puts "grid_study: wrote $path"
}
