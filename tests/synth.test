# block mapping and proof

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests built.tcl]
source [file join $root tests platform_copy.tcl]
set cases [file join $root tests cases synth]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_synth.[pid]]

# Run a command from the project root with some settings replaced, and give
# its exit status and output
proc run_with {settings args} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# lines of an output that begin with prefix
proc lines_of {output prefix} {
    return [lsearch -all -inline -regexp [split $output \n] "^$prefix"]
}

# the built typical Liberty and the folder of the built models
proc liberty {} {
    return [built_file $::root build/lib/rowbase_typ_1p20V_25C.lib char]
}

proc models {} {
    set folder [file dirname [built_file $::root build/verilog/rb_inv_1.v char]]
    foreach path [glob -directory $folder *.v] {
        built_file $::root build/verilog/[file tail $path] char
    }
    return $folder
}

# Write a copy of the rowbase platform that reads the built files, with the
# set lines of the keys in changes replaced; give its path
proc platform_file {name {changes {}}} {
    set handle [open [file join $::root block platform rowbase.tcl] r]
    set text [read $handle]
    close $handle
    set changes [dict merge $::built_views $changes]
    dict for {key value} $changes {
        set line [list set $key $value]
        if {![regsub [format {\nset %s (\{[^\}]*\}|[^\n]*)\n} $key] $text "\n[string map {\\ \\\\ & \\&} $line]\n" text]} {
            error "rowbase.tcl has no set line for $key"
        }
    }
    set path [file join $::scratch platform $name.tcl]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the design of the built netlist, given to every run so that the settings
# of a calling make don't reach the tests
proc design {} {
    return [list RB_TOP rb_block RB_RTL block/rtl/comparator_parity.v RB_PLATFORM $::scratch/platform/built.tcl]
}

# map an RTL into the scratch folder; give the status and the synth lines
proc synth {settings} {
    set settings [dict merge [design] [list RB_MAPPED $::scratch/mapped.v] $settings]
    lassign [run_with $settings yosys -q -c block/synth.tcl] status output
    puts "synth.test: [join [lines_of $output synth:] "\nsynth.test: "]"
    return [list $status [lines_of $output synth:] [lines_of $output {.*ERROR: }]]
}

# check one mapped netlist; give the status, the last check line and Yosys's errors
proc check {netlist {liberty ""}} {
    if {$liberty eq ""} {
        set liberty [liberty]
    }
    lassign [run_with [list RB_ROOT $::root RB_MAPPED $netlist RB_LIBERTY $liberty] \
        yosys -q -c [file join $::cases check_driver.tcl]] status output
    return [list $status [lindex [lines_of $output check:] end] [lines_of $output {.*ERROR: }]]
}

# prove one mapped netlist against the RTL; give the status and the prove lines
proc prove {settings} {
    set settings [dict merge [design] [list RB_PROVE_OUT $::scratch/prove] $settings]
    lassign [run_with $settings [info nameofexecutable] block/prove.tcl] status output
    set lines [lines_of $output prove:]
    puts "synth.test: [join $lines "\nsynth.test: "]"
    return [list $status [lsearch -all -inline -not -regexp $lines { took \d+ ms$}]]
}

# give a result file as a dict
proc results {path} {
    set handle [open $path r]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $handle]] \n] #*]
    close $handle
    set results {}
    foreach line $lines {
        dict set results [lindex [split $line] 0] [join [lrange [split $line] 1 end]]
    }
    return $results
}

# the procs of the proof, in an interpreter of their own
set proof [interp create]
$proof eval [list source [file join $root block prove.tcl]]

file delete -force $scratch
file mkdir $scratch

# the views that a platform of the built files reads
set built_views [list libraries [list typ_1p20V_25C [liberty]] sat_models [models]/*.v sim_models [models]/*.v]
platform_file built

# the built netlist

test mapped_cells {the built netlist holds only rowbase logic and tie cells} -body {
    lassign [check [built_file $root build/block/mapped.v synth]] status line
    puts "synth.test: $line"
    set types [lmap {type count} [lindex $line 1] {set type}]
    list $status [lindex $line 0] [lsort -unique [lmap type $types {
        expr {$type in {rb_inv_1 rb_inv_4 rb_buf_2 rb_nand2_1 rb_aoi21_1 rb_tiehi rb_tielo}}
    }]]
} -result {0 check: 1}

test mapped_proven {the built netlist equals the RTL by SAT proof and on all 65,536 input vectors} -body {
    lassign [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth]]] status lines
    list $status [lrange $lines 1 end]
} -result {0 {{prove: rb_block has 2 inputs of 16 bits and 5 outputs, so 65536 exhaustive vectors} {prove: SAT proof passed, no input vector sets the miter's trigger} {prove: simulation 65536 vectors, 0 mismatches} {prove: PASS: the netlist equals the RTL by SAT proof and on all 65536 input vectors}}}

test kit_mapped_proven {the built kit netlist equals the RTL on the kit's platform} -body {
    lassign [prove [list RB_PLATFORM sg13g2 RB_MAPPED [built_file $root build/kit_block/mapped.v build/kit_block/mapped.v] \
        RB_PROVE_OUT $scratch/kit_prove]] status lines
    list $status [lrange $lines 1 end]
} -result {0 {{prove: rb_block has 2 inputs of 16 bits and 5 outputs, so 65536 exhaustive vectors} {prove: SAT proof passed, no input vector sets the miter's trigger} {prove: simulation 65536 vectors, 0 mismatches} {prove: PASS: the netlist equals the RTL by SAT proof and on all 65536 input vectors}}}

test mapped_header {the built netlist names its generator in its first line} -body {
    set handle [open [built_file $root build/block/mapped.v synth] r]
    gets $handle line
    close $handle
    set line
} -result {// rb_block mapped netlist, generated by block/synth.tcl from comparator_parity.v and rowbase_typ_1p20V_25C.lib; do not edit}

# the mapping script

test synth_again {mapping the RTL again gives the built netlist, with the cell counts and area} -body {
    lassign [synth {}] status lines
    set handle [open $scratch/mapped.v r]
    set fresh [read $handle]
    close $handle
    set handle [open [built_file $root build/block/mapped.v synth] r]
    set built [read $handle]
    close $handle
    list $status [expr {$fresh eq $built}] [llength [lsearch -all -regexp $lines {^synth: rb_\w+ +\d+$}]] \
        [regexp {^synth: \d+ cells, area [0-9.]+ um2 by stat -liberty$} [lindex $lines end-1]]
} -result {0 1 3 1}

test synth_results {the mapping writes its figures beside the netlist} -body {
    synth {}
    results $scratch/synth.results
} -result [list top rb_block platform built platform_file $scratch/platform/built.tcl \
    rtl block/rtl/comparator_parity.v liberty [liberty] cells 137 area 810.432000 \
    cell_rb_aoi21_1 12 cell_rb_inv_1 24 cell_rb_nand2_1 101]

test synth_stale_results {a failed mapping leaves no result file of an earlier run} -body {
    synth {}
    set before [file exists $scratch/synth.results]
    lassign [synth [list RB_RTL $cases/register.v]] status
    list $before $status [file exists $scratch/synth.results] [file exists $scratch/mapped.v]
} -result {1 1 0 0}

test synth_stale_missing_rtl {a mapping that stops on a missing RTL leaves no netlist or result file of an earlier run} -body {
    lassign [synth {}] first
    set before [list [file exists $scratch/mapped.v] [file exists $scratch/synth.results]]
    lassign [synth [list RB_RTL $scratch/none.v]] status lines
    list $first $before $status $lines [file exists $scratch/synth.results] [file exists $scratch/mapped.v]
} -result [list 0 {1 1} 1 [list "synth: cannot read $scratch/none.v"] 0 0]

test synth_two_files {an RTL in two files maps, and the header names both} -body {
    lassign [synth [list RB_TOP adder8 RB_RTL [list $root/tests/cases/adder8/full_adder.v $root/tests/cases/adder8/adder8.v]]] \
        status lines
    set handle [open $scratch/mapped.v r]
    gets $handle header
    close $handle
    list $status [lrange $lines 0 1] $header [dict get [results $scratch/synth.results] top]
} -result [list 0 [list "synth: reading $root/tests/cases/adder8/full_adder.v" "synth: reading $root/tests/cases/adder8/adder8.v"] \
    {// adder8 mapped netlist, generated by block/synth.tcl from full_adder.v, adder8.v and rowbase_typ_1p20V_25C.lib; do not edit} \
    adder8]

test synth_top_missing {a top module that the RTL lacks stops the mapping, naming the modules it has} -body {
    synth [list RB_TOP rb_blok]
} -result [list 1 [list "synth: reading block/rtl/comparator_parity.v" \
    "synth: RB_TOP is 'rb_blok', and the RTL has no module rb_blok (it has rb_block)"] {}]

test synth_top_not_a_name {a top that is no module name stops the mapping} -body {
    synth [list RB_TOP {rb block}]
} -result [list 1 [list "synth: RB_TOP is 'rb block', and it must be the name of a Verilog module"] {}]

test synth_constants {constant outputs get a tie cell for each bit} -body {
    lassign [synth [list RB_RTL $cases/constants.v]] status lines
    list $status [lsearch -all -inline -regexp $lines {rb_tie}]
} -result {0 {{synth: rb_tiehi        2} {synth: rb_tielo        1}}}

test synth_register {a register, which no rowbase cell maps, stops the mapping with Yosys's cell named} -body {
    lassign [synth [list RB_RTL $cases/register.v]] status lines
    list $status [lindex $lines end] [file exists $scratch/mapped.v]
} -result [list 1 "synth: $scratch/mapped.v.tmp holds cells that are not logic or tie cells of the Liberty: \$_DFF_P_ (1)" 0]

test synth_dont_use {the platform's don't-use list keeps the mapping off a cell} -body {
    set platform [platform_file no_aoi21 [list dont_use {rb_tap rb_fill_* rb_decap_* rb_tiehi rb_tielo rb_antenna rb_aoi21_1}]]
    lassign [synth [list RB_PLATFORM $platform]] status
    dict filter [results $scratch/synth.results] key cell_*
} -result {cell_rb_inv_1 35 cell_rb_nand2_1 119}

test synth_missing_liberty {a missing Liberty stops the mapping} -body {
    synth [list RB_PLATFORM [platform_file no_liberty [list libraries [list typ_1p20V_25C $scratch/none.lib]]]]
} -result [list 1 [list "synth: cannot read $scratch/none.lib"] {}]

test synth_missing_rtl {a missing RTL stops the mapping} -body {
    synth [list RB_RTL $scratch/none.v]
} -result [list 1 [list "synth: cannot read $scratch/none.v"] {}]

test synth_second_rtl_missing {a missing second RTL file stops the mapping before any work} -body {
    synth [list RB_RTL [list block/rtl/comparator_parity.v $scratch/none.v]]
} -result [list 1 [list "synth: cannot read $scratch/none.v"] {}]

test synth_garbled_rtl {an RTL that Yosys can't read stops the mapping with Yosys's error} -body {
    lassign [synth [list RB_RTL $cases/garbled.v]] status lines errors
    list $status $lines [llength $errors]
} -result [list 1 [list "synth: reading $cases/garbled.v"] 1]

test synth_platform_key_missing {a platform file without a key stops the mapping, naming the key} -body {
    synth [list RB_PLATFORM [platform_without_decap $root $scratch/no_decap.tcl]]
} -result [list 1 [list "synth: the platform file $scratch/no_decap.tcl has no decap"] {}]

test synth_platform_unknown {a platform name without a file stops the mapping} -body {
    synth [list RB_PLATFORM nokit]
} -result {1 {{synth: no platform named nokit in block/platform (there are rowbase, sg13g2)}} {}}

# tie cells of the platform, checked against the Liberty before any work

foreach {key good} {tie_high {rb_tiehi HI} tie_low {rb_tielo LO}} {
    set kind [string map {tie_ ""} $key]

    test tie_${kind}_no_cell "a platform $key naming a cell that the Liberty lacks stops the mapping" -body {
        set platform [platform_file ${key}_no_cell [list $key "rb_tiehx [lindex $good 1]"]]
        synth [list RB_PLATFORM $platform]
    } -result [list 1 [list "synth: $key of $scratch/platform/${key}_no_cell.tcl is 'rb_tiehx [lindex $good 1]',\
        and [liberty] has no cell rb_tiehx"] {}]

    test tie_${kind}_no_pin "a platform $key naming a pin that its cell lacks stops the mapping" -body {
        set platform [platform_file ${key}_no_pin [list $key "[lindex $good 0] Z"]]
        synth [list RB_PLATFORM $platform]
    } -result [list 1 [list "synth: $key of $scratch/platform/${key}_no_pin.tcl is '[lindex $good 0] Z', and\
        [lindex $good 0] has no output pin Z in [liberty]"] {}]

    test tie_${kind}_input_pin "a platform $key naming an input pin stops the mapping" -body {
        set platform [platform_file ${key}_input_pin [list $key {rb_inv_1 A}]]
        synth [list RB_PLATFORM $platform]
    } -result [list 1 [list "synth: $key of $scratch/platform/${key}_input_pin.tcl is 'rb_inv_1 A', and\
        rb_inv_1 has no output pin A in [liberty]"] {}]

    test tie_${kind}_one_word "a platform $key with a cell and no pin stops the mapping" -body {
        set platform [platform_file ${key}_one_word [list $key [lindex $good 0]]]
        synth [list RB_PLATFORM $platform]
    } -result [list 1 [list "synth: the platform file $scratch/platform/${key}_one_word.tcl gives $key as\
        '[lindex $good 0]', and it must be a cell and its output pin"] {}]
}

# the check of a mapped netlist

test check_internal_cell {an unmapped Yosys gate is refused by name} -body {
    check $cases/internal_cell.v
} -result [list 1 "check: $cases/internal_cell.v holds cells that are not logic or tie cells of the Liberty: \$_AND_ (1)" {}]

test check_expression {an expression, as write_verilog gives an unmapped gate, is refused as Yosys's cell} -body {
    check $cases/expression.v
} -result [list 1 "check: $cases/expression.v holds cells that are not logic or tie cells of the Liberty: \$and (1)" {}]

test check_kit_cell {a kit cell is refused by name} -body {
    check $cases/kit_cell.v
} -result [list 1 "check: $cases/kit_cell.v holds cells that are not logic or tie cells of the Liberty: sg13g2_inv_1 (1)" {}]

test check_every_refused_type {each refused type is named with its count} -body {
    check $cases/internal_and_kit.v
} -result [list 1 "check: $cases/internal_and_kit.v holds cells that are not logic or tie cells of the Liberty: \$_AND_ (1), sg13g2_inv_1 (2)" {}]

test check_unknown_cell {a cell that the Liberty lacks is refused by name} -body {
    check $cases/unknown_cell.v
} -result [list 1 "check: $cases/unknown_cell.v holds cells that are not logic or tie cells of the Liberty: rb_nand9_1 (1)" {}]

test check_filler_cell {a filler, which has no function, is refused} -body {
    check $cases/filler_cell.v
} -result [list 1 "check: $cases/filler_cell.v holds cells that are not logic or tie cells of the Liberty: rb_fill_1 (1)" {}]

test check_output_no_function {a Liberty cell whose output has no function is refused} -body {
    check $cases/output_no_function.v $cases/output_no_function.lib
} -result [list 1 "check: $cases/output_no_function.v holds cells that are not logic or tie cells of the Liberty: rb_test_open (1)" {}]

test check_loose_constant {a constant that no tie cell drives is refused} -body {
    check $cases/loose_constant.v
} -result [list 1 "check: $cases/loose_constant.v has constant bits that no tie cell drives: 1 of 0" {}]

test check_tied_constant {constants driven by tie cells pass} -body {
    check $cases/tied_constant.v
} -result {0 {check: rb_inv_1 2 rb_nand2_1 1 rb_tiehi 1 rb_tielo 1} {}}

test check_two_modules {a second module is refused} -body {
    check $cases/two_modules.v
} -result [list 1 "check: $cases/two_modules.v holds module rb_spare besides rb_block" {}]

test check_garbled {a netlist that Yosys can't read fails with Yosys's error} -body {
    lassign [check $cases/garbled.v] status line errors
    list $status $line [llength $errors]
} -result {1 {} 1}

test check_missing_netlist {a missing netlist fails} -body {
    check $scratch/none.v
} -result [list 1 "check: cannot read $scratch/none.v" {}]

test check_no_function {a Liberty without a logic or tie cell fails} -body {
    check [built_file $root build/block/mapped.v synth] $cases/no_function.lib
} -result [list 1 "check: $cases/no_function.lib has no cell with a function" {}]

test check_garbled_liberty {a Liberty that can't be read fails with the reader's message} -body {
    check [built_file $root build/block/mapped.v synth] $cases/garbled.lib
} -result {1 {check: liberty_read: garbled.lib line 2: unbalanced braces: library (garbled) is not closed} {}}

test check_missing_liberty {a missing Liberty fails} -body {
    check [built_file $root build/block/mapped.v synth] $scratch/none.lib
} -result [list 1 "check: cannot read $scratch/none.lib" {}]

# the proof

test prove_gate_changed {a netlist with one gate changed fails both the SAT proof and the simulation, each naming a vector} -body {
    lassign [prove [list RB_MAPPED $cases/gate_changed.v]] status lines
    list $status [lrange $lines 2 3] \
        [regexp {^prove: FAIL: SAT counterexample a=[01]{8} b=[01]{8}: (\w+ RTL [01] netlist [01](, )?)+; simulation found 41024 mismatching vectors, the first at a=[01]{8} b=[01]{8}: RTL eq=[01] gt=[01] lt=[01] parity_a=[01] parity_b=[01], netlist eq=} \
            [lindex $lines end]]
} -result {1 {{prove: SAT proof failed} {prove: simulation 65536 vectors, 41024 mismatches}} 1}

test prove_gate_changed_results {a failed proof writes its figures and verdict} -body {
    prove [list RB_MAPPED $cases/gate_changed.v]
    results $scratch/prove/prove.results
} -result [list top rb_block platform built rtl block/rtl/comparator_parity.v netlist $cases/gate_changed.v sat failed \
    input_bits 16 vectors 65536 stimulus exhaustive seed none mismatches 41024 verdict fail]

test prove_last_output_changed {a netlist wrong at the last output only fails the simulation, which compares every output} -body {
    lassign [prove [list RB_MAPPED $cases/last_output_changed.v]] status lines
    lassign {} count rtl_others rtl_last netlist_others netlist_last
    regexp {; simulation found (\d+) mismatching vectors, the first at a=[01]{8} b=[01]{8}: RTL (eq=[01] gt=[01] lt=[01] parity_a=[01]) parity_b=([01]), netlist (eq=[01] gt=[01] lt=[01] parity_a=[01]) parity_b=([01])$} \
        [lindex $lines end] -> count rtl_others rtl_last netlist_others netlist_last
    list $status [lrange $lines 2 3] $count [expr {$rtl_others eq $netlist_others}] [expr {$rtl_last ne $netlist_last}]
} -result {1 {{prove: SAT proof failed} {prove: simulation 65536 vectors, 16384 mismatches}} 16384 1 1}

test prove_ports {a design with single-bit and multi-bit ports, one range ascending, is mapped and proved on every vector} -body {
    lassign [synth [list RB_TOP mixed RB_RTL $cases/ports.v RB_MAPPED $scratch/ports/mapped.v]] synth_status
    lassign [prove [list RB_TOP mixed RB_RTL $cases/ports.v RB_MAPPED $scratch/ports/mapped.v \
        RB_PROVE_OUT $scratch/ports/prove]] status lines
    set handle [open $scratch/ports/prove/netlist.txt r]
    set printed [lrange [split [read $handle] \n] 0 1]
    close $handle
    list $synth_status $status [lrange $lines 1 end] $printed
} -result {0 0 {{prove: mixed has 3 inputs of 8 bits and 3 outputs, so 256 exhaustive vectors} {prove: SAT proof passed, no input vector sets the miter's trigger} {prove: simulation 256 vectors, 0 mismatches} {prove: PASS: the netlist equals the RTL by SAT proof and on all 256 input vectors}} {{vector 0 in select=0 a=0000 b=000 out sum=00000 any=0 none=1} {vector 1 in select=0 a=0000 b=001 out sum=11111 any=1 none=0}}}

test prove_stale_missing_rtl {a proof that stops on a missing RTL leaves no result file of an earlier passing proof} -body {
    set settings [list RB_TOP mixed RB_RTL $cases/ports.v RB_MAPPED $scratch/stale/mapped.v RB_PROVE_OUT $scratch/stale/prove]
    lassign [synth $settings] synth_status
    lassign [prove $settings] first
    set verdict [dict get [results $scratch/stale/prove/prove.results] verdict]
    lassign [prove [dict merge $settings [list RB_RTL $scratch/none.v]]] status lines
    list $synth_status $first $verdict $status $lines [file exists $scratch/stale/prove/prove.results]
} -result [list 0 0 pass 1 [list "prove: cannot read $scratch/none.v"] 0]

test prove_space {a design whose RTL, netlist and proof folder have a space in their paths is mapped and proved} -body {
    set folder [file join $scratch "with space"]
    file mkdir $folder
    file copy -force $cases/ports.v $folder/ports.v
    set settings [list RB_TOP mixed RB_RTL [list $folder/ports.v] RB_MAPPED $folder/mapped.v RB_PROVE_OUT $folder/prove]
    lassign [synth $settings] synth_status
    lassign [prove $settings] status lines
    list $synth_status $status [lindex $lines end]
} -result {0 0 {prove: PASS: the netlist equals the RTL by SAT proof and on all 256 input vectors}}

test script_path_quote {a path with a double quote, which a Yosys script can't hold, is refused} -body {
    list [$proof eval {script_path {/tmp/with space/a.v}}] [catch {$proof eval {script_path {/tmp/a"b.v}}} message] $message
} -result {{"/tmp/with space/a.v"} 1 {the path /tmp/a"b.v has a double quote, which a Yosys script can't hold}}

test kit_no_flow_home {without FLOW_HOME, a design is mapped onto the kit's cells and proved} -body {
    set settings [list RB_TOP mixed RB_RTL $cases/ports.v RB_PLATFORM sg13g2 RB_MAPPED $scratch/kit/mapped.v \
        RB_PROVE_OUT $scratch/kit/prove]
    lassign [run_with $settings env -u FLOW_HOME yosys -q -c block/synth.tcl] synth_status output
    set synth_lines [lines_of $output synth:]
    puts "synth.test: [join $synth_lines "\nsynth.test: "]"
    lassign [run_with $settings env -u FLOW_HOME [info nameofexecutable] block/prove.tcl] status output
    set lines [lines_of $output prove:]
    puts "synth.test: [join $lines "\nsynth.test: "]"
    list $synth_status [regexp {^synth: wrote .*/kit/mapped.v and synth.results} [lindex $synth_lines end]] $status \
        [lindex $lines end]
} -result {0 1 0 {prove: PASS: the netlist equals the RTL by SAT proof and on all 256 input vectors}}

test prove_top_missing {a top module that the RTL lacks fails, naming the modules it has} -body {
    lassign [prove [list RB_TOP rb_blok RB_MAPPED [built_file $root build/block/mapped.v synth]]] status lines
    list $status [llength $lines] [lindex $lines end]
} -result {1 2 {prove: RB_TOP is 'rb_blok', and the RTL has no module rb_blok (it has rb_block)}}

test prove_register {a design with a register fails, naming the register and its clock} -body {
    lindex [prove [list RB_RTL $cases/register.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -result {prove: rb_block holds registers, $dff (1), clocked by clock, and the proof takes combinational logic only}

test prove_inout {a design with an inout port fails, naming the port} -body {
    lindex [prove [list RB_RTL $cases/inout.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -result {prove: rb_block has inout port bus, and the bench drives inputs and compares outputs only}

test prove_keyword_port {a port that Icarus reads as a keyword fails before the proof, naming the port} -body {
    lindex [prove [list RB_RTL $cases/keyword_port.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -result {prove: rb_block has port 'logic', which Icarus Verilog reads as a keyword even with -g2005, so the simulation can't compile; rename the port}

test icarus_keywords {every word of the keyword list is refused by Icarus with -g2005 as a port name, and y is not} -body {
    set accepted {}
    set words [$proof eval {set icarus_keywords}]
    foreach word [linsert $words 0 y] {
        set path $scratch/keyword/$word.v
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts $handle "module keyword (a, $word);\n    input a;\n    output $word;\n    assign $word = ~a;\nendmodule"
        close $handle
        if {![catch {exec iverilog -g2005 -o $scratch/keyword/keyword.vvp $path 2>@1}]} {
            lappend accepted $word
        }
    }
    list [llength $words] $accepted
} -result {66 y}

test prove_no_input {a design without an input fails} -body {
    lindex [prove [list RB_RTL $cases/no_input.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -result {prove: rb_block has no input port}

test prove_no_output {a design without an output fails} -body {
    lindex [prove [list RB_RTL $cases/no_output.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -result {prove: rb_block has no output port}

test prove_garbled_rtl {an RTL that Yosys can't read fails before the proof, with Yosys's error} -body {
    lindex [prove [list RB_RTL $cases/garbled.v RB_MAPPED [built_file $root build/block/mapped.v synth]]] 1 end
} -match glob -result {prove: the ports of rb_block could not be read: *ERROR*}

# the vectors and the order check, on the procs of the proof

test vectors_exhaustive {up to 16 input bits, every vector is applied once, in order} -body {
    set vectors [$proof eval exhaustive_vectors 16]
    list [llength $vectors] [llength [lsort -unique $vectors]] [expr {$vectors eq [lsort $vectors]}] \
        [lindex $vectors 0] [lindex $vectors end] [$proof eval exhaustive_vectors 2]
} -result {65536 65536 1 0000000000000000 1111111111111111 {00 01 10 11}}

test vectors_random {random vectors depend on the seed alone, differ from each other and set every bit both ways} -body {
    set vectors [$proof eval random_vectors 40 65536 24]
    set again [$proof eval random_vectors 40 65536 24]
    set other [$proof eval random_vectors 40 65536 25]
    set balanced 1
    for {set bit 0} {$bit < 40} {incr bit} {
        set ones 0
        foreach vector $vectors {
            incr ones [string index $vector $bit]
        }
        if {$ones < 0.48 * 65536 || $ones > 0.52 * 65536} {
            set balanced 0
        }
    }
    list [expr {$vectors eq $again}] [expr {[lindex $vectors 0] ne [lindex $other 0]}] \
        [llength [lsort -unique $vectors]] $balanced [string length [lindex $vectors 0]]
} -result {1 1 65536 1 40}

test vectors_wide {vectors wider than 32 bits take bits from more than one step} -body {
    set vectors [$proof eval random_vectors 70 4 24]
    list [string length [lindex $vectors 0]] [expr {[string range [lindex $vectors 0] 0 31] ne [string range [lindex $vectors 0] 32 63]}]
} -result {70 1}

# Give the lines that a simulation of the comparator prints for the vectors,
# with outputs of zero
proc printed {vectors} {
    set lines {}
    set index 0
    foreach vector $vectors {
        lappend lines "vector $index in a=[string range $vector 0 7] b=[string range $vector 8 15]\
            out eq=0 gt=0 lt=0 parity_a=0 parity_b=0"
        incr index
    }
    return $lines
}

set comparator {{input a 8} {input b 8} {output eq 1} {output gt 1} {output lt 1} {output parity_a 1} {output parity_b 1}}

proc order {lines} {
    set vectors [$::proof eval exhaustive_vectors 16]
    return [$::proof eval [list vector_order RTL [$::proof eval [list printed_vectors $lines]] $vectors $::comparator]]
}

test order_every_vector {every vector printed once, in order, passes} -body {
    order [printed [$proof eval exhaustive_vectors 16]]
} -result {}

test order_short {a simulation one vector short fails} -body {
    order [lrange [printed [$proof eval exhaustive_vectors 16]] 0 end-1]
} -result {the RTL simulation gave 65535 vectors, not 65536}

test order_long {a simulation one vector long fails} -body {
    set lines [printed [$proof eval exhaustive_vectors 16]]
    order [linsert $lines end "vector 65536 in a=00000000 b=00000000 out eq=0 gt=0 lt=0 parity_a=0 parity_b=0"]
} -result {the RTL simulation gave 65537 vectors, not 65536}

test order_repeated_vector {a simulation that applies one vector twice and skips another fails} -body {
    set vectors [$proof eval exhaustive_vectors 16]
    order [printed [lreplace $vectors 101 101 [lindex $vectors 100]]]
} -result {the RTL simulation printed a=00000000 b=01100100 as vector 101, which is a=00000000 b=01100101}

test order_numbers {a simulation that prints its vector numbers out of order fails} -body {
    set lines [printed [$proof eval exhaustive_vectors 16]]
    order [lreplace $lines 7 8 [lindex $lines 8] [lindex $lines 7]]
} -result {the RTL simulation printed vector 8 where vector 7 was due}

test order_output_missing {a simulation that prints one output fewer fails} -body {
    set lines [printed [$proof eval exhaustive_vectors 16]]
    order [lreplace $lines 3 3 [string map {" parity_b=0" ""} [lindex $lines 3]]]
} -result {the RTL simulation printed vector 3 as 'a=00000000 b=00000011' and 'eq=0 gt=0 lt=0 parity_a=0', not the ports a b and eq gt lt parity_a parity_b}

test order_garbled_line {a vector line that does not parse counts as a missing vector} -body {
    set lines [printed [$proof eval exhaustive_vectors 16]]
    order [lreplace $lines 5 5 [string map {" out " " "} [lindex $lines 5]]]
} -result {the RTL simulation gave 65535 vectors, not 65536}

test order_unknown_input {an input printed as unknown fails} -body {
    set lines [printed [$proof eval exhaustive_vectors 16]]
    order [lreplace $lines 9 9 [string map {b=00001001 b=0000100x} [lindex $lines 9]]]
} -result {the RTL simulation printed a=00000000 b=0000100x as vector 9, which is a=00000000 b=00001001}

test bench_vector_file_short {the generated bench on a vector file one line short prints an unknown last vector, which the order check fails} -body {
    set out $scratch/short_file
    file mkdir $out
    set vectors [$proof eval exhaustive_vectors 16]
    $proof eval [list write_vectors $out/vectors.txt [lrange $vectors 0 end-1]]
    $proof eval [list write_text $out/bench.v [$proof eval [list bench_text rb_block $comparator 65536 $out/vectors.txt]]]
    set lines [$proof eval [list simulate RTL $out/bench.v [list $root/block/rtl/comparator_parity.v] $out]]
    $proof eval [list vector_order RTL [$proof eval [list printed_vectors $lines]] $vectors $comparator]
} -result {the RTL simulation printed a=xxxxxxxx b=xxxxxxxx as vector 65535, which is a=11111111 b=11111111}

test compare_every_output {a netlist differing at the last output only counts as a mismatch} -body {
    set reference [$proof eval [list printed_vectors [printed {0000000000000000 0000000000000001}]]]
    set netlist [lreplace $reference 1 1 [string map {parity_b=0 parity_b=1} [lindex $reference 1]]]
    $proof eval [list compare_outputs $reference $netlist]
} -result {1 {a=00000000 b=00000001: RTL eq=0 gt=0 lt=0 parity_a=0 parity_b=0, netlist eq=0 gt=0 lt=0 parity_a=0 parity_b=1} {}}

# the models and the tools

test prove_no_models {a netlist without its cell models fails the proof and the simulation} -body {
    file mkdir $scratch/no_models
    close [open $scratch/no_models/rb_fill_1.v w]
    set platform [platform_file no_models [list sat_models $scratch/no_models/*.v sim_models $scratch/no_models/*.v]]
    lassign [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_PLATFORM $platform]] status lines
    list $status [regexp {^prove: FAIL: the SAT proof did not run: .*is not part of the design.*; Icarus could not compile the netlist: } \
        [lindex $lines end]]
} -result {1 1}

test prove_empty_models {a model pattern that matches no file fails} -body {
    file mkdir $scratch/empty_models
    set platform [platform_file empty_models [list sat_models $scratch/empty_models/*.v]]
    prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_PLATFORM $platform]
} -result [list 1 [list "prove: no file matches $scratch/empty_models/*.v, sat_models of the platform file $scratch/platform/empty_models.tcl"]]

test prove_missing_model {a model file that is missing fails} -body {
    set platform [platform_file missing_model [list sim_models $scratch/none.v]]
    prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_PLATFORM $platform]
} -result [list 1 [list "prove: cannot read $scratch/none.v, sim_models of the platform file $scratch/platform/missing_model.tcl"]]

test prove_model_kind {a SAT model that is neither Liberty nor Verilog fails} -body {
    close [open $scratch/model.txt w]
    set platform [platform_file model_kind [list sat_models $scratch/model.txt]]
    prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_PLATFORM $platform]
} -result [list 1 [list "prove: $scratch/model.txt is neither a Liberty (.lib) nor a Verilog (.v) model"]]

test prove_garbled_netlist {a netlist that the tools can't read fails the proof and the simulation} -body {
    lassign [prove [list RB_MAPPED $cases/garbled.v]] status lines
    list $status [regexp {^prove: FAIL: the SAT proof did not run: .*; Icarus could not compile the netlist: } [lindex $lines end]]
} -result {1 1}

test prove_rtl_unknown {an RTL output that is never driven fails the simulation} -body {
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_RTL $cases/undriven.v]] 1 end
} -match glob -result {prove: FAIL: *the RTL gives an unknown output at a=00000000 b=00000000: eq=1 gt=0 lt=0 parity_a=0 parity_b=z}

test prove_missing_netlist {a missing netlist fails} -body {
    prove [list RB_MAPPED $scratch/none.v]
} -result [list 1 [list "prove: cannot read $scratch/none.v"]]

test prove_missing_rtl {a missing second RTL file fails} -body {
    prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] RB_RTL [list block/rtl/comparator_parity.v $scratch/none.v]]
} -result [list 1 [list "prove: cannot read $scratch/none.v"]]

test prove_no_tools {without Yosys on the path, the ports can't be read and the proof fails} -body {
    lassign [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $scratch/no_tools]] status lines
    list $status [regexp {^prove: the ports of rb_block could not be read: couldn't execute "yosys"} [lindex $lines end]]
} -result {1 1}

test prove_no_icarus {without Icarus on the path, the simulation of both designs fails} -body {
    file mkdir $scratch/yosys_only
    file link -symbolic $scratch/yosys_only/yosys [auto_execok yosys]
    lassign [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $scratch/yosys_only]] status lines
    list $status [lindex $lines 2] [regexp {^prove: FAIL: Icarus could not compile the RTL: couldn't execute "iverilog".*; Icarus could not compile the netlist: couldn't execute "iverilog"} \
        [lindex $lines end]]
} -result {1 {prove: SAT proof passed, no input vector sets the miter's trigger} 1}

# Put a stand-in for a tool on the path, a shell script that prints text,
# writes it to the file after a -l option too when log is 1, and exits with
# status; give the new path. A stand-in for Yosys hands the listing of the
# ports to the real Yosys, so that the proof reaches its SAT step.
proc stand_in {tool text status {log 1}} {
    set folder [file join $::scratch stand_in.[incr ::stand_ins]]
    file mkdir $folder
    set handle [open $folder/$tool w]
    puts $handle "#!/bin/sh"
    if {$tool eq "yosys"} {
        puts $handle "case \"\$*\" in *ports.ys*) exec [auto_execok yosys] \"\$@\";; esac"
    }
    if {$log} {
        puts $handle "while \[ \$# -gt 0 \]; do"
        puts $handle "    if \[ \"\$1\" = -l \]; then echo '$text' > \"\$2\"; fi"
        puts $handle "    shift"
        puts $handle "done"
    }
    puts $handle "echo '$text'"
    puts $handle "exit $status"
    close $handle
    file attributes $folder/$tool -permissions 0755
    return $folder:$::env(PATH)
}
set stand_ins 0

test prove_no_verdict {a Yosys run that ends without a verdict fails the proof} -body {
    set path [stand_in yosys "End of script." 0]
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $path]] 1 end
} -result "prove: FAIL: the SAT proof gave no result (see $scratch/prove/proof.log)"

test prove_no_log {a Yosys run that writes no log fails the proof} -body {
    set path [stand_in yosys "End of script." 0 0]
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $path]] 1 end
} -result "prove: FAIL: the SAT proof wrote no log"

test prove_no_counterexample {a failed proof without its table of signals fails without a vector} -body {
    set path [stand_in yosys "SAT proof finished - model found: FAIL!" 0]
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $path]] 1 end
} -result "prove: FAIL: the SAT proof failed without a readable counterexample (see $scratch/prove/proof.log)"

test prove_yosys_status {a Yosys run that exits with an error fails the proof} -body {
    set path [stand_in yosys "ERROR: made-up failure" 1]
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $path]] 1 end
} -result "prove: FAIL: the SAT proof did not run: ERROR: made-up failure"

test prove_vvp_status {a simulation that exits with an error fails} -body {
    set path [stand_in vvp "ERROR: made-up failure" 3]
    lindex [prove [list RB_MAPPED [built_file $root build/block/mapped.v synth] PATH $path]] 1 end
} -result "prove: FAIL: the RTL simulation stopped with status 3: ERROR: made-up failure; the netlist simulation stopped with status 3: ERROR: made-up failure"

file delete -force $scratch
cleanupTests
