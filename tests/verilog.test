# Liberty reader and Verilog writer

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set writer [file join $root char verilog.tcl]
source $writer
set cases [file join $root tests cases verilog]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_verilog.[pid]]
set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# run the writer's command line, giving exit status, stdout and stderr
proc writer_cli {args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::writer {*}$args > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim [slurp $output]] [string trim [slurp $errors]]]
}

# a failing Liberty gives status 1, one message and no model
proc writer_error {liberty} {
    set out_dir [file join $::scratch failed]
    file delete -force $out_dir
    lassign [writer_cli $liberty $out_dir] status stdout stderr
    return [list $status $stderr [llength [glob -nocomplain -directory $out_dir *]]]
}

proc model {cell} {
    return [slurp [file join $::scratch good $cell.v]]
}

# specify paths of a model as source, sink, rise and fall
proc paths {text} {
    set found {}
    foreach {- source sink rise fall} [regexp -all -inline -line {^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $text] {
        lappend found [list $source $sink $rise $fall]
    }
    return $found
}

# Liberty function value for one input vector, read independently of the writer
namespace eval liberty_eval {}

proc liberty_eval::value {function vector} {
    variable tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function]
    variable at 0
    variable inputs $vector
    set result [either]
    if {$at != [llength $tokens]} {
        error "evaluator stopped at token $at of $function"
    }
    return $result
}

proc liberty_eval::next {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc liberty_eval::either {} {
    variable at
    set result [both]
    while {[next] in {| +}} {
        incr at
        set result [expr {$result | [both]}]
    }
    return $result
}

# a space between two operands is an and
proc liberty_eval::both {} {
    variable at
    set result [differ]
    while {[next] in {& *} || [regexp {^[A-Za-z_01!(]} [next]]} {
        if {[next] in {& *}} {
            incr at
        }
        set result [expr {$result & [differ]}]
    }
    return $result
}

proc liberty_eval::differ {} {
    variable at
    set result [single]
    while {[next] eq "^"} {
        incr at
        set result [expr {$result ^ [single]}]
    }
    return $result
}

proc liberty_eval::single {} {
    variable at
    variable inputs
    set token [next]
    incr at
    if {$token eq "!"} {
        return [expr {1 - [single]}]
    }
    if {$token eq "("} {
        set result [either]
        incr at
    } elseif {$token in {0 1}} {
        set result $token
    } else {
        set result [dict get $inputs $token]
    }
    while {[next] eq "'"} {
        incr at
        set result [expr {1 - $result}]
    }
    return $result
}

# Verilog expression value for one input vector; Tcl's & ^ | rank as Verilog's do
proc verilog_value {expression vector} {
    if {![regexp {^[A-Za-z0-9_ ()~&|^']+$} $expression]} {
        error "unexpected Verilog operator in $expression"
    }
    set text [string map {1'b0 0 1'b1 1 ~ !} $expression]
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $vector &]}]
    return [expr [subst $text]]
}

# every input vector of a function against its Verilog, giving vectors and mismatches
proc compare_function {function expression inputs} {
    set mismatches {}
    set count [expr {1 << [llength $inputs]}]
    for {set number 0} {$number < $count} {incr number} {
        set vector {}
        foreach input $inputs bit [lrange [split [format %016b $number] ""] end-[expr {[llength $inputs] - 1}] end] {
            dict set vector $input $bit
        }
        if {[liberty_eval::value $function $vector] != [verilog_value $expression $vector]} {
            lappend mismatches $vector
        }
    }
    return [list $count vectors [llength $mismatches] mismatches]
}

# each output of a cell: Liberty function against the written assign
proc compare_cell {liberty cell} {
    set library [libread::library [libread::read_file $liberty]]
    set group [libread::cell $library $cell]
    set inputs {}
    foreach pin [libread::pins $group] {
        if {[libread::attribute $pin direction] eq "input"} {
            lappend inputs [libread::name $pin]
        }
    }
    set text [model $cell]
    set result {}
    foreach pin [libread::pins $group] {
        if {[libread::attribute $pin direction] ne "output"} {
            continue
        }
        set name [libread::name $pin]
        if {![regexp -line "^  assign $name = (.*);\$" $text -> expression]} {
            return "no assign for $name"
        }
        lappend result $name {*}[compare_function [libread::attribute $pin function] $expression $inputs]
    }
    return $result
}

# Liberty reader

set sample {/* sample */
library (sample) {
  time_unit : "1ns";   // unit of every delay
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, \
              0.01, 0.1");
  }
  cell (c1) {
    area : 2.5;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
      }
    }
  }
}
}

test read_groups {groups come in file order with their attributes} -body {
    set library [lindex [libread::parse $sample] 0]
    set cell [libread::cell $library c1]
    list [dict get $library type] [libread::name $library] \
        [libread::attribute $library time_unit] [libread::complex $library capacitive_load_unit] \
        [lmap group [dict get $library groups] {dict get $group type}] \
        [lmap group [dict get $cell groups] {list [dict get $group type] [libread::name $group]}] \
        [lmap pin [libread::pins $cell] {libread::name $pin}] \
        [libread::attribute [libread::pin $cell Y] function]
} -result {library sample 1ns {{1 pf}} {lu_table_template cell} {{pg_pin VDD} {pin A} {pin Y}} {A Y} !A}

test read_table {a table takes its indices from its template, values as rows} -body {
    set library [libread::library [libread::parse $sample]]
    set timing [lindex [libread::timing [libread::pin [libread::cell $library c1] Y]] 0]
    libread::table [libread::child $timing cell_rise delay_2x3]
} -result {index_1 {0.1 0.5} index_2 {0.001 0.01 0.1} values {{1 2 3} {4 5 6}}}

test read_string_continuation {a string continued over lines is read as one} -body {
    set library [lindex [libread::parse "library (l) \{\n  cell (c) \{\n    statetable (\"A\", \"Q\") \{\n      table : \"L : - : L ,\\\n H : - : H\";\n    \}\n  \}\n\}\n"] 0]
    set table [libread::attribute [lindex [libread::children [libread::cell $library c] statetable] 0] table]
    list [regexp -all {\n} $table] [regexp -all {:} $table]
} -result {0 4}

test read_extra_brace {a brace that closes no group fails with its line} -body {
    libread::parse "library (l) \{\n  area : 1;\n\}\n\}\n" t.lib
} -returnCodes error -result "liberty_read: t.lib line 4: unbalanced braces: '\}' closes no group"

test read_open_group {a group that is never closed fails} -body {
    libread::parse "library (l) \{\n  cell (c) \{\n  area : 1;\n\}\n"
} -returnCodes error -result {liberty_read: line 1: unbalanced braces: library (l) is not closed}

test read_missing_semicolon {a simple attribute without its semicolon fails with its line} -body {
    libread::parse "library (l) \{\n  cell (c) \{\n    area : 1\n    pin (A) \{\n    \}\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 3: missing ';' after attribute area}

test read_missing_semicolon_complex {a complex attribute without its semicolon fails} -body {
    libread::parse "library (l) \{\n  capacitive_load_unit (1, pf)\n  cell (c) \{\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 2: missing ';' after attribute capacitive_load_unit}

test read_unterminated_string {a string without its closing quote fails} -body {
    libread::parse "library (l) \{\n  cell (c) \{\n    pin (Y) \{\n      function : \"!A;\n    \}\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 4: unterminated string}

test read_unterminated_comment {a comment without its end fails} -body {
    libread::parse "library (l) \{\n  /* cells follow\n  cell (c) \{\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 2: unterminated comment}

test read_values_count {a one-row table of the wrong count fails} -body {
    libread::parse "library (l) \{\n  cell (c) \{\n    pin (Y) \{\n      timing () \{\n        cell_rise (t) \{\n          index_1 (\"1, 2, 3\");\n          values (\"1, 2\");\n        \}\n      \}\n    \}\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 7: cell_rise has 2 values, its indices (3) need 3}

test read_row_count {a 2 x 2 table with three rows fails} -body {
    libread::parse "library (l) \{\n  cell (c) \{\n    pin (Y) \{\n      timing () \{\n        cell_fall (t) \{\n          index_1 (\"1, 2\");\n          index_2 (\"1, 2\");\n          values (\"1, 2\", \"3, 4\", \"5, 6\");\n        \}\n      \}\n    \}\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 8: cell_fall has 6 values, its indices (2 x 2) need 4}

test read_index_not_number {an index entry that is not a number fails with its line} -body {
    libread::parse "library (l) \{\n  lu_table_template (t) \{\n    index_1 (\"1,\n      2x\");\n  \}\n\}\n"
} -returnCodes error -result {liberty_read: line 3: '2x' is not a number}

test read_kit {the kit's typical Liberty parses, with the 7 x 7 cell_rise of sg13g2_inv_1} -body {
    set start [clock milliseconds]
    set kit_tree [libread::read_file $kit_lib]
    puts "verilog.test: kit Liberty read in [expr {[clock milliseconds] - $start}] ms"
    set kit_library [libread::library $kit_tree]
    set pin [libread::pin [libread::cell $kit_library sg13g2_inv_1] Y]
    set rise [lindex [libread::children [lindex [libread::timing $pin] 0] cell_rise] 0]
    set table [libread::table $rise]
    list [llength [libread::cells $kit_library]] [llength [dict get $table index_1]] \
        [llength [dict get $table index_2]] [llength [dict get $table values]] \
        [lsort -unique [lmap row [dict get $table values] {llength $row}]] [lindex [dict get $table values] 3 3]
} -result {84 7 7 7 7 0.363301}

# function translation

test translate_operators {every Liberty operator has its Verilog form} -body {
    set inputs {A B C}
    lmap function {!A A' {A B} A*B A&B A+B A|B A^B 1 0 (A)} {verilog::translate $function $inputs}
} -result {~A ~A {A & B} {A & B} {A & B} {A | B} {A | B} {A ^ B} 1'b1 1'b0 A}

test translate_nesting {the cell functions keep their grouping} -body {
    list [verilog::translate "!(A&B)" {A B}] [verilog::translate "!((A1&A2)|B)" {A1 A2 B}]
} -result {{~(A & B)} {~((A1 & A2) | B)}}

test translate_truth {translated functions agree with Liberty over every input vector} -body {
    set result {}
    foreach function {"!(A&B)" "!((A1&A2)|B)" "A' B + C" "A^B C" "!(A+B')*C" "A B ^ C" "(A+B)(B+C)" "!A'" "A1 A2 | B & 0 + 1 ^ A1"} {
        set inputs [lsort -unique [regexp -all -inline {[A-Z][0-9]?} $function]]
        lappend result [compare_function $function [verilog::translate $function $inputs] $inputs]
    }
    lsort -unique $result
} -result {{2 vectors 0 mismatches} {4 vectors 0 mismatches} {8 vectors 0 mismatches}}

test translate_unknown_operator {an operator that Liberty lacks fails} -body {
    verilog::translate "A % B" {A B} "rb_x pin Y"
} -returnCodes error -result {verilog: rb_x pin Y: function "A % B": unknown operator '%'}

test translate_unknown_pin {a name that is not an input pin fails} -body {
    verilog::translate "!(A&Y)" {A B} "rb_x pin Y"
} -returnCodes error -result {verilog: rb_x pin Y: function "!(A&Y)" names Y, which is not an input pin}

test translate_unbalanced {a missing parenthesis fails} -body {
    verilog::translate "!(A&B" {A B} "rb_x pin Y"
} -returnCodes error -result {verilog: rb_x pin Y: function "!(A&B": missing ')'}

# writer on the good library

test write_all {every cell gets a model and one progress line} -body {
    lassign [writer_cli [file join $cases cells.lib] [file join $scratch good]] status stdout stderr
    list $status [llength [split $stdout \n]] [lsort [lmap path [glob -directory [file join $scratch good] *.v] {file tail $path}]] $stderr
} -result {0 8 {rb_antenna.v rb_aoi21_1.v rb_buf_2.v rb_inv_1.v rb_nand2_1.v rb_tap.v rb_tiehi.v rb_tielo.v} {}}

test inv_module {the inverter's header, ports and function} -body {
    set lines [split [model rb_inv_1] \n]
    list [lindex $lines 0] [lsearch -inline -all -regexp $lines {^`}] \
        [lsearch -inline -all -regexp $lines {^\s*(module|input|output|assign)}]
} -result {{// rb_inv_1 model, generated by char/verilog.tcl from cells.lib; do not edit} {{`timescale 1ns/1ps} `celldefine `endcelldefine} {{module rb_inv_1 (A, Y);} {  input A;} {  output Y;} {  assign Y = ~A;}}}

test inv_delay {the inverter's rise and fall are the middle entries of cell_rise and cell_fall} -body {
    set library [libread::library [libread::read_file [file join $cases cells.lib]]]
    set timing [lindex [libread::timing [libread::pin [libread::cell $library rb_inv_1] Y]] 0]
    set expected {}
    foreach kind {cell_rise cell_fall} {
        set values [dict get [libread::table [lindex [libread::children $timing $kind] 0]] values]
        lappend expected [format %.4f [lindex $values 3 3]]
    }
    set text [model rb_inv_1]
    list [paths $text] $expected [regexp -inline -line {// delays.*$} $text]
} -result {{{A Y 0.3661 0.2916}} {0.3661 0.2916} {{// delays: table entries at input slew 0.3294 ns and load 0.0648 pF}}}

test inv_function {the inverter's assign agrees with its Liberty function} -body {
    compare_cell [file join $cases cells.lib] rb_inv_1
} -result {Y 2 vectors 0 mismatches}

test nand2_model {the nand2 has its function and the middle entries of template-indexed tables} -body {
    set text [model rb_nand2_1]
    list [regexp -inline -line {^module.*$} $text] [regexp -inline -line {^  assign.*$} $text] [paths $text]
} -result {{{module rb_nand2_1 (A, B, Y);}} {{  assign Y = ~(A & B);}} {{A Y 0.1250 0.1080} {B Y 0.1310 0.1170}}}

test nand2_function {the nand2's assign agrees with its Liberty function} -body {
    compare_cell [file join $cases cells.lib] rb_nand2_1
} -result {Y 4 vectors 0 mismatches}

test aoi21_model {the aoi21 has its function and one path per arc} -body {
    set text [model rb_aoi21_1]
    list [regexp -inline -line {^module.*$} $text] [regexp -inline -line {^  assign.*$} $text] [paths $text]
} -result {{{module rb_aoi21_1 (A1, A2, B, Y);}} {{  assign Y = ~((A1 & A2) | B);}} {{A1 Y 0.1600 0.1150} {A2 Y 0.1660 0.1190} {B Y 0.1500 0.0810}}}

test aoi21_function {the aoi21's assign agrees with its Liberty function} -body {
    compare_cell [file join $cases cells.lib] rb_aoi21_1
} -result {Y 8 vectors 0 mismatches}

test buf_one_table {an arc with only cell_rise uses it for rise and fall} -body {
    set text [model rb_buf_2]
    list [paths $text] [compare_cell [file join $cases cells.lib] rb_buf_2]
} -result {{{A X 0.1210 0.1210}} {X 2 vectors 0 mismatches}}

test tie_cells {tie cells get a constant assign and no specify block} -body {
    lmap cell {rb_tiehi rb_tielo} {
        set text [model $cell]
        list [regexp -inline -line {^module.*$} $text] [regexp -inline -line {^  assign.*$} $text] [string match *specify* $text]
    }
} -result {{{{module rb_tiehi (HI);}} {{  assign HI = 1'b1;}} 0} {{{module rb_tielo (LO);}} {{  assign LO = 1'b0;}} 0}}

test tap_cell {a tap has no port, no assign and no specify block} -body {
    set text [model rb_tap]
    list [regexp -inline -line {^module.*$} $text] [regexp -all -line {^\s*(input|output|assign|specify)} $text] [string match *VDD* $text]
} -result {{{module rb_tap ();}} 0 0}

test antenna_cell {a cell with only an input gets its port and nothing else} -body {
    set text [model rb_antenna]
    list [regexp -inline -line {^module.*$} $text] [regexp -all -line {^\s*(output|assign|specify)} $text]
} -result {{{module rb_antenna (A);}} 0}

# writer procs on small libraries

# a library of one cell whose output Y has the given timing groups
proc one_cell {function timing} {
    set text "library (l) \{
  lu_table_template (delay_3x3) \{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"0.02, 0.2, 2.0\");
    index_2 (\"0.001, 0.03, 0.3\");
  \}
  cell (c) \{
    pin (A) \{ direction : input; \}
    pin (B) \{ direction : input; \}
    pin (Y) \{
      direction : output;
      function : \"$function\";
      $timing
    \}
  \}
\}"
    set library [libread::library [libread::parse $text]]
    return [verilog::module_text $library [libread::cell $library c] l.lib]
}

set rise_table {cell_rise (delay_3x3) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }}
set fall_table {cell_fall (delay_3x3) { values ("10, 20, 30", "40, 50, 60", "70, 80, 90"); }}

test when_paths {arcs under when become conditional paths, with ifnone at the slowest} -body {
    set text [one_cell "A^B" "
      timing () { related_pin : A; when : \"B\"; $rise_table $fall_table }
      timing () { related_pin : A; when : \"!B\"; cell_rise (delay_3x3) { values (\"1, 2, 3\", \"4, 6, 6\", \"7, 8, 9\"); } $fall_table }"]
    regexp -all -inline -line {^    (?:if|ifnone) .*$} $text
} -result {{    if (B) (A => Y) = (5.0000, 50.0000);} {    if (~B) (A => Y) = (6.0000, 50.0000);} {    ifnone (A => Y) = (6.0000, 50.0000);}}

test other_grid {a fall table on another grid is read at the rise table's point} -body {
    set text [one_cell "!A" "timing () { related_pin : A; $rise_table
        cell_fall (delay_3x3) { index_1 (\"0.0, 0.4\"); index_2 (\"0.0, 0.06\"); values (\"0.0, 0.6\", \"0.4, 1.0\"); } }"]
    list [regexp -inline -line {^    //.*$} $text] [paths $text]
} -result {{{    // delays: table entries at input slew 0.2 ns and load 0.03 pF}} {{A Y 5.0000 0.5000}}}

test related_pins {a timing group with two related pins gives a path from each} -body {
    paths [one_cell "!(A&B)" "timing () { related_pin : \"A B\"; $rise_table $fall_table }"]
} -result {{A Y 5.0000 50.0000} {B Y 5.0000 50.0000}}

test duplicate_arcs {two arcs from one pin under the same when fail} -body {
    one_cell "!A" "timing () { related_pin : A; $rise_table } timing () { related_pin : A; $fall_table }"
} -returnCodes error -result {verilog: c pin Y: two arcs from A with the same when}

test sequential_arc {an arc that is not combinational fails} -body {
    one_cell "A" "timing () { related_pin : B; timing_type : rising_edge; $rise_table }"
} -returnCodes error -result {verilog: c pin Y: timing_type rising_edge is not supported}

test related_pin_unknown {an arc from a pin the cell lacks fails} -body {
    one_cell "A" "timing () { related_pin : C; $rise_table }"
} -returnCodes error -result {verilog: c pin Y: related_pin C is not an input pin}

# tables of one index

test one_index_lookup {a table of one index is read on a point past its first and between two points} -body {
    set table {index_1 {0.001 0.01 0.05 0.1 0.3} values {{0.021 0.046 0.113 0.187 0.524}}}
    lmap point {0.05 0.075 0.2} {format %.4f [verilog::lookup $table [list $point]]}
} -result {0.1130 0.1500 0.3555}

test one_index_model {arcs with tables of one index get the entries at the middle point} -body {
    set out_dir [file join $scratch one_index]
    lassign [writer_cli [file join $cases one_index.lib] $out_dir] status stdout stderr
    set result [list $status $stderr]
    foreach cell {rb_inv_1 rb_buf_2} {
        set text [slurp [file join $out_dir $cell.v]]
        lappend result [regexp -inline -line {// delays.*$} $text] [paths $text]
    }
    set result
} -result {0 {} {{// delays: table entries at load 0.05 pF}} {{A Y 0.1130 0.0890}} {{// delays: table entries at input slew 0.2 ns}} {{A X 0.1040 0.1180}}}

# compile and simulate the good models; a missing Icarus Verilog fails
test iverilog_present {Icarus Verilog is on PATH} -body {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} -result {1 1}

test iverilog_compile {every good model compiles} -body {
    set failed {}
    foreach path [lsort [glob -directory [file join $scratch good] *.v]] {
        if {[catch {exec iverilog -o /dev/null $path 2>@1} message]} {
            lappend failed [file tail $path] $message
        }
    }
    set failed
} -result {}

test iverilog_delays {in simulation the inverter's output falls after the fall delay and rises after the rise delay} -body {
    set bench [file join $scratch inv_bench.v]
    set handle [open $bench w]
    puts $handle "`timescale 1ns/1ps
module bench;
  reg A;
  wire Y;
  rb_inv_1 dut (.A(A), .Y(Y));
  initial begin
    A = 0;
    #10 A = 1;
    @(negedge Y) \$display(\"fall %.3f\", \$realtime - 10);
    #10 A = 0;
    @(posedge Y) \$display(\"rise %.3f\", \$realtime - 20.292);
  end
endmodule"
    close $handle
    exec iverilog -gspecify -o [file join $scratch inv_bench.vvp] $bench [file join $scratch good rb_inv_1.v]
    regexp -all -inline {(?:fall|rise) [0-9.]+} [exec vvp -n [file join $scratch inv_bench.vvp]]
} -result {{fall 0.292} {rise 0.366}}

# the kit's own Liberty through the writer's procs

test kit_inv_model {the kit's sg13g2_inv_1 gets its middle cell_rise and cell_fall entries} -body {
    set text [verilog::module_text $kit_library [libread::cell $kit_library sg13g2_inv_1] sg13g2_stdcell_typ_1p20V_25C.lib]
    list [regexp -inline -line {^  assign.*$} $text] [paths $text]
} -result {{{  assign Y = ~A;}} {{A Y 0.3633 0.3372}}}

test kit_functions {every kit cell without state has an assign that agrees with its function} -body {
    set checked 0
    set mismatches {}
    foreach cell [libread::cells $kit_library] {
        set inputs {}
        set outputs {}
        foreach pin [libread::pins $cell] {
            switch -- [libread::attribute $pin direction] {
                input { lappend inputs [libread::name $pin] }
                output { lappend outputs $pin }
            }
        }
        foreach pin $outputs {
            set function [libread::attribute $pin function]
            if {[catch {verilog::translate $function $inputs} expression]} {
                continue
            }
            incr checked
            set compared [compare_function $function $expression $inputs]
            if {[lindex $compared 2] != 0} {
                lappend mismatches [libread::name $cell] $compared
            }
        }
    }
    list [expr {$checked >= 60}] $mismatches
} -result {1 {}}

# failures of the command line

test missing_liberty {a missing Liberty fails} -body {
    writer_error [file join $cases nokit.lib]
} -result [list 1 "verilog: cannot read [file join $cases nokit.lib]" 0]

test no_cell {a library without a cell fails} -body {
    writer_error [file join $cases no_cell.lib]
} -result {1 {verilog: no_cell.lib has no cell} 0}

test unbalanced_brace {a group that is never closed fails} -body {
    writer_error [file join $cases unbalanced_brace.lib]
} -result {1 {verilog: liberty_read: unbalanced_brace.lib line 2: unbalanced braces: library (rowbase_test_typ_1p20V_25C) is not closed} 0}

test short_row {a values row of the wrong length fails with its line} -body {
    writer_error [file join $cases short_row.lib]
} -result {1 {verilog: liberty_read: short_row.lib line 22: values row of cell_fall has 6 numbers, its index has 7} 0}

test not_number {a table entry that is not a number fails with its line} -body {
    writer_error [file join $cases not_number.lib]
} -result {1 {verilog: liberty_read: not_number.lib line 20: '0.l25' is not a number} 0}

test unknown_pin {a function naming a pin the cell lacks fails} -body {
    writer_error [file join $cases unknown_pin.lib]
} -result {1 {verilog: rb_nand2_1 pin Y: function "!(A&C)" names C, which is not an input pin} 0}

test no_delay_table {an arc with neither cell_rise nor cell_fall fails} -body {
    writer_error [file join $cases no_table.lib]
} -result {1 {verilog: rb_inv_1 pin Y from A: arc has neither cell_rise nor cell_fall} 0}

test usage {a wrong argument count prints the usage} -body {
    writer_cli [file join $cases cells.lib]
} -result {2 {} {usage: tclsh char/verilog.tcl LIBERTY OUTDIR}}

file delete -force $scratch
cleanupTests
