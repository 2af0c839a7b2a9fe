# rowbase Verilog models

source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

namespace eval verilog {
    variable combinational {"" combinational combinational_rise combinational_fall}
}

proc verilog::fail {message} {
    return -code error "verilog: $message"
}

# split a Liberty function into tokens
# Any other character is an unknown operator.
proc verilog::function_tokens {function where} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $function] {
        if {[regexp {^[0-9]} $token] && $token ne "0" && $token ne "1"} {
            fail "$where: function \"$function\": '$token' is not a constant"
        }
        if {[regexp {^[A-Za-z_0-9]} $token] || $token in {! ' & * | + ^ ( )}} {
            lappend tokens $token
        } else {
            fail "$where: function \"$function\": unknown operator '$token'"
        }
    }
    return $tokens
}

# parse a Liberty function into a tree
# A node is {name A}, {const 1}, {not E}, {and E E}, {or E E} or {xor E E}.
# Note that ^ binds tighter than the and operators in Liberty, as OpenSTA reads it.
proc verilog::parse_function {function where} {
    variable tokens [function_tokens $function $where]
    variable position 0
    variable text $function
    variable context $where
    if {[llength $tokens] == 0} {
        fail "$where: function is empty"
    }
    set tree [parse_or]
    if {$position < [llength $tokens]} {
        fail "$where: function \"$function\": unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc verilog::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc verilog::parse_or {} {
    variable position
    set tree [parse_and]
    while {[peek] in {| +}} {
        incr position
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

# parse an and
# A space between two operands is an and as well.
proc verilog::parse_and {} {
    variable position
    set tree [parse_xor]
    while {1} {
        set next [peek]
        if {$next in {& *}} {
            incr position
        } elseif {!($next in {! (} || [regexp {^[A-Za-z_0-9]} $next])} {
            break
        }
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc verilog::parse_xor {} {
    variable position
    set tree [parse_unary]
    while {[peek] eq "^"} {
        incr position
        set tree [list xor $tree [parse_unary]]
    }
    return $tree
}

proc verilog::parse_unary {} {
    variable position
    variable text
    variable context
    set next [peek]
    incr position
    if {$next eq "!"} {
        return [list not [parse_unary]]
    }
    if {$next eq "("} {
        set tree [parse_or]
        if {[peek] ne ")"} {
            fail "$context: function \"$text\": missing ')'"
        }
        incr position
    } elseif {$next eq "0" || $next eq "1"} {
        set tree [list const $next]
    } elseif {[regexp {^[A-Za-z_]} $next]} {
        set tree [list name $next]
    } elseif {$next eq ""} {
        fail "$context: function \"$text\": ends early"
    } else {
        fail "$context: function \"$text\": unexpected '$next'"
    }

    # apply postfix inversions
    while {[peek] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc verilog::names {tree} {
    switch -exact -- [lindex $tree 0] {
        name {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
        default {
            set found {}
            foreach operand [lrange $tree 1 end] {
                lappend found {*}[names $operand]
            }
            return $found
        }
    }
}

proc verilog::emit {tree} {
    set operators {and & or | xor ^}
    set kind [lindex $tree 0]
    switch -exact -- $kind {
        name {
            return [lindex $tree 1]
        }
        const {
            return "1'b[lindex $tree 1]"
        }
        not {
            set operand [lindex $tree 1]
            if {[dict exists $operators [lindex $operand 0]]} {
                return "~([emit $operand])"
            }
            return "~[emit $operand]"
        }
    }
    set parts {}
    foreach operand [lrange $tree 1 end] {
        set operand_kind [lindex $operand 0]
        if {[dict exists $operators $operand_kind] && $operand_kind ne $kind} {
            lappend parts "([emit $operand])"
        } else {
            lappend parts [emit $operand]
        }
    }
    return [join $parts " [dict get $operators $kind] "]
}

# translate a Liberty function to Verilog
# Every name in it must be one of the given input pins.
proc verilog::translate {function inputs {where "function"}} {
    set tree [parse_function $function $where]
    foreach name [names $tree] {
        if {$name ni $inputs} {
            fail "$where: function \"$function\" names $name, which is not an input pin"
        }
    }
    return [emit $tree]
}

proc verilog::time_scale {library} {
    set unit [libread::attribute $library time_unit 1ns]
    set scales {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1 10ns 10 100ns 100 1us 1000}
    if {![dict exists $scales $unit]} {
        fail "time_unit $unit is not known"
    }
    return [dict get $scales $unit]
}

proc verilog::load_scale {library} {
    set unit [lindex [libread::complex $library capacitive_load_unit] end]
    if {[llength $unit] == 0} {
        return 1
    }
    lassign $unit size name
    set scales {ff 0.001 pf 1}
    set name [string tolower $name]
    if {![string is double -strict $size] || ![dict exists $scales $name]} {
        fail "capacitive_load_unit ($size, $name) is not known"
    }
    return [expr {$size * [dict get $scales $name]}]
}

# name a table's indices from its template
proc verilog::index_names {library group} {
    set names {"input slew" "load"}
    set template [libread::name $group]
    foreach candidate [libread::children $library lu_table_template] {
        if {[libread::name $candidate] ne $template} {
            continue
        }
        set names {}
        foreach key {variable_1 variable_2 variable_3} {
            set variable [libread::attribute $candidate $key]
            switch -glob -- $variable {
                "" { break }
                *_transition { lappend names "input slew" }
                *_capacitance { lappend names "load" }
                default { lappend names $variable }
            }
        }
    }
    return $names
}

# look up a table at a point
# The value is exact on the grid, and interpolated or extrapolated off it.
proc verilog::lookup {table point} {
    set rows [dict get $table values]
    set weights {}
    foreach key {index_1 index_2} coordinate $point {
        if {$coordinate eq "" || ![dict exists $table $key]} {
            lappend weights {{0 1.0}}
            continue
        }
        set index [dict get $table $key]
        set exact [lsearch -exact -real $index $coordinate]
        if {$exact >= 0 || [llength $index] == 1} {
            lappend weights [list [list [expr {max($exact, 0)}] 1.0]]
            continue
        }
        set low 0
        while {$low < [llength $index] - 2 && [lindex $index [expr {$low + 1}]] < $coordinate} {
            incr low
        }
        set x0 [lindex $index $low]
        set x1 [lindex $index [expr {$low + 1}]]
        set fraction [expr {($coordinate - $x0) / double($x1 - $x0)}]
        lappend weights [list [list $low [expr {1.0 - $fraction}]] [list [expr {$low + 1}] $fraction]]
    }

    # run along the row for a table of one index
    if {[llength $rows] == 1 && [dict exists $table index_1] && ![dict exists $table index_2]} {
        set weights [list {{0 1.0}} [lindex $weights 0]]
    }
    set value 0.0
    foreach row_weight [lindex $weights 0] {
        lassign $row_weight row row_fraction
        foreach column_weight [lindex $weights 1] {
            lassign $column_weight column column_fraction
            set value [expr {$value + $row_fraction * $column_fraction * [lindex $rows $row $column]}]
        }
    }
    return $value
}

# read the rise and fall delays of one arc
# They are in ns, and come with the point where they were taken.
proc verilog::arc_delays {library timing where} {
    set tables {}
    foreach kind {cell_rise cell_fall} {
        set groups [libread::children $timing $kind]
        if {[llength $groups] > 0} {
            dict set tables $kind [lindex $groups end]
        }
    }
    if {[dict size $tables] == 0} {
        fail "$where: arc has neither cell_rise nor cell_fall"
    }

    # take the middle point of the first table, and both delays there
    set first [lindex [dict values $tables] 0]
    set table [libread::table $first]
    set point {}
    set description {}
    foreach key {index_1 index_2} name [index_names $library $first] {
        if {![dict exists $table $key]} {
            break
        }
        set index [dict get $table $key]
        set coordinate [lindex $index [expr {[llength $index] / 2}]]
        lappend point $coordinate
        if {$name eq "input slew"} {
            lappend description [format "input slew %g ns" [expr {$coordinate * [time_scale $library]}]]
        } elseif {$name eq "load"} {
            lappend description [format "load %g pF" [expr {$coordinate * [load_scale $library]}]]
        } else {
            lappend description "$name $coordinate"
        }
    }
    set delays {}
    foreach kind {cell_rise cell_fall} {
        if {[dict exists $tables $kind]} {
            set value [lookup [libread::table [dict get $tables $kind]] $point]
            lappend delays [format %.4f [expr {$value * [time_scale $library]}]]
        }
    }
    if {[llength $delays] == 1} {
        lappend delays [lindex $delays 0]
    }
    if {[llength $description] == 0} {
        set description {"single values"}
    }
    return [list {*}$delays [join $description " and "]]
}

# list a cell's pins
# Each is a name, direction and group, in file order.
proc verilog::ports {cell} {
    set ports {}
    foreach pin [libread::pins $cell] {
        set direction [libread::attribute $pin direction]
        if {$direction eq "internal"} {
            continue
        }
        if {$direction ni {input output inout}} {
            fail "[libread::name $cell]: pin [libread::name $pin] has direction \"$direction\", not input, output or inout"
        }
        foreach name [dict get $pin args] {
            lappend ports [list $name $direction $pin]
        }
    }
    foreach kind {bus bundle} {
        if {[llength [libread::children $cell $kind]] > 0} {
            fail "[libread::name $cell]: a $kind is not supported"
        }
    }
    return $ports
}

proc verilog::module_text {library cell liberty_name} {
    variable combinational
    set name [libread::name $cell]
    set ports [ports $cell]
    set inputs {}
    foreach port $ports {
        if {[lindex $port 1] ne "output"} {
            lappend inputs [lindex $port 0]
        }
    }

    # translate each output, and collect the arcs of those that are not constant
    set assigns {}
    set paths {}
    foreach port $ports {
        lassign $port pin direction group
        if {$direction ne "output"} {
            continue
        }
        set where "$name pin $pin"
        set function [libread::attribute $group function]
        if {$function eq ""} {
            fail "$where: output has no function"
        }
        if {[libread::attribute $group three_state] ne ""} {
            fail "$where: three_state is not supported"
        }
        set expression [translate $function $inputs $where]
        lappend assigns "  assign $pin = $expression;"
        if {[regexp {^1'b[01]$} $expression]} {
            continue
        }
        set seen {}
        foreach timing [libread::timing $group] {
            set type [libread::attribute $timing timing_type]
            if {$type ni $combinational} {
                fail "$where: timing_type $type is not supported"
            }
            set related [libread::attribute $timing related_pin]
            if {[llength $related] == 0} {
                fail "$where: timing has no related_pin"
            }
            set condition ""
            set when [libread::attribute $timing when]
            if {$when ne ""} {
                set condition [translate $when $inputs "$where when"]
            }
            foreach source $related {
                if {$source ni $inputs} {
                    fail "$where: related_pin $source is not an input pin"
                }
                if {[dict exists $seen $source $condition]} {
                    fail "$where: two arcs from $source with the same when"
                }
                dict set seen $source $condition 1
                lassign [arc_delays $library $timing "$where from $source"] rise fall point
                lappend paths [list $source $pin $condition $rise $fall $point]
            }
        }
    }

    # list the paths
    # A pair of pins with only conditional paths also gets an ifnone path at the
    # slowest of them.
    set specify {}
    set last_point ""
    set plain {}
    set rises {}
    set falls {}
    foreach path $paths {
        lassign $path source pin condition rise fall point
        if {$point ne $last_point} {
            lappend specify "    // delays: table entries at $point"
            set last_point $point
        }
        if {$condition eq ""} {
            lappend specify "    ($source => $pin) = ($rise, $fall);"
            dict set plain "$source $pin" 1
        } else {
            lappend specify "    if ($condition) ($source => $pin) = ($rise, $fall);"
            dict lappend rises "$source $pin" $rise
            dict lappend falls "$source $pin" $fall
        }
    }
    dict for {pair values} $rises {
        if {![dict exists $plain $pair]} {
            lassign $pair source pin
            set rise [format %.4f [tcl::mathfunc::max {*}$values]]
            set fall [format %.4f [tcl::mathfunc::max {*}[dict get $falls $pair]]]
            lappend specify "    ifnone ($source => $pin) = ($rise, $fall);"
        }
    }

    # write the header, ports, assigns and paths
    set names {}
    foreach port $ports {
        lappend names [lindex $port 0]
    }
    set lines {}
    lappend lines "// $name model, generated by char/verilog.tcl from $liberty_name; do not edit"
    lappend lines "`timescale 1ns/1ps" "" "`celldefine"
    if {[llength $names] == 0} {
        lappend lines "module $name ();"
    } else {
        lappend lines "module $name ([join $names ", "]);"
        foreach port $ports {
            lappend lines "  [lindex $port 1] [lindex $port 0];"
        }
    }
    if {[llength $assigns] > 0} {
        lappend lines "" {*}$assigns
    }
    if {[llength $specify] > 0} {
        lappend lines "" "  specify" {*}$specify "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# make the module text of every cell
# The result is a dict by cell name, in file order.
proc verilog::models {liberty_path} {
    if {![file readable $liberty_path]} {
        fail "cannot read $liberty_path"
    }
    if {[catch {libread::read_file $liberty_path} tree]} {
        fail $tree
    }
    if {[catch {libread::library $tree} library]} {
        fail "[file tail $liberty_path] has no library group"
    }
    set cells [libread::cells $library]
    if {[llength $cells] == 0} {
        fail "[file tail $liberty_path] has no cell"
    }
    set models {}
    foreach cell $cells {
        dict set models [libread::name $cell] [module_text $library $cell [file tail $liberty_path]]
    }
    return $models
}

# write every model
# Every model is made before the first is written, so a failure leaves no
# partial set.
proc verilog::write {liberty_path out_dir} {
    set models [models $liberty_path]
    file mkdir $out_dir
    dict for {name text} $models {
        set path [file join $out_dir $name.v]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        set paths [regexp -all { => } $text]
        puts "verilog: wrote $path ($paths [expr {$paths == 1 ? "path" : "paths"}])"
    }
    return [dict keys $models]
}

# run from the command line
if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTDIR"
        exit 2
    }
    if {[catch {verilog::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
