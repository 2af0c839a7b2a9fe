# rowbase readiness items

namespace eval readiness {}

# LU.a and LU.b allow 20 um from P+ or N+ Activ to its tie (SG13G2 Layout Rules, section 7.2.2)
set readiness::tie_limit 20.0

# Give "instance/pin reason" for every input that is tied straight to a rail.
# Each pin is {instance/pin net sigtype special drivers}, where net is empty
# for an unconnected pin and drivers counts the output pins and block inputs
# on the net.
proc readiness::rail_inputs {pins} {
    set failures {}
    foreach pin $pins {
        if {[llength $pin] != 5} {
            error "an input record has [llength $pin] fields, and it must have 5: $pin"
        }
        lassign $pin name net sigtype special drivers
        if {$net eq ""} {
            lappend failures "$name is on no net"
        } elseif {$sigtype in {POWER GROUND}} {
            lappend failures "$name is on the $sigtype net $net"
        } elseif {$special} {
            lappend failures "$name is on the special net $net"
        } elseif {$drivers == 0} {
            lappend failures "$name is on $net, which nothing drives"
        }
    }
    return $failures
}

# Read the layout script's strip lines into {kind box worst x y ties} rows.
# Every line must be read and the closing count must match.
proc readiness::read_strips {text} {
    set rows {}
    set closed 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {[regexp {^strip (nwell|substrate) (\S+) (\S+) (\S+) (\S+) worst (\S+) at (\S+) (\S+) ties (\d+)$} \
                $line -> kind x0 y0 x1 y1 worst x y ties]} {
            foreach value [list $x0 $y0 $x1 $y1 $x $y] {
                if {![string is double -strict $value]} {
                    error "unread strip line: $line"
                }
            }
            if {$worst ne "inf" && ![string is double -strict $worst]} {
                error "unread strip line: $line"
            }
            lappend rows [list $kind [list $x0 $y0 $x1 $y1] $worst $x $y $ties]
        } elseif {[regexp {^readiness_layout: (\d+) strips measured$} $line -> count]} {
            if {$count != [llength $rows]} {
                error "the layout script counted $count strips and gave [llength $rows]"
            }
            set closed 1
        } elseif {[string match "readiness_layout: *" $line]} {
            error "the layout script stopped: [string range $line 18 end]"
        } elseif {$line ne ""} {
            error "unread line from the layout script: $line"
        }
    }
    if {!$closed} {
        error "the layout script gave no strip count"
    }
    if {[llength $rows] == 0} {
        error "the layout script measured no strip"
    }
    return $rows
}

# give the strip row with the largest distance to its tie
proc readiness::worst_strip {rows} {
    set worst {}
    foreach row $rows {
        set distance [lindex $row 2]
        if {$worst eq "" || [readiness::farther $distance [lindex $worst 2]]} {
            set worst $row
        }
    }
    return $worst
}

proc readiness::farther {first second} {
    if {$second eq "inf"} {
        return 0
    }
    return [expr {$first eq "inf" || $first > $second}]
}

# give the strip rows over the tie limit
proc readiness::wide_strips {rows limit} {
    return [lmap row $rows {
        if {![readiness::farther [lindex $row 2] $limit]} continue
        set row
    }]
}

# give the cells of the library that the block lacks; counts is {cell count}
proc readiness::missing_cells {cells counts} {
    set missing {}
    foreach cell $cells {
        if {![dict exists $counts $cell] || [dict get $counts $cell] == 0} {
            lappend missing $cell
        }
    }
    return $missing
}

# Read the block flow's unreachable pin list, a pin and its reason a line
# after the header comment.
proc readiness::read_unreachable {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {![string match "# unreachable pins of *" [lindex $lines 0]]} {
        error "$path does not begin with the flow's header"
    }
    set pins {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\S+/\S+) (.+)$} $line -> pin reason]} {
            error "$path has an unread line: $line"
        }
        lappend pins [list $pin $reason]
    }
    return $pins
}

# Read OpenROAD's antenna report into {net pin} pairs of violations. The
# report lists a net line and under it each violating pin.
proc readiness::read_antenna {text} {
    set violations {}
    set net ""
    foreach line [split $text \n] {
        if {[regexp {^\s*Net:\s*(\S+)} $line -> net]} {
            continue
        }
        if {[regexp {^\s*Pin:\s*(\S+)} $line -> pin]} {
            if {$net eq ""} {
                error "the antenna report gives pin $pin before any net"
            }
            lappend violations [list $net $pin]
        }
    }
    return $violations
}

# Read the density figures of the kit's deck from its log, as {rule value
# limit} rows; the deck logs each figure as "<rule> ... density ... <value>".
proc readiness::plural {count word} {
    return [expr {$count == 1 ? "$count $word" : "$count ${word}s"}]
}
