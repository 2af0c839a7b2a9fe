# nand2 and aoi21 views

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root tests built.tcl]
set cases [file join $root tests cases gates]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_gates.[pid]]
set corners {typ_1p20V_25C slow_1p08V_125C}
set gates {rb_nand2_1 rb_aoi21_1}
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the built Liberty of one corner, read once
proc library {corner} {
    if {![dict exists $::libraries $corner]} {
        set path [built_file $::root build/lib/rowbase_$corner.lib char]
        dict set ::libraries $corner [list $path [libread::library [libread::read_file $path]]]
    }
    return [lindex [dict get $::libraries $corner] 1]
}
set libraries {}

proc liberty_path {corner} {
    library $corner
    return [lindex [dict get $::libraries $corner] 0]
}

# the timing group of one arc of a Liberty cell
proc timing_group {library cell input} {
    set found {}
    foreach output [libread::pins [libread::cell $library $cell]] {
        foreach group [libread::timing $output] {
            if {[string trim [libread::attribute $group related_pin] \"] eq $input} {
                lappend found $group
            }
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] timing groups from $input, not one"
    }
    return [lindex $found 0]
}

# one table of an arc as rows of the slew index
proc arc_table {library cell input kind} {
    set group [timing_group $library $cell $input]
    set tables [libread::children $group $kind]
    if {[llength $tables] != 1} {
        error "$cell arc from $input has [llength $tables] $kind tables"
    }
    return [libread::table [lindex $tables 0]]
}

# one table entry, in ps, at a grid point
proc arc_entry {library cell input kind slew load} {
    set table [arc_table $library $cell $input $kind]
    set i [lsearch -real [dict get $table index_1] $slew]
    set j [lsearch -real [dict get $table index_2] $load]
    if {$i < 0 || $j < 0} {
        error "$slew ns and $load pF are not a grid point of $cell's $kind"
    }
    return [expr {1000.0 * [lindex [dict get $table values] $i $j]}]
}

proc near {value other bound} {
    return [expr {abs($value - $other) <= $bound * abs($other)}]
}

# Liberty

test liberty_functions {each gate's output has its function at both corners} -body {
    set result {}
    foreach corner $corners {
        foreach cell $gates {
            set pin [libread::pin [libread::cell [library $corner] $cell] Y]
            lappend result [expr {[libread::attribute $pin function] eq [dict get [cells::get $cell] outputs Y]}]
        }
    }
    set result
} -result {1 1 1 1}

test liberty_arcs {each input has one negative unate arc to Y at both corners, and there are no others} -body {
    set result {}
    foreach corner $corners {
        foreach cell $gates {
            set groups [libread::timing [libread::pin [libread::cell [library $corner] $cell] Y]]
            set arcs [lmap group $groups {
                list [string trim [libread::attribute $group related_pin] \"] [libread::attribute $group timing_sense] \
                    [libread::attribute $group timing_type]
            }]
            lappend result $cell [lsort $arcs]
        }
    }
    lsort -unique [lmap {cell arcs} $result {list $cell $arcs}]
} -result {{rb_aoi21_1 {{A1 negative_unate combinational} {A2 negative_unate combinational} {B negative_unate combinational}}} {rb_nand2_1 {{A negative_unate combinational} {B negative_unate combinational}}}}

# folder name of a side state, as the characteriser names its runs
proc side_name {side} {
    if {[llength $side] == 0} {
        return only
    }
    return [join [lmap {pin level} $side {string cat $pin $level}] _]
}

# Every delay entry is the largest of the side states' runs at that point,
# and the transition entry is that same run's slew. The runs are the
# characteriser's own, read from their folders beside the Liberty; the
# entries are printed to six figures, hence the bound of 1e-5.
test liberty_slowest_side_state {every delay entry is the slowest side state's run, and every transition entry is that run's slew} -body {
    set result {}
    foreach corner $corners {
        set folder [file join [file dirname [file dirname [liberty_path $corner]]] char $corner]
        foreach cell $gates {
            set entry [cells::get $cell]
            set checked 0
            set wrong {}
            foreach arc [cells::arcs $cell] {
                set input [dict get $arc input]
                set tables {}
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    dict set tables $kind [dict get [arc_table [library $corner] $cell $input $kind] values]
                }
                set first [expr {[cells::evaluate [dict get $arc function] [dict get $entry inputs] \
                    [dict merge [lindex [dict get $arc states] 0] [list $input 1]]] ? "rise" : "fall"}]
                for {set i 0} {$i < [llength $char::slews]} {incr i} {
                    for {set j 0} {$j < [llength $char::loads]} {incr j} {
                        set slowest {}
                        foreach side [dict get $arc states] {
                            set log [read_text [file join $folder $cell ${input}_Y [side_name $side] s${i}_l${j} run.log]]
                            set run [ngs::figures $log {delay1 delay2 slew1 slew2} $folder]
                            foreach edge [list $first [expr {$first eq "rise" ? "fall" : "rise"}]] number {1 2} {
                                set delay [expr {1e9 * [dict get $run delay$number]}]
                                if {![dict exists $slowest $edge] || $delay > [lindex [dict get $slowest $edge] 0]} {
                                    dict set slowest $edge [list $delay [expr {1e9 * [dict get $run slew$number]}]]
                                }
                            }
                        }
                        foreach edge {rise fall} {
                            lassign [dict get $slowest $edge] delay slew
                            set table_delay [lindex [dict get $tables cell_$edge] $i $j]
                            set table_slew [lindex [dict get $tables ${edge}_transition] $i $j]
                            if {![near $table_delay $delay 1e-5] || ![near $table_slew $slew 1e-5]} {
                                lappend wrong [list $corner $input $edge $i $j]
                            }
                            incr checked
                        }
                    }
                }
            }
            lappend result $cell $checked $wrong
        }
    }
    set result
} -result {rb_nand2_1 288 {} rb_aoi21_1 432 {} rb_nand2_1 288 {} rb_aoi21_1 432 {}}

test liberty_leakage_states {each gate has a leakage group for every input vector, with its when, and their mean as cell_leakage_power} -body {
    set result {}
    foreach corner $corners {
        foreach cell $gates {
            set group [libread::cell [library $corner] $cell]
            set whens {}
            set values {}
            foreach leakage [libread::children $group leakage_power] {
                lappend whens [libread::attribute $leakage when]
                lappend values [libread::attribute $leakage value]
            }
            set expected [lmap vector [cells::vectors [dict get [cells::get $cell] inputs]] {cells::when $cell $vector}]
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            lappend result [llength $whens] [expr {[lsort $whens] eq [lsort $expected]}] \
                [expr {[tcl::mathfunc::min {*}$values] > 0}] [near [libread::attribute $group cell_leakage_power] $mean 1e-5]
        }
    }
    set result
} -result {4 1 1 1 8 1 1 1 4 1 1 1 8 1 1 1}

# OpenSTA's Liberty reader, as OpenROAD holds it: the warning and error lines
# it prints, failing when it crashes or does not finish
proc sta_read {liberty} {
    set folder [file join $::scratch sta [incr ::sta_runs]]
    write_text $folder/read.tcl "read_liberty $liberty\nputs \"gates: read done\"\n"
    catch {exec openroad -no_init -exit $folder/read.tcl 2>@1} output
    if {![regexp -line {^gates: read done$} $output]} {
        error "OpenROAD did not finish reading [file tail $liberty]: [string range $output end-300 end]"
    }
    return [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
}
set sta_runs 0

test liberty_opensta {OpenSTA reads both Liberty files without a warning} -body {
    lmap corner $corners {sta_read [liberty_path $corner]}
} -result {{} {}}

test opensta_warning_seen {a Liberty whose when names a pin the cell lacks gives its warning} -body {
    sta_read [file join $cases when_unknown_pin.lib]
} -match glob -result {{*WARNING STA-1130*when references unknown port C*}}

test opensta_garbled {a Liberty that OpenSTA can't read fails} -body {
    sta_read [file join $cases unbalanced.lib]
} -returnCodes error -match glob -result {OpenROAD did not finish reading unbalanced.lib*}

# Verilog models

# Every input vector through a model in Icarus, against cells::evaluate;
# returns the count of vectors and the mismatches. Each vector is held for
# 10 ns, past every specify delay of the model.
proc model_vectors {cell model} {
    set entry [cells::get $cell]
    set inputs [dict get $entry inputs]
    lassign [dict get $entry outputs] output function
    set vectors [cells::vectors $inputs]
    set lines [list "`timescale 1ns/1ps" "module bench;" "  reg [join $inputs {, }];" "  wire $output;"]
    lappend lines "  $cell dut ([join [lmap pin [concat $inputs [list $output]] {string cat . $pin ( $pin )}] {, }]);"
    lappend lines "  initial begin"
    foreach vector $vectors {
        set assigns [lmap {pin level} $vector {string cat "$pin = 1'b$level;"}]
        lappend lines "    [join $assigns { }] #10 \$display(\"vector [join [lmap {pin level} $vector {string cat $pin = $level}]] $output=%b\", $output);"
    }
    lappend lines "  end" "endmodule"
    set folder [file join $::scratch verilog $cell.[incr ::model_runs]]
    write_text $folder/bench.v [join $lines \n]
    exec iverilog -gspecify -o $folder/bench.vvp $folder/bench.v $model 2>@1
    set printed [exec vvp -n $folder/bench.vvp]

    set count 0
    set mismatches {}
    foreach vector $vectors {
        set pattern "(?n)^vector [join [lmap {pin level} $vector {string cat $pin = $level}]] $output=(\\S+)$"
        if {![regexp $pattern $printed -> value]} {
            error "$cell: no output printed for $vector"
        }
        if {$value ne [cells::evaluate $function $inputs $vector]} {
            lappend mismatches [list $vector $value]
        }
        incr count
    }
    return [list $count $mismatches]
}
set model_runs 0

test models_every_vector {in Icarus, each gate's model gives the output of cells::evaluate for every input vector} -body {
    lmap cell $gates {model_vectors $cell [built_file $root build/verilog/$cell.v char]}
} -result {{4 {}} {8 {}}}

test model_wrong_function {a model with a wrong function shows its mismatches} -body {
    model_vectors rb_nand2_1 [file join $cases rb_nand2_1_and.v]
} -result {4 {{{A 0 B 0} 0} {{A 0 B 1} 0} {{A 1 B 0} 0} {{A 1 B 1} 1}}}

test model_garbled {a model that Icarus can't compile fails} -body {
    model_vectors rb_nand2_1 [file join $cases rb_nand2_1_garbled.v]
} -returnCodes error -match glob -result {*syntax error*}

# Delay cross-check

# The bench and the characteriser's deck simulate the same extracted netlist
# with the same models, ramp and 10 ps maximum step, and agreed within 0.01 ps
# on stand-in netlists. The bound of 1% leaves room for another time-step
# history. At the benches' points the Liberty entries of the other inputs
# and of the other edge, and the fastest side state, lie over twice that from
# the checked entry (test delay_entries_apart), so a table taken from any of
# them fails. The aoi21's other slow side state (A1 low, A2 high) lies within
# 2% of the slowest, so only tests/gates.test liberty_slowest_side_state
# tells those two apart.
set delay_bound 0.01

# a bench's point, from its .param line, in ns and pF
proc bench_point {path} {
    set text [read_text $path]
    if {![regexp -line {^\.param slew=([0-9.]+)n load=([0-9.]+)f$} $text -> slew load]} {
        error "[file tail $path] has no .param line of slew and load"
    }
    return [list $slew [expr {$load / 1000.0}]]
}

proc netlist {cell} {
    return [built_file $::root build/extracted/$cell.spice build/extracted/$cell.spice]
}

# an instance line with each port of the cell on the node that nodes gives it
proc instance_line {name cell nodes} {
    set line [list $name]
    foreach port [char::ports [netlist $cell] $cell] {
        if {![dict exists $nodes $port]} {
            error "port $port of $cell has no node in the bench"
        }
        lappend line [dict get $nodes $port]
    }
    lappend line $cell
    return [join $line]
}

# a bench of benches/ at the typical corner with its placeholders replaced; each run is kept
proc run_bench {bench cell lines names} {
    if {[dict exists $::bench_runs $bench]} {
        return [dict get $::bench_runs $bench]
    }
    set body [split [ngs::body [read_text [file join $::root benches $bench]]] \n]
    foreach {placeholder line} $lines {
        set index [lsearch -exact $body $placeholder]
        if {$index < 0} {
            error "benches/$bench has no line $placeholder"
        }
        set body [lreplace $body $index $index $line]
    }
    set deck "* $bench on $cell\n[ngs::header typ_1p20V_25C]\n.include [netlist $cell]\n[join $body \n]\n.end"
    set folder [file join $::scratch [file rootname $bench]]
    set figures [ngs::figures [ngs::run $folder $deck] $names $folder]
    dict set ::bench_runs $bench $figures
    puts "gates.test: $bench gave [join [lmap {name value} $figures {format "%s %.2f ps" $name [expr {$value * 1e12}]}] {, }]"
    return $figures
}
set bench_runs {}

proc nand2_bench {} {
    set line [instance_line xdut rb_nand2_1 {A a B b Y y VDD vdd VSS vss}]
    set figures [run_bench nand2_delay.sp rb_nand2_1 [list INSTANCE $line] rise_delay]
    return [expr {1e12 * [dict get $figures rise_delay]}]
}

# the aoi21 bench's delay in each side state, and the slowest
proc aoi21_bench {} {
    set lines {}
    set names {}
    foreach state {00 01 10} {
        lassign [split $state ""] a1 a2
        set nodes [list A1 [expr {$a1 ? "high" : "low"}] A2 [expr {$a2 ? "high" : "low"}] B b Y y$state VDD vdd VSS vss]
        lappend lines INSTANCE_$state [instance_line x$state rb_aoi21_1 $nodes]
        lappend names rise_delay_$state
    }
    set figures [run_bench aoi21_delay.sp rb_aoi21_1 $lines $names]
    set delays [lmap name $names {expr {1e12 * [dict get $figures $name]}}]
    return [list $delays [tcl::mathfunc::max {*}$delays]]
}

test nand2_delay_bench {rb_nand2_1's B to Y rise delay from benches/nand2_delay.sp equals the typical Liberty entry within 1%} -body {
    lassign [bench_point [file join $root benches nand2_delay.sp]] slew load
    set table [arc_entry [library typ_1p20V_25C] rb_nand2_1 B cell_rise $slew $load]
    set bench [nand2_bench]
    puts [format "gates.test: rb_nand2_1 B to Y rise at %s ns, %s pF: bench %.2f ps, Liberty %.2f ps" $slew $load $bench $table]
    near $table $bench $delay_bound
} -result 1

test aoi21_delay_bench {rb_aoi21_1's B to Y rise delay in its slowest side state from benches/aoi21_delay.sp equals the typical Liberty entry within 1%} -body {
    lassign [bench_point [file join $root benches aoi21_delay.sp]] slew load
    set table [arc_entry [library typ_1p20V_25C] rb_aoi21_1 B cell_rise $slew $load]
    lassign [aoi21_bench] delays slowest
    puts [format "gates.test: rb_aoi21_1 B to Y rise at %s ns, %s pF: bench %.2f ps (side states 00 01 10: %s), Liberty %.2f ps" \
        $slew $load $slowest [join [lmap delay $delays {format %.2f $delay}] " "] $table]
    near $table $slowest $delay_bound
} -result 1

test delay_entries_apart {at each bench's point, the other inputs' and the other edge's entries, and the fastest side state, lie over twice the bound away} -body {
    set library [library typ_1p20V_25C]
    lassign [bench_point [file join $root benches nand2_delay.sp]] slew load
    set checked [arc_entry $library rb_nand2_1 B cell_rise $slew $load]
    set others [list [arc_entry $library rb_nand2_1 A cell_rise $slew $load] [arc_entry $library rb_nand2_1 B cell_fall $slew $load]]

    lassign [bench_point [file join $root benches aoi21_delay.sp]] slew load
    set aoi21 [arc_entry $library rb_aoi21_1 B cell_rise $slew $load]
    lassign [aoi21_bench] delays slowest
    set aoi21_others [concat [lmap input {A1 A2} {arc_entry $library rb_aoi21_1 $input cell_rise $slew $load}] \
        [list [arc_entry $library rb_aoi21_1 B cell_fall $slew $load] [tcl::mathfunc::min {*}$delays]]]

    set result {}
    foreach {value values} [list $checked $others $aoi21 $aoi21_others] {
        foreach other $values {
            puts [format "gates.test: %.2f ps against %.2f ps, %.1f%% apart" $other $value [expr {100.0 * abs($other - $value) / $value}]]
            lappend result [expr {abs($other - $value) > 2 * $delay_bound * $value}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test bench_point_missing {a bench without its .param line of slew and load fails} -body {
    bench_point [file join $cases no_point.sp]
} -returnCodes error -result {no_point.sp has no .param line of slew and load}

file delete -force $scratch
cleanupTests
