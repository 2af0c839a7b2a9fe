# load index reach

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

namespace eval reach {
    # the slow corner, where output slews are longest
    variable corner slow_1p08V_125C
}

proc reach::fail {message} {
    return -code error "load_reach: $message"
}

# find a cell's slowest output slews
# They are read from its transition tables in the row of the largest input
# slew, at the last load and at the one before. It returns {target loads last
# previous}.
proc reach::slews {library cell} {
    set tables {}
    foreach pin [libread::pins [libread::cell $library $cell]] {
        foreach timing [libread::timing $pin] {
            foreach kind {rise_transition fall_transition} {
                lappend tables {*}[lmap group [libread::children $timing $kind] {libread::table $group}]
            }
        }
    }
    if {[llength $tables] == 0} {
        fail "$cell has no transition table"
    }

    set loads ""
    set last 0.0
    set previous 0.0
    foreach table $tables {
        foreach key {index_1 index_2} {
            if {![dict exists $table $key] || [llength [dict get $table $key]] < 2} {
                fail "a transition table of $cell has no $key of two points or more"
            }
        }
        if {![same [dict get $table index_1] $char::slews]} {
            fail "a transition table of $cell has the slews [dict get $table index_1], not [join $char::slews]"
        }
        set target [lindex [dict get $table index_1] end]
        if {$loads eq ""} {
            set loads [dict get $table index_2]
        } elseif {$loads ne [dict get $table index_2]} {
            fail "the transition tables of $cell have different load indices"
        }
        set row [lindex [dict get $table values] end]
        if {[llength $row] != [llength $loads]} {
            fail "a transition table of $cell has [llength $row] values in its last row for [llength $loads] loads"
        }
        set last [expr {max($last, [lindex $row end])}]
        set previous [expr {max($previous, [lindex $row end-1])}]
    }
    return [list $target $loads $last $previous]
}

# judge a cell's load index
# Its last load must bring the slew to the target, and an added point must be
# needed.
proc reach::judge {cell figures added} {
    lassign $figures target loads last previous
    set problems {}
    if {$last < $target} {
        lappend problems [format "%s reaches %.4f ns at its last load of %g pF, short of %g ns" $cell $last [lindex $loads end] $target]
    }
    if {$added > 0 && $previous >= $target} {
        lappend problems [format "%s already reaches %.4f ns at %g pF, so its last added point is not needed" $cell $previous [lindex $loads end-1] $target]
    }
    return $problems
}

# compare two indices
proc reach::same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# read the drive from a cell's name
# It is the number after the last underscore.
proc reach::named_drive {cell} {
    if {![regexp {_([0-9]+)$} $cell -> drive]} {
        fail "$cell has no drive at the end of its name"
    }
    return [scan $drive %d]
}

# check every logic cell of a Liberty file
# It returns {cell problems} pairs.
proc reach::check {path cells} {
    set library [libread::library [libread::read_file $path]]
    set result {}
    foreach cell $cells {
        set entry [cells::get $cell]
        if {[dict get $entry kind] ne "logic"} {
            continue
        }
        if {[char::drive $cell] != [named_drive $cell]} {
            fail "$cell has drive [char::drive $cell] in char/cells.tcl, not the [named_drive $cell] of its name"
        }
        set added [expr {[dict exists $entry added_loads] ? [dict get $entry added_loads] : 0}]
        set figures [slews $library $cell]
        if {![same [lindex $figures 1] [char::cell_loads $cell]]} {
            fail "$cell has the loads [lindex $figures 1] in $path, not [char::cell_loads $cell]"
        }
        lappend result $cell [judge $cell $figures $added]
    }
    return $result
}
