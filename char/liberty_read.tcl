# Liberty reader

namespace eval libread {
    # comment, string, continuation, word, or any other single character
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"(?:[^"\\]|\\.)*"|\\\r?\n|[^\s(){};:,"/\\]+|[^ \t\r]}
}

proc libread::fail {source line message} {
    if {$source eq ""} {
        return -code error "liberty_read: line $line: $message"
    }
    return -code error "liberty_read: $source line $line: $message"
}

proc libread::newlines {text} {
    return [expr {[string length $text] - [string length [string map {\n ""} $text]]}]
}

# split Liberty text into tokens
# It returns three lists: kind (w, s or the punctuation), text and line.
proc libread::scan {text source} {
    variable token_pattern
    set kinds {}
    set texts {}
    set lines {}
    set line 1
    set tokens [regexp -all -inline -- $token_pattern $text]
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]
        set first [string index $token 0]
        if {$first eq "\n"} {
            incr line
        } elseif {$first in {( ) \{ \} ; : ,}} {
            lappend kinds $token
            lappend texts $token
            lappend lines $line
        } elseif {$first eq "\""} {
            if {[string length $token] == 1} {
                fail $source $line "unterminated string"
            }
            lappend kinds s
            lappend texts [string map {"\\\r\n" "" "\\\n" "" "\\\"" "\""} [string range $token 1 end-1]]
            lappend lines $line
            incr line [newlines $token]
        } elseif {$first eq "/"} {
            if {[string length $token] > 1} {
                incr line [newlines $token]
            } elseif {[string index [lindex $tokens [expr {$i + 1}]] 0] eq "*"} {
                fail $source $line "unterminated comment"
            } else {
                fail $source $line "unexpected '/'"
            }
        } elseif {$first eq "\\"} {
            if {[string length $token] == 1} {
                fail $source $line "stray backslash"
            }
            incr line
        } elseif {![string is space $token]} {
            lappend kinds w
            lappend texts $token
            lappend lines $line
        }
    }
    return [list $kinds $texts $lines]
}

# read the numbers of a table argument
# An argument may hold a row or a whole index.
proc libread::numbers {text source line} {
    set numbers [regexp -all -inline {[^,\s]+} $text]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            fail $source $line "'$number' is not a number"
        }
    }
    return $numbers
}

# check the numbers of a template's indices
proc libread::check_template {group source} {
    foreach attribute [dict get $group complex] {
        lassign $attribute key args arg_lines
        if {[string match index_* $key]} {
            foreach arg $args arg_line $arg_lines {
                numbers $arg $source $arg_line
            }
        }
    }
}

# check a table's values against its indices, copying in those it takes from its template
proc libread::check_table {group templates source} {
    set complex [dict get $group complex]
    set name [lindex [dict get $group args] 0]
    set template {}
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name complex]
    }

    # find each index in the table, then in its template
    set sizes {}
    foreach key {index_1 index_2 index_3} {
        set position [lsearch -exact -index 0 $complex $key]
        if {$position >= 0} {
            set entry [lindex $complex $position]
        } else {
            set position [lsearch -exact -index 0 $template $key]
            if {$position < 0} {
                break
            }
            set entry [lindex $template $position]
            lappend complex $entry
        }
        set numbers {}
        foreach arg [lindex $entry 1] arg_line [lindex $entry 2] {
            lappend numbers {*}[numbers $arg $source $arg_line]
        }
        if {[llength $numbers] == 0} {
            fail $source [lindex $entry 2 0] "$key of [dict get $group type] is empty"
        }
        lappend sizes [llength $numbers]
    }
    set values [lindex $complex [lsearch -exact -index 0 $complex values]]
    lassign $values - rows_text row_lines
    set values_line [lindex $row_lines 0]
    if {[llength $sizes] == 0 && $name ne "scalar" && [llength $template] == 0} {
        fail $source $values_line "table $name has no index and no template"
    }

    # count rows of the last index, as many as the other indices make
    set row_length 1
    set rows 1
    if {[llength $sizes] > 0} {
        set row_length [lindex $sizes end]
        foreach size [lrange $sizes 0 end-1] {
            set rows [expr {$rows * $size}]
        }
    }
    set total 0
    foreach row $rows_text row_line $row_lines {
        set count [llength [numbers $row $source $row_line]]
        if {[llength $rows_text] > 1 && $count != $row_length} {
            fail $source $row_line "values row of [dict get $group type] has $count numbers, its index has $row_length"
        }
        incr total $count
    }
    if {$total != $rows * $row_length} {
        fail $source $values_line "[dict get $group type] has $total values, its indices ([join $sizes " x "]) need [expr {$rows * $row_length}]"
    }
    dict set group complex $complex
    return $group
}

# parse Liberty text into groups
# Each group is a dict of type, args, line, attributes, complex and groups, in
# file order.
proc libread::parse {text {source ""}} {
    lassign [scan $text $source] kinds texts lines
    set count [llength $kinds]
    set templates {}
    set stack {}
    set group [dict create type "" args {} line 0 attributes {} complex {} groups {}]
    set i 0
    while {$i < $count} {
        set kind [lindex $kinds $i]
        set line [lindex $lines $i]

        # close a group, checking a table and keeping a template
        if {$kind eq "\}"} {
            if {[llength $stack] == 0} {
                fail $source $line "unbalanced braces: '\}' closes no group"
            }
            incr i
            if {[lindex $kinds $i] eq ";"} {
                incr i
            }
            if {[lsearch -exact -index 0 [dict get $group complex] values] >= 0} {
                set group [check_table $group $templates $source]
            }
            if {[string match *_template [dict get $group type]]} {
                check_template $group $source
                dict set templates [lindex [dict get $group args] 0] $group
            }
            set child $group
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            dict lappend group groups $child
            continue
        }
        if {$kind ne "w"} {
            fail $source $line "unexpected '[lindex $texts $i]'"
        }
        set name [lindex $texts $i]
        incr i
        set kind [lindex $kinds $i]

        # store a simple attribute
        if {$kind eq ":"} {
            incr i
            set value_kind [lindex $kinds $i]
            if {$value_kind ne "w" && $value_kind ne "s"} {
                fail $source $line "attribute $name has no value"
            }
            set value [lindex $texts $i]
            incr i
            if {[lindex $kinds $i] ne ";"} {
                fail $source $line "missing ';' after attribute $name"
            }
            incr i
            if {[llength $stack] == 0} {
                fail $source $line "attribute $name outside any group"
            }
            dict set group attributes $name $value
            continue
        }
        if {$kind ne "("} {
            fail $source $line "'$name' is neither an attribute nor a group"
        }

        # collect the arguments of a group or a complex attribute
        incr i
        set args {}
        set arg_lines {}
        while {1} {
            set kind [lindex $kinds $i]
            if {$kind eq "w" || $kind eq "s"} {
                lappend args [lindex $texts $i]
                lappend arg_lines [lindex $lines $i]
            } elseif {$kind eq ")"} {
                break
            } elseif {$kind ne ","} {
                fail $source $line "unterminated argument list of $name"
            }
            incr i
        }

        # open a group or store a complex attribute
        incr i
        set kind [lindex $kinds $i]
        incr i
        if {$kind eq "\{"} {
            lappend stack $group
            set group [dict create type $name args $args line $line attributes {} complex {} groups {}]
        } elseif {$kind eq ";"} {
            if {[llength $stack] == 0} {
                fail $source $line "attribute $name outside any group"
            }
            dict lappend group complex [list $name $args $arg_lines]
        } else {
            fail $source $line "missing ';' after attribute $name"
        }
    }
    if {[llength $stack] > 0} {
        fail $source [dict get $group line] "unbalanced braces: [dict get $group type] ([join [dict get $group args] ", "]) is not closed"
    }
    return [dict get $group groups]
}

proc libread::read_file {path} {
    if {![file readable $path]} {
        return -code error "liberty_read: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [parse $text [file tail $path]]
}

# read the parsed groups
proc libread::name {group} {
    return [lindex [dict get $group args] 0]
}

proc libread::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc libread::child {group type name} {
    foreach child [children $group $type] {
        if {$name in [dict get $child args]} {
            return $child
        }
    }
    return -code error "liberty_read: no $type $name in [dict get $group type] [name $group]"
}

proc libread::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

# list the arguments of a complex attribute
# There is one list for each time it is given.
proc libread::complex {group name} {
    set found {}
    foreach attribute [dict get $group complex] {
        if {[lindex $attribute 0] eq $name} {
            lappend found [lindex $attribute 1]
        }
    }
    return $found
}

proc libread::library {tree} {
    foreach group $tree {
        if {[dict get $group type] eq "library"} {
            return $group
        }
    }
    return -code error "liberty_read: no library group"
}

proc libread::cells {library} {
    return [children $library cell]
}

proc libread::cell {library name} {
    return [child $library cell $name]
}

# list the signal pins
# pg_pin groups are left out.
proc libread::pins {cell} {
    return [children $cell pin]
}

proc libread::pin {cell name} {
    return [child $cell pin $name]
}

proc libread::timing {pin} {
    return [children $pin timing]
}

# read the indices and values of a table group
# The values come as rows of the last index.
proc libread::table {group} {
    set table {}
    set sizes {}
    foreach key {index_1 index_2 index_3} {
        set lists [complex $group $key]
        if {[llength $lists] == 0} {
            break
        }
        set numbers [regexp -all -inline {[^,\s]+} [join [lindex $lists end]]]
        dict set table $key $numbers
        lappend sizes [llength $numbers]
    }
    set numbers [regexp -all -inline {[^,\s]+} [join [lindex [complex $group values] end]]]
    set row_length [expr {[llength $sizes] ? [lindex $sizes end] : 1}]
    set rows {}
    for {set start 0} {$start < [llength $numbers]} {incr start $row_length} {
        lappend rows [lrange $numbers $start [expr {$start + $row_length - 1}]]
    }
    dict set table values $rows
    return $table
}
