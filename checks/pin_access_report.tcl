# pin access counts and verdict

namespace eval pinaccess {}

# true when value is one of the sorted track coordinates
proc pinaccess::on_track {value tracks} {
    return [expr {[lsearch -exact -integer -sorted $tracks $value] >= 0}]
}

# Count the access points of each pin from records {cell pin layer up x y},
# with x and y global in DBU. Every pin that has a record of any kind gets an
# entry, so a pin the analysis never reached is absent, not counted as zero.
proc pinaccess::count {points xs ys {layer Metal1}} {
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set seen {}
    set counts {}
    foreach point $points {
        lassign $point cell pin point_layer up x y
        set key [list $cell $pin]
        if {![dict exists $counts $key]} {
            dict set counts $key 0
        }
        if {$point_layer ne $layer || !$up} {
            continue
        }
        if {![on_track $x $xs] || ![on_track $y $ys]} {
            continue
        }
        if {[dict exists $seen [list $cell $pin $x $y]]} {
            continue
        }
        dict set seen [list $cell $pin $x $y] 1
        dict incr counts $key
    }
    return $counts
}

# lower of the two counts and its orientation, N when they are equal
proc pinaccess::worst {n fs} {
    if {$fs < $n} {
        return [list $fs FS]
    }
    return [list $n N]
}

proc pinaccess::plural {count noun} {
    return [expr {$count == 1 ? $noun : "${noun}s"}]
}

proc pinaccess::fail_line {cell pin count orient minimum} {
    return "pin_access: FAIL $cell $pin has $count [plural $count {access point}] in $orient (at least $minimum)"
}

proc pinaccess::unread_line {cell pin orient} {
    return "pin_access: FAIL no access point of $cell $pin could be read in $orient"
}

# FAIL lines of the rows {cell pin n fs}, in table order. A count that is not
# a number marks a pin the analysis gave nothing for. Rows of cells without
# signal pins have an empty pin and are skipped.
proc pinaccess::failures {rows minimum} {
    set lines {}
    foreach row $rows {
        lassign $row cell pin n fs
        if {$pin eq ""} {
            continue
        }
        set unread 0
        foreach count [list $n $fs] orient {N FS} {
            if {![string is integer -strict $count]} {
                lappend lines [unread_line $cell $pin $orient]
                set unread 1
            }
        }
        if {$unread} {
            continue
        }
        lassign [worst $n $fs] count orient
        if {$count < $minimum} {
            lappend lines [fail_line $cell $pin $count $orient $minimum]
        }
    }
    return $lines
}

proc pinaccess::pass_line {rows minimum} {
    set cells {}
    set pins 0
    foreach row $rows {
        lappend cells [lindex $row 0]
        if {[lindex $row 1] ne ""} {
            incr pins
        }
    }
    set cells [llength [lsort -unique $cells]]
    return "pin_access: PASS $pins signal [plural $pins pin] in $cells [plural $cells cell], each with at least $minimum access points in N and FS"
}

# table text, one line per pin; a cell without signal pins gets one line
proc pinaccess::table {rows} {
    set lines [list [list cell pin N FS]]
    foreach row $rows {
        lassign $row cell pin n fs
        if {$pin eq ""} {
            lappend lines [list $cell none - -]
        } else {
            lappend lines [list $cell $pin $n $fs]
        }
    }
    set cell_width 4
    set pin_width 4
    foreach line $lines {
        set cell_width [expr {max($cell_width, [string length [lindex $line 0]] + 2)}]
        set pin_width [expr {max($pin_width, [string length [lindex $line 1]] + 2)}]
    }
    set text ""
    foreach line $lines {
        lassign $line cell pin n fs
        append text [format "%-*s%-*s%3s %3s\n" $cell_width $cell $pin_width $pin $n $fs]
    }
    return $text
}
