# rowbase block proof

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block platform.tcl]
source [file join $root block results.tcl]

# Every input vector is simulated up to 16 input bits. Wider inputs get as
# many random vectors, drawn from a fixed seed.
set exhaustive_bits 16
set random_count 65536
set random_seed 24

# Port names that Icarus Verilog 13 refuses with -g2005 although Yosys reads
# them, found by compiling a module with each keyword of Verilog, SystemVerilog
# and Verilog-AMS as a port name. Most are Verilog keywords that Yosys leaves
# free; bool, logic, wone and wreal are Icarus's own.
set icarus_keywords {
    bool cell cmos config deassign design disable edge endconfig endprimitive endtable event force forever fork
    highz0 highz1 incdir include instance join large liblist library logic macromodule medium nmos
    noshowcancelled pmos primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos
    realtime release rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled small strong0 strong1 table time
    tranif0 tranif1 tri0 tri1 trireg unsigned use uwire vectored wait weak0 weak1 wone wreal
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a program and give its exit status and output, stderr included. A
# program that can't be started gives status -1.
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# give the last ERROR line of a tool's output, or its last line
proc last_error {output} {
    set lines [split [string trim $output] \n]
    set errors [lsearch -all -inline -regexp $lines {ERROR|[Ee]rror}]
    return [string trim [lindex [expr {[llength $errors] ? $errors : $lines}] end]]
}

# Give the files of a platform's model key, each pattern expanded. Stop on
# a pattern that matches nothing or a file that can't be read.
proc model_files {platform key} {
    set files {}
    foreach pattern [dict get $platform $key] {
        if {[regexp {[*?\[]} $pattern]} {
            set found [lsort [glob -nocomplain -- $pattern]]
            if {[llength $found] == 0} {
                stop "no file matches $pattern, $key of the platform file [dict get $platform path]"
            }
        } else {
            set found [list $pattern]
        }
        foreach path $found {
            if {![file readable $path]} {
                stop "cannot read $path, $key of the platform file [dict get $platform path]"
            }
            lappend files $path
        }
    }
    return $files
}

# give module names for a message
proc module_names {modules} {
    return [expr {[llength $modules] ? [join [lsort $modules] {, }] : "none"}]
}

# Give a path in double quotes for a Yosys script, which splits words at
# spaces. Stop on a path that holds a double quote itself.
proc script_path {path} {
    if {[string first \" $path] >= 0} {
        stop "the path $path has a double quote, which a Yosys script can't hold"
    }
    return "\"$path\""
}

# give the Yosys command that reads one model file into the proof
proc model_command {path} {
    switch -- [file extension $path] {
        .lib {return "read_liberty -ignore_miss_func [script_path $path]"}
        .v {return "read_verilog [script_path $path]"}
    }
    stop "$path is neither a Liberty (.lib) nor a Verilog (.v) model"
}

# Read the ports of module top of the RTL and give them in their order as a
# list of {direction name width}. Stop on a top module that the RTL lacks and
# on a design that the bench can't drive: registers, an inout port, no input
# or no output.
proc design_ports {rtl top out} {
    set script [lmap path $rtl {set path "read_verilog -noblackbox [script_path $path]"}]
    lappend script "tee -q -o [script_path $out/modules.txt] ls" "hierarchy -check -top $top" "proc" "flatten" \
        "tee -q -o [script_path $out/ports.txt] portlist $top" "tee -q -o [script_path $out/cells.txt] stat" \
        "tee -q -o [script_path $out/clocks.txt] select -list t:* %ci1:+\[CLK,C,EN,E\] i:* %i"
    write_text $out/ports.ys "[join $script \n]\n"
    file delete $out/modules.txt $out/ports.txt $out/cells.txt $out/clocks.txt
    lassign [run yosys -q -s $out/ports.ys] status output

    # name a missing top module before Yosys's own error
    if {[file exists $out/modules.txt]} {
        set modules [lmap line [lrange [split [string trim [read_text $out/modules.txt]] \n] 1 end] {
            string trimleft [string trim $line] \\
        }]
        if {$top ni $modules} {
            stop "RB_TOP is '$top', and the RTL has no module $top (it has [module_names $modules])"
        }
    }
    if {$status != 0} {
        stop "the ports of $top could not be read: [last_error $output]"
    }
    foreach file {ports cells clocks} {
        if {![file exists $out/$file.txt]} {
            stop "the ports of $top could not be read: Yosys wrote no $out/$file.txt"
        }
    }

    # the ports
    set ports {}
    foreach line [split [string trim [read_text $out/ports.txt]] \n] {
        if {$line eq "module $top"} {
            continue
        }
        if {![regexp {^(input|output|inout) \[(\d+):(\d+)\] (\S+)$} $line -> direction left right name]} {
            stop "the port list of $top has a line that does not parse: '$line'"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            stop "$top has port '$name', which the bench can't name"
        }
        if {$name in $::icarus_keywords} {
            stop "$top has port '$name', which Icarus Verilog reads as a keyword even with -g2005, so the\
                simulation can't compile; rename the port"
        }
        lappend ports [list $direction $name [expr {abs($left - $right) + 1}]]
    }

    # the designs that the bench can't drive
    set inouts [lmap port $ports {expr {[lindex $port 0] eq "inout" ? [lindex $port 1] : [continue]}}]
    if {[llength $inouts] > 0} {
        stop "$top has inout port [join $inouts {, }], and the bench drives inputs and compares outputs only"
    }
    set registers {}
    foreach {- count type} [regexp -all -inline -line {^\s+(\d+)\s+(\$\S+)$} [read_text $out/cells.txt]] {
        if {[regexp -nocase {dff|latch|^\$_?sr|^\$mem|^\$_?ff_?$|^\$fsm$} $type]} {
            lappend registers "$type ($count)"
        }
    }
    if {[llength $registers] > 0} {
        set clocks [lsort -unique [lmap line [split [string trim [read_text $out/clocks.txt]] \n] {
            lindex [split $line /] end
        }]]
        set clocked [expr {[llength $clocks] ? ", clocked by [join $clocks {, }]" : ""}]
        stop "$top holds registers, [join $registers {, }]$clocked, and the proof takes combinational logic only"
    }
    foreach direction {input output} {
        if {[lsearch -index 0 $ports $direction] < 0} {
            stop "$top has no $direction port"
        }
    }
    return $ports
}

# give the ports of one direction
proc ports_of {ports direction} {
    return [lsearch -all -inline -index 0 $ports $direction]
}

# give the input bits of a port list
proc input_width {ports} {
    set width 0
    foreach port [ports_of $ports input] {
        incr width [lindex $port 2]
    }
    return $width
}

# give every vector of width bits in order, as binary strings
proc exhaustive_vectors {width} {
    set vectors {}
    for {set index 0} {$index < (1 << $width)} {incr index} {
        lappend vectors [format %0*b $width $index]
    }
    return $vectors
}

# Give count random vectors of width bits as binary strings. Each 32 bits
# are the upper half of a 64-bit linear congruential step (Knuth's MMIX
# constants), so the vectors depend on the seed alone.
proc random_vectors {width count seed} {
    set state $seed
    set words [expr {($width + 31) / 32}]
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        set bits ""
        for {set word 0} {$word < $words} {incr word} {
            set state [expr {($state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
            append bits [format %032b [expr {$state >> 32}]]
        }
        lappend vectors [string range $bits 0 $width-1]
    }
    return $vectors
}

# write the vectors one a line, for $readmemb
proc write_vectors {path vectors} {
    set handle [open $path w]
    foreach vector $vectors {
        puts $handle $vector
    }
    close $handle
}

# Give a testbench that applies each vector of the file in order to the
# inputs of top and prints the inputs and outputs once they have settled
proc bench_text {top ports count vectors_file} {
    if {[regexp {["\\]} $vectors_file]} {
        stop "the vector file $vectors_file has a quote or backslash in its path"
    }
    set width [input_width $ports]
    set declarations {}
    set connections {}
    set formats {}
    set values {}

    # inputs, sliced from the vector in port order
    set high [expr {$width - 1}]
    foreach port [ports_of $ports input] {
        lassign $port - name bits
        set low [expr {$high - $bits + 1}]
        lappend connections ".$name\(bench_stimulus\[$high:$low\])"
        lappend formats "$name=%b"
        lappend values "bench_stimulus\[$high:$low\]"
        set high [expr {$low - 1}]
    }

    # outputs, each on a wire of its own
    foreach port [ports_of $ports output] {
        lassign $port - name bits
        lappend declarations "    wire \[[expr {$bits - 1}]:0\] out_$name;"
        lappend connections ".$name\(out_$name\)"
        lappend formats "$name=%b"
        lappend values out_$name
    }

    set format "vector %0d in [join [lrange $formats 0 [llength [ports_of $ports input]]-1]] out\
        [join [lrange $formats [llength [ports_of $ports input]] end]]"
    return [string map [list @TOP@ $top @HIGH@ [expr {$width - 1}] @LAST@ [expr {$count - 1}] @COUNT@ $count \
        @FILE@ $vectors_file @WIRES@ [join $declarations \n] @PORTS@ [join $connections {, }] \
        @FORMAT@ $format @VALUES@ [join $values {, }]] {// @TOP@ proof testbench, generated by block/prove.tcl; do not edit
`timescale 1ns/1ps

module rb_prove_bench;
    reg [@HIGH@:0] bench_vectors [0:@LAST@];
    reg [@HIGH@:0] bench_stimulus;
    integer bench_index;
@WIRES@

    @TOP@ dut (@PORTS@);

    // apply each vector and print the ports once they have settled
    initial begin
        $readmemb("@FILE@", bench_vectors);
        for (bench_index = 0; bench_index < @COUNT@; bench_index = bench_index + 1) begin
            bench_stimulus = bench_vectors[bench_index];
            #10;
            $display("@FORMAT@", bench_index, @VALUES@);
        end
        $finish;
    end
endmodule
}]
}

# Prove the netlist equal to the RTL with a miter that SAT must show can
# never trigger. Give "" on a proof, else the reason, which names the
# counterexample when SAT found one.
proc sat_proof {rtl mapped models top out} {
    set script [lmap path $rtl {set path "read_verilog [script_path $path]"}]
    lappend script "rename $top gold"
    foreach model $models {
        lappend script [model_command $model]
    }
    lappend script "read_verilog [script_path $mapped]" "rename $top gate" "hierarchy -check" "proc" "flatten" \
        "miter -equiv -flatten -make_outputs gold gate miter" "hierarchy -top miter" \
        "sat -prove trigger 0 -show-inputs -show-outputs miter"
    write_text $out/proof.ys "[join $script \n]\n"
    file delete $out/proof.log
    lassign [run yosys -q -l $out/proof.log -s $out/proof.ys] status output
    if {$status != 0} {
        return "the SAT proof did not run: [last_error $output]"
    }
    if {![file exists $out/proof.log]} {
        return "the SAT proof wrote no log"
    }
    set log [read_text $out/proof.log]
    if {[regexp {SAT proof finished - no model found: SUCCESS!} $log]} {
        return ""
    }
    if {![regexp {SAT proof finished - model found: FAIL!} $log]} {
        return "the SAT proof gave no result (see $out/proof.log)"
    }

    # name the counterexample from the table of shown signals
    set values {}
    foreach {- signal bits} [regexp -all -inline -line {^\s+\\(\w+)\s+\S+\s+\S+\s+(\S+)$} $log] {
        dict set values $signal $bits
    }
    set inputs {}
    set differ {}
    dict for {signal bits} $values {
        if {[regexp {^in_(\w+)$} $signal -> port]} {
            lappend inputs "$port=$bits"
        } elseif {[regexp {^gold_(\w+)$} $signal -> port] && [dict exists $values gate_$port] &&
                [dict get $values gate_$port] ne $bits} {
            lappend differ "$port RTL $bits netlist [dict get $values gate_$port]"
        }
    }
    if {[llength $inputs] == 0 || [llength $differ] == 0} {
        return "the SAT proof failed without a readable counterexample (see $out/proof.log)"
    }
    return "SAT counterexample [join $inputs { }]: [join $differ {, }]"
}

# Simulate the bench on one design and give the lines it printed. Fail when
# Icarus can't compile or run it.
proc simulate {name bench files out} {
    set program $out/$name.vvp
    file delete $program
    lassign [run iverilog -g2005 -s rb_prove_bench -o $program $bench {*}$files] status output
    if {$status != 0} {
        return -code error "Icarus could not compile the $name: [last_error $output]"
    }
    lassign [run vvp -n $program] status output
    if {$status != 0} {
        return -code error "the $name simulation stopped with status $status: [last_error $output]"
    }
    write_text $out/$name.txt $output
    return [split $output \n]
}

# Give the vectors among printed lines, each as {number inputs outputs}
# with the ports as lists of name=value. Other lines are left out, so a
# garbled vector line shows as a missing vector.
proc printed_vectors {lines} {
    set vectors {}
    foreach line $lines {
        if {![string match "vector * in *" $line]} {
            continue
        }
        set words [split $line " "]
        set at [lsearch -exact $words out]
        if {$at < 0 || ![string is digit -strict [lindex $words 1]]} {
            continue
        }
        lappend vectors [list [lindex $words 1] [lrange $words 3 $at-1] [lrange $words $at+1 end]]
    }
    return $vectors
}

# Give the values of a list of name=value, or "" unless it names exactly
# the ports of names in order
proc port_values {pairs names} {
    if {[llength $pairs] != [llength $names]} {
        return ""
    }
    set values {}
    foreach pair $pairs name $names {
        if {![string match $name=* $pair]} {
            return ""
        }
        lappend values [string range $pair [string length $name]+1 end]
    }
    return $values
}

# give vector bits as name=value for the inputs
proc vector_inputs {ports vector} {
    set pairs {}
    set low 0
    foreach port [ports_of $ports input] {
        lassign $port - name bits
        lappend pairs "$name=[string range $vector $low [expr {$low + $bits - 1}]]"
        incr low $bits
    }
    return $pairs
}

# Hold the printed vectors to the applied ones: each vector once, in order,
# with every port printed. Give "" or the reason.
proc vector_order {name printed vectors ports} {
    if {[llength $printed] != [llength $vectors]} {
        return "the $name simulation gave [llength $printed] vectors, not [llength $vectors]"
    }
    set input_names [lmap port [ports_of $ports input] {lindex $port 1}]
    set output_names [lmap port [ports_of $ports output] {lindex $port 1}]
    set index 0
    foreach entry $printed vector $vectors {
        lassign $entry number inputs outputs
        if {$number != $index} {
            return "the $name simulation printed vector $number where vector $index was due"
        }
        set values [port_values $inputs $input_names]
        if {$values eq "" || [port_values $outputs $output_names] eq ""} {
            return "the $name simulation printed vector $index as '[join $inputs]' and '[join $outputs]',\
                not the ports [join $input_names] and [join $output_names]"
        }
        if {[join $values ""] ne $vector} {
            return "the $name simulation printed [join $inputs] as vector $index, which is\
                [join [vector_inputs $ports $vector]]"
        }
        incr index
    }
    return ""
}

# Compare the netlist's outputs with the RTL's, which must be 0 or 1, and
# give {mismatches first failure}
proc compare_outputs {reference netlist} {
    set mismatches 0
    set first ""
    foreach entry $reference vector $netlist {
        lassign $entry - inputs expected
        set outputs [lindex $vector 2]
        foreach pair $expected {
            if {![regexp {=[01]+$} $pair]} {
                return [list $mismatches $first "the RTL gives an unknown output at [join $inputs]: [join $expected]"]
            }
        }
        if {$outputs ne $expected} {
            incr mismatches
            if {$first eq ""} {
                set first "[join $inputs]: RTL [join $expected], netlist [join $outputs]"
            }
        }
    }
    return [list $mismatches $first ""]
}

# Simulate the vectors on the RTL and on the netlist with the cell models,
# and give the count of mismatching vectors ("" when the simulations did not
# give every vector) and the reasons for a failure
proc simulation {rtl mapped models bench vectors ports out} {
    set failures {}
    foreach {name files} [list RTL $rtl netlist [list $mapped {*}$models]] {
        if {[catch {simulate $name $bench $files $out} lines]} {
            lappend failures $lines
            continue
        }
        set vectors_of($name) [printed_vectors $lines]
        set order [vector_order $name $vectors_of($name) $vectors $ports]
        if {$order ne ""} {
            lappend failures $order
        }
    }
    if {[llength $failures] > 0} {
        puts "prove: simulation did not give every vector"
        return [list "" $failures]
    }

    lassign [compare_outputs $vectors_of(RTL) $vectors_of(netlist)] mismatches first failure
    if {$failure ne ""} {
        return [list "" [list $failure]]
    }
    puts "prove: simulation [llength $vectors] vectors, $mismatches mismatches"
    if {$mismatches > 0} {
        lappend failures "simulation found $mismatches mismatching vectors, the first at $first"
    }
    return [list $mismatches $failures]
}

proc main {} {
    set mapped [setting RB_MAPPED build/block/mapped.v]
    set out [file normalize [setting RB_PROVE_OUT build/block/prove]]

    # Remove an earlier run's verdict before any check, so that a run that
    # stops leaves none behind.
    file delete $out/prove.results
    set platform [read_platform [setting RB_PLATFORM rowbase] {sat_models sim_models}]

    # check the settings and the inputs
    set top [design_top]
    set rtl [design_rtl]
    foreach path [list {*}$rtl $mapped] {
        if {![file readable $path]} {
            stop "cannot read $path"
        }
    }
    set sat_models [model_files $platform sat_models]
    foreach path $sat_models {
        model_command $path
    }
    set sim_models [model_files $platform sim_models]
    file mkdir $out
    puts "prove: $mapped against [join $rtl {, }], with the models of platform [dict get $platform name]"

    # read the ports and choose the vectors
    set ports [design_ports $rtl $top $out]
    set width [input_width $ports]
    if {$width <= $::exhaustive_bits} {
        set stimulus exhaustive
        set seed none
        set vectors [exhaustive_vectors $width]
    } else {
        set stimulus random
        set seed $::random_seed
        set vectors [random_vectors $width $::random_count $seed]
    }
    puts "prove: $top has [llength [ports_of $ports input]] inputs of $width bits and\
        [llength [ports_of $ports output]] outputs, so [llength $vectors] $stimulus vectors"

    # prove by SAT
    set start [clock milliseconds]
    set failures {}
    set reason [sat_proof $rtl $mapped $sat_models $top $out]
    if {$reason eq ""} {
        set sat passed
        puts "prove: SAT proof passed, no input vector sets the miter's trigger"
    } else {
        set sat failed
        puts "prove: SAT proof failed"
        lappend failures $reason
    }
    puts "prove: SAT proof took [expr {[clock milliseconds] - $start}] ms"

    # simulate the vectors
    set start [clock milliseconds]
    write_vectors $out/vectors.txt $vectors
    write_text $out/bench.v [bench_text $top $ports [llength $vectors] $out/vectors.txt]
    lassign [simulation $rtl $mapped $sim_models $out/bench.v $vectors $ports $out] mismatches reasons
    lappend failures {*}$reasons
    puts "prove: simulation took [expr {[clock milliseconds] - $start}] ms"

    # record the verdict
    set verdict [expr {[llength $failures] ? "fail" : "pass"}]
    write_results $out/prove.results block/prove.tcl [dict create top $top platform [dict get $platform name] \
        rtl $rtl netlist $mapped sat $sat input_bits $width vectors [llength $vectors] stimulus $stimulus \
        seed $seed mismatches [expr {$mismatches eq "" ? "unknown" : $mismatches}] verdict $verdict]
    if {[llength $failures] > 0} {
        stop "FAIL: [join $failures {; }]"
    }
    set described [expr {$stimulus eq "exhaustive" ? "all [llength $vectors] input vectors" :
        "[llength $vectors] random input vectors (seed $seed)"}]
    puts "prove: PASS: the netlist equals the RTL by SAT proof and on $described"
}

# report any error as the last prove line
if {[info exists argv0] && [file tail $argv0] eq "prove.tcl"} {
    run_main "prove: "
}
