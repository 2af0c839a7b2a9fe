# pin access counts and verdict

# Via1 rules in um, V1.a, V1.c and V1.c1 of SG13G2 Layout Rules section 5.19
namespace eval pinaccess {
    variable via1_width 0.19
    variable via1_enclosure 0.01
    variable via1_endcap 0.05
}

# Give the Metal1 landing of a Via1 as {short long} sides in DBU, 0.21 by
# 0.29 um: the V1.a cut with V1.c on two opposite sides and V1.c1 on the
# other two. A side that is not a whole number of DBU is refused.
proc pinaccess::landing {dbu} {
    variable via1_width
    variable via1_enclosure
    variable via1_endcap
    if {![string is double -strict $dbu] || $dbu <= 0} {
        error "database units of $dbu per um are not a positive number"
    }
    set sides {}
    foreach enclosure [list $via1_enclosure $via1_endcap] {
        set side [expr {($via1_width + 2 * $enclosure) * $dbu}]
        if {abs($side - round($side)) > 1e-6} {
            error "a Via1 landing side of [expr {$via1_width + 2 * $enclosure}] um is not a whole number of DBU at $dbu per um"
        }
        lappend sides [expr {round($side)}]
    }
    return $sides
}

# refuse a garbled rectangle {xmin ymin xmax ymax} in DBU
proc pinaccess::check_rectangle {rect owner} {
    if {[llength $rect] != 4} {
        error "garbled rectangle {$rect} of $owner"
    }
    foreach value $rect {
        if {![string is integer -strict $value]} {
            error "garbled rectangle {$rect} of $owner"
        }
    }
    lassign $rect xmin ymin xmax ymax
    if {$xmin >= $xmax || $ymin >= $ymax} {
        error "garbled rectangle {$rect} of $owner"
    }
}

# Place a master rectangle in an instance with its origin at x y, for the
# R0 and MX rows of the check.
proc pinaccess::place {rect orient x y} {
    lassign $rect xmin ymin xmax ymax
    switch -- $orient {
        R0 {
            return [list [expr {$x + $xmin}] [expr {$y + $ymin}] [expr {$x + $xmax}] [expr {$y + $ymax}]]
        }
        MX {
            return [list [expr {$x + $xmin}] [expr {$y - $ymax}] [expr {$x + $xmax}] [expr {$y - $ymin}]]
        }
    }
    error "orientation $orient is not placed by the check"
}

# True when the union of rects covers box. The edges of all of them split box
# into pieces that each rectangle covers whole or not at all, so the midpoint
# of every piece is tested.
proc pinaccess::covered {box rects} {
    lassign $box left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    set clipped {}
    foreach rect $rects {
        lassign $rect xmin ymin xmax ymax
        set xmin [expr {max($xmin, $left)}]
        set ymin [expr {max($ymin, $bottom)}]
        set xmax [expr {min($xmax, $right)}]
        set ymax [expr {min($ymax, $top)}]
        if {$xmin >= $xmax || $ymin >= $ymax} {
            continue
        }
        lappend clipped [list $xmin $ymin $xmax $ymax]
        lappend xs $xmin $xmax
        lappend ys $ymin $ymax
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            set mid_x [expr {$x0 + $x1}]
            set mid_y [expr {$y0 + $y1}]
            set inside 0
            foreach rect $clipped {
                lassign $rect xmin ymin xmax ymax
                if {2 * $xmin < $mid_x && $mid_x < 2 * $xmax && 2 * $ymin < $mid_y && $mid_y < 2 * $ymax} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# True when a landing of sides {short long} centred on x y lies inside rects
# upright or turned. Coordinates are doubled so that an odd side stays whole.
proc pinaccess::lands {x y rects sides} {
    set doubled [lmap rect $rects {lmap value $rect {expr {2 * $value}}}]
    lassign $sides short long
    foreach {width height} [list $short $long $long $short] {
        set box [list [expr {2 * $x - $width}] [expr {2 * $y - $height}] \
            [expr {2 * $x + $width}] [expr {2 * $y + $height}]]
        if {[covered $box $doubled]} {
            return 1
        }
    }
    return 0
}

# true when value is one of the sorted track coordinates
proc pinaccess::on_track {value tracks} {
    return [expr {[lsearch -exact -integer -sorted $tracks $value] >= 0}]
}

# Count the access points of each pin from records {cell pin layer up x y},
# with x and y global in DBU. A point counts once, on a track crossing, with
# a Via1 landing inside the pin's shapes, which is a dict of rectangle lists
# by {cell pin} in the same frame. Every pin that has a record of any kind
# gets an entry, so a pin the analysis never reached is absent, not counted as
# zero. A pin with a record must have a shape.
proc pinaccess::count {points xs ys shapes sides {layer Metal1}} {
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set seen {}
    set counts {}
    foreach point $points {
        lassign $point cell pin point_layer up x y
        set key [list $cell $pin]
        if {![dict exists $counts $key]} {
            if {![dict exists $shapes $key] || [llength [dict get $shapes $key]] == 0} {
                error "$cell $pin has no $layer shape"
            }
            foreach rect [dict get $shapes $key] {
                check_rectangle $rect "$cell $pin"
            }
            dict set counts $key 0
        }
        if {$point_layer ne $layer || !$up} {
            continue
        }
        if {![on_track $x $xs] || ![on_track $y $ys]} {
            continue
        }
        if {![lands $x $y [dict get $shapes $key] $sides]} {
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
