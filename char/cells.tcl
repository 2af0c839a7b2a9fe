# rowbase cell functions

# Liberty function of each output (tap, filler, decap and antenna cells have none)
# A cell's drive scales its load index, and added_loads extends it
# (docs/characterisation.md, Table grid).
namespace eval cells {
    variable table {
        rb_tap    {kind physical}
        rb_fill_1 {kind filler}
        rb_fill_2 {kind filler}
        rb_fill_4 {kind filler}
        rb_decap_4 {kind decap}
        rb_tiehi  {kind tie outputs {HI 1}}
        rb_tielo  {kind tie outputs {LO 0}}
        rb_inv_1  {kind logic inputs {A} outputs {Y !A}}
        rb_nand2_1 {kind logic inputs {A B} outputs {Y {!(A & B)}}}
        rb_aoi21_1 {kind logic inputs {A1 A2 B} outputs {Y {!((A1 & A2) | B)}}}
        rb_buf_2  {kind logic drive 2 added_loads 1 inputs {A} outputs {X A}}
        rb_inv_4  {kind logic drive 4 added_loads 1 inputs {A} outputs {Y !A}}
        rb_antenna {kind antenna inputs {A}}
    }
}

proc cells::fail {message} {
    return -code error "cells: $message"
}

proc cells::get {cell} {
    variable table
    if {![dict exists $table $cell]} {
        fail "no function is known for $cell"
    }
    set entry [dict get $table $cell]
    foreach key {inputs outputs} {
        if {![dict exists $entry $key]} {
            dict set entry $key {}
        }
    }
    return $entry
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

# translate a Liberty function to Tcl
# The expression reads the input levels from an array v in the caller.
proc cells::to_expr {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[()!&|^'*+]|\S} $function]
    set out {}
    set previous ""
    foreach token $tokens {
        # a space between operands is an and
        set operand_start [expr {[regexp {^[A-Za-z_0-9(!]} $token]}]
        set operand_end [expr {$previous ne "" && [regexp {^[A-Za-z_0-9)']$|^[A-Za-z_][A-Za-z0-9_]*$} $previous]}]
        if {$operand_start && $operand_end} {
            append out " && "
        }
        switch -regexp -- $token {
            {^[01]$} { append out $token }
            {^[A-Za-z_][A-Za-z0-9_]*$} {
                if {$token ni $inputs} {
                    fail "function \"$function\" names $token, which is no input"
                }
                append out "\$v($token)"
            }
            {^!$} { append out "!" }
            {^[&*]$} { append out " && " }
            {^[|+]$} { append out " || " }
            {^\^$} { append out " != " }
            {^[()]$} { append out $token }
            {^'$} { fail "function \"$function\" uses a postfix ', which this reader does not take" }
            default { fail "function \"$function\" has an unknown token $token" }
        }
        set previous $token
    }
    return $out
}

# evaluate a function for one input vector
# The vector is a dict of pin to 0 or 1.
proc cells::evaluate {function inputs vector} {
    set expression [to_expr $function $inputs]
    array set v $vector
    if {[catch {expr $expression} value]} {
        fail "function \"$function\" can't be evaluated: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# list every input vector as a dict
proc cells::vectors {inputs} {
    set count [llength $inputs]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# find the arcs of a logic cell
# Each arc keeps its sense and the side states that sensitise it.
proc cells::arcs {cell} {
    set entry [get $cell]
    set inputs [dict get $entry inputs]
    set arcs {}
    foreach {output function} [dict get $entry outputs] {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set states {}
            set senses {}
            foreach side [vectors $others] {
                set low [evaluate $function $inputs [dict merge $side [list $input 0]]]
                set high [evaluate $function $inputs [dict merge $side [list $input 1]]]
                if {$low != $high} {
                    lappend states $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $states] == 0} {
                continue
            }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create input $input output $output function $function sense $sense states $states]
        }
    }
    return $arcs
}

# write the when string of an input vector
# It names the level of every output that is not constant as well.
proc cells::when {cell vector} {
    set entry [get $cell]
    set inputs [dict get $entry inputs]
    set terms {}
    foreach input $inputs {
        lappend terms [expr {[dict get $vector $input] ? $input : "!$input"}]
    }
    foreach {output function} [dict get $entry outputs] {
        if {[regexp {^[01]$} $function]} {
            continue
        }
        lappend terms [expr {[evaluate $function $inputs $vector] ? $output : "!$output"}]
    }
    return [join $terms &]
}
