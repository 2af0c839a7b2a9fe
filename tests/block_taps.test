# tap places in the routed block

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_block_taps.[pid]]
source [file join $root tests built.tcl]

# give rows as {y orient x_start} and taps as {y x orient}, in um
proc read_block {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu]} {
        error "$path has no UNITS line"
    }
    set rows {}
    foreach {match x y orient} [regexp -all -inline -line {^ROW \S+ rb_site (\d+) (\d+) (\S+) } $text] {
        lappend rows [list [expr {$y / double($dbu)}] $orient [expr {$x / double($dbu)}]]
    }
    set taps {}
    foreach {match x y orient} [regexp -all -inline -line {^\s*- \S+ rb_tap .*\( (\d+) (\d+) \) (\S+) ;} $text] {
        lappend taps [list [expr {$y / double($dbu)}] [expr {$x / double($dbu)}] $orient]
    }
    if {[llength $rows] == 0} {
        error "$path has no rb_site row"
    }
    if {[llength $taps] == 0} {
        error "$path has no rb_tap"
    }
    return [list [lsort -real -index 0 $rows] $taps]
}

# read the routed block, which must be no older than its sources
proc built_block {} {
    read_block [require_built $::root build/block/final.def block]
}

# tap places of one row from the core's left edge, endcaps included
proc row_taps {taps y x_start} {
    set places {}
    foreach tap $taps {
        lassign $tap tap_y tap_x
        if {abs($tap_y - $y) < 1e-6} {
            lappend places [format %.2f [expr {$tap_x - $x_start}]]
        }
    }
    return [lsort -real $places]
}

proc largest_gap {places} {
    set places [lsort -real -unique $places]
    set gap 0.0
    foreach low [lrange $places 0 end-1] high [lrange $places 1 end] {
        set gap [expr {max($gap, $high - $low)}]
    }
    return [format %.2f $gap]
}

test taps_per_row {each row has its endcaps and the documented taps inside} -body {
    lassign [built_block] rows taps
    set result {}
    foreach row $rows {
        lassign $row y orient x_start
        lappend result $orient [row_taps $taps $y $x_start]
    }
    set result
} -result {N {0.00 17.28 34.56 51.84 59.04} FS {0.00 36.00 59.04} N {0.00 17.76 53.76 59.04} FS {0.00 17.28 34.56 51.84 59.04}}

test largest_strip_gap {the largest gap between ties in a shared strip is 18.24 um} -body {
    lassign [built_block] rows taps
    set places {}
    foreach row $rows {
        lassign $row y orient x_start
        lappend places [row_taps $taps $y $x_start]
    }
    # NWell strips: rows 0 and 1, rows 2 and 3; substrate strips: row 0, rows 1 and 2, row 3
    set gaps {}
    foreach strip {{0 1} {2 3} {0} {1 2} {3}} {
        set merged {}
        foreach index $strip {
            lappend merged {*}[lindex $places $index]
        }
        lappend gaps [largest_gap $merged]
    }
    list $gaps [tcl::mathfunc::max {*}$gaps] [format %.2f [expr {[tcl::mathfunc::max {*}$gaps] / 2.0}]]
} -result {{17.28 17.28 17.28 18.24 17.28} 18.24 9.12}

test gap_cases {the gap of unequal places is found in either order} -body {
    list [largest_gap {0 10 12}] [largest_gap {12 0 10}] [largest_gap {0 2 12}]
} -result {10.00 10.00 10.00}

test no_block {a missing DEF fails} -body {
    read_block [file join $scratch none.def]
} -returnCodes error -match glob -result {cannot read */none.def}

test no_rows {a DEF without rb_site rows fails} -body {
    read_block [file join $cases no_rows.def.in]
} -returnCodes error -match glob -result {*/no_rows.def.in has no rb_site row}

cleanupTests
