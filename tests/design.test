# a second design on both libraries

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests built.tcl]
set cases [file join $root tests cases adder8]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_design.[pid]]
set rtl [list $cases/full_adder.v $cases/adder8.v]

# Run a command from the project root with some settings replaced, unset
# where the value is empty, and give its exit status and output
proc run_with {settings args} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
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

# give the first line of a file
proc first_line {path} {
    set handle [open $path r]
    gets $handle line
    close $handle
    return $line
}

# Give the platform setting of each library: the kit's own file, and a copy
# of the rowbase file that reads the built Liberty and models
proc platform_setting {platform} {
    if {$platform ne "rowbase"} {
        return $platform
    }
    set path [file join $::scratch platform rowbase.tcl]
    if {![file exists $path]} {
        set liberty [built_file $::root build/lib/rowbase_typ_1p20V_25C.lib char]
        set models [file dirname [built_file $::root build/verilog/rb_inv_1.v char]]
        set handle [open [file join $::root block platform rowbase.tcl] r]
        set text [read $handle]
        close $handle
        foreach {key value} [list libraries [list typ_1p20V_25C $liberty] sat_models $models/*.v sim_models $models/*.v] {
            if {![regsub [format {\nset %s (\{[^\}]*\}|[^\n]*)\n} $key] $text "\n[list set $key $value]\n" text]} {
                error "rowbase.tcl has no set line for $key"
            }
        }
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return $path
}

# give the path of the adder's mapped netlist on a platform
proc mapped_netlist {platform} {
    return [file join $::scratch $platform mapped.v]
}

# the settings that take the adder through a platform
proc adder_settings {platform} {
    return [list RB_PLATFORM [platform_setting $platform] RB_TOP adder8 RB_RTL $::rtl \
        RB_MAPPED [mapped_netlist $platform] RB_PROVE_OUT [file join $::scratch $platform prove]]
}

# map the adder onto a platform; give the status and the synth lines
proc synth {platform} {
    lassign [run_with [adder_settings $platform] yosys -q -c block/synth.tcl] status output
    set lines [lines_of $output synth:]
    puts "design.test: [join $lines "\ndesign.test: "]"
    return [list $status $lines]
}

# prove the adder's netlist on a platform; give the status and the prove lines
proc prove {platform {settings {}}} {
    set settings [dict merge [adder_settings $platform] $settings]
    lassign [run_with $settings [info nameofexecutable] block/prove.tcl] status output
    set lines [lines_of $output prove:]
    puts "design.test: [join $lines "\ndesign.test: "]"
    return [list $status [lsearch -all -inline -not -regexp $lines { took \d+ ms$}]]
}

file delete -force $scratch
file mkdir $scratch

# synthesis, proof and the flow on each library, with only the settings changed

foreach {platform cells area types} {
    rowbase 103 571.536000 {cell_rb_aoi21_1 7 cell_rb_inv_1 41 cell_rb_nand2_1 55}
    sg13g2 40 413.683200 {cell_sg13g2_a21oi_1 4 cell_sg13g2_and2_1 4 cell_sg13g2_nand2_1 4 cell_sg13g2_nand2b_1 4
        cell_sg13g2_nor2_1 4 cell_sg13g2_o21ai_1 4 cell_sg13g2_or2_1 4 cell_sg13g2_xnor2_1 8 cell_sg13g2_xor2_1 4}
} {
    test synth_$platform "the adder in two files maps onto $platform" -body {
        lassign [synth $platform] status lines
        set figures [results [file join [file dirname [mapped_netlist $platform]] synth.results]]
        list $status [first_line [mapped_netlist $platform]] [dict get $figures top] [dict get $figures platform] \
            [dict get $figures rtl] [dict get $figures cells] [dict get $figures area] [dict filter $figures key cell_*]
    } -result [list 0 "// adder8 mapped netlist, generated by block/synth.tcl from full_adder.v, adder8.v and\
        [expr {$platform eq "rowbase" ? "rowbase" : "sg13g2_stdcell"}]_typ_1p20V_25C.lib; do not edit" \
        adder8 $platform $rtl $cells $area [list {*}$types]]

    test prove_$platform "the adder's $platform netlist equals its RTL by SAT and on 65,536 random vectors" -body {
        lassign [prove $platform] status lines
        set figures [results [file join $scratch $platform prove prove.results]]
        list $status [lrange $lines 1 end] [dict remove $figures rtl netlist]
    } -result [list 0 [list {prove: adder8 has 3 inputs of 17 bits and 2 outputs, so 65536 random vectors} \
        {prove: SAT proof passed, no input vector sets the miter's trigger} {prove: simulation 65536 vectors, 0 mismatches} \
        {prove: PASS: the netlist equals the RTL by SAT proof and on 65536 random input vectors (seed 24)}] \
        [list top adder8 platform $platform sat passed input_bits 17 vectors 65536 stimulus random seed 24 mismatches 0 \
        verdict pass]]
}

# place and route the adder's netlist on a platform; give the status and the flow's results
proc flow {platform {target 70}} {
    set out [file join $::scratch $platform flow_$target]
    set settings [list RB_PLATFORM [platform_setting $platform] RB_TOP adder8 RB_NETLIST [mapped_netlist $platform] \
        RB_BLOCK_OUT $out RB_UTILISATION $target]
    lassign [run_with $settings openroad -no_init -exit block/flow.tcl] status output
    puts "design.test: [join [lines_of $output flow:] "\ndesign.test: "]"
    return [list $status [results [file join $out flow.results]]]
}

foreach {platform taps spares antennas} {rowbase 1 5 17 sg13g2 0 0 0} {
    test flow_$platform "the adder's $platform netlist routes with no violation and every row cell" -setup {
        built_file $root build/lef/rowbase.lef build/lef/rowbase.lef
    } -body {
        lassign [flow $platform] status figures
        list $status [dict get $figures status] [dict get $figures top] [dict get $figures platform] \
            [expr {[dict get $figures taps] > 0}] [dict get $figures spares] [dict get $figures antenna_cells] \
            [dict get $figures violations] [dict get $figures unreachable_pins] [dict get $figures missing_row_cells] \
            [expr {[dict get $figures utilisation] <= 70.0}]
    } -result [list 0 routed adder8 $platform $taps $spares $antennas 0 0 0 1]
}

# At 90% the kit's adder sizes a core of 43 sites, 20.64 um, which is
# narrower than the 20.68 um that the Metal4 straps need.
test flow_sg13g2_90 {the adder's sg13g2 netlist routes at 90%, its core widened by a site for the straps} -body {
    lassign [flow sg13g2 90] status figures
    list $status [lmap key {status sites strap_sites core_width violations unreachable_pins} {dict get $figures $key}]
} -result {0 {routed 44 1 21.12 0 0}}

test prove_same_vectors {a second proof draws the same random vectors, one of 17 bits a line} -body {
    lassign [prove rowbase [list RB_PROVE_OUT $scratch/again]] status
    set handle [open $scratch/rowbase/prove/vectors.txt r]
    set first [read $handle]
    close $handle
    set handle [open $scratch/again/vectors.txt r]
    set second [read $handle]
    close $handle
    set lines [split [string trim $first] \n]
    list $status [expr {$first eq $second}] [llength $lines] [lsort -unique [lmap line $lines {regexp {^[01]{17}$} $line}]]
} -result {0 1 65536 1}

# the netlist rebuilt by make when the design settings change

# Run make on the synthesis rule in scratch folders, so that the built
# netlists are left alone; give its status and its synth lines
proc make_netlist {top rtl {query 0}} {
    set settings [list MAKEFLAGS "" MFLAGS "" MAKELEVEL ""]
    set variables [list BLOCK_DIR=$::scratch/make/block KIT_BLOCK_DIR=$::scratch/make/kit_block RB_TOP=$top RB_RTL=$rtl]
    set mode [expr {$query ? "-q" : "-s"}]
    lassign [run_with $settings make $mode -C $::root {*}$variables $::scratch/make/block/mapped.v] status output
    return [list $status [lsearch -all -inline [lines_of $output synth:] {synth: reading *}]]
}

test make_maps {make maps the design that the settings name} -setup {
    require_built $root build/lib/rowbase_typ_1p20V_25C.lib char
} -body {
    lassign [make_netlist adder8 $rtl] status lines
    list $status $lines [first_line $scratch/make/block/mapped.v] [make_netlist adder8 $rtl 1]
} -result [list 0 [list "synth: reading $cases/full_adder.v" "synth: reading $cases/adder8.v"] \
    {// adder8 mapped netlist, generated by block/synth.tcl from full_adder.v, adder8.v and rowbase_typ_1p20V_25C.lib; do not edit} \
    {0 {}}]

test make_unchanged {with the same settings and files, make keeps the netlist} -body {
    set before [file mtime $scratch/make/block/mapped.v]
    after 1100
    lassign [make_netlist adder8 $rtl] status lines
    list $status $lines [expr {[file mtime $scratch/make/block/mapped.v] == $before}]
} -result {0 {} 1}

test make_rtl_changed {another RB_RTL and RB_TOP make the netlist stale, and make maps the new design} -body {
    set stale [lindex [make_netlist rb_block block/rtl/comparator_parity.v 1] 0]
    lassign [make_netlist rb_block block/rtl/comparator_parity.v] status lines
    list $stale $status $lines [first_line $scratch/make/block/mapped.v]
} -result {1 0 {{synth: reading block/rtl/comparator_parity.v}} {// rb_block mapped netlist, generated by block/synth.tcl from comparator_parity.v and rowbase_typ_1p20V_25C.lib; do not edit}}

test make_rtl_back {going back to older RTL files maps them again, though they are older than the netlist} -body {
    lassign [make_netlist adder8 $rtl] status lines
    list $status [llength $lines] [first_line $scratch/make/block/mapped.v]
} -result {0 2 {// adder8 mapped netlist, generated by block/synth.tcl from full_adder.v, adder8.v and rowbase_typ_1p20V_25C.lib; do not edit}}

test make_top_changed {another RB_TOP over the same files makes the netlist stale} -body {
    set stale [lindex [make_netlist full_adder $rtl 1] 0]
    lassign [make_netlist full_adder $rtl] status lines
    list $stale $status [first_line $scratch/make/block/mapped.v]
} -result {1 0 {// full_adder mapped netlist, generated by block/synth.tcl from full_adder.v, adder8.v and rowbase_typ_1p20V_25C.lib; do not edit}}

test make_file_edited {an RTL file edited under its old time stamp makes the netlist stale} -body {
    file mkdir $scratch/edited
    file copy -force {*}$rtl $scratch/edited
    set copies [list $scratch/edited/full_adder.v $scratch/edited/adder8.v]
    make_netlist adder8 $copies
    set up_to_date [lindex [make_netlist adder8 $copies 1] 0]
    set time [file mtime $scratch/edited/full_adder.v]
    set handle [open $scratch/edited/full_adder.v a]
    puts $handle "// edited"
    close $handle
    file mtime $scratch/edited/full_adder.v $time
    list $up_to_date [lindex [make_netlist adder8 $copies 1] 0]
} -result {0 1}

test make_file_touched {an RTL file newer than the netlist makes it stale} -body {
    set copies [list $scratch/edited/full_adder.v $scratch/edited/adder8.v]
    make_netlist adder8 $copies
    set up_to_date [lindex [make_netlist adder8 $copies 1] 0]
    file mtime $scratch/edited/adder8.v [expr {[file mtime $scratch/make/block/mapped.v] + 2}]
    list $up_to_date [lindex [make_netlist adder8 $copies 1] 0]
} -result {0 1}

test make_rtl_missing {a missing RTL file stops make} -body {
    lassign [make_netlist adder8 [list $scratch/none.v]] status
    set status
} -result 2

# the blocks routed again by make when the utilisation target changes

# Run make on both blocks of a few gates in scratch folders at a target;
# give its status and, unless it only queries, the target of each block
proc make_blocks {target {query 0}} {
    set folder [file join $::scratch flow_make]
    set settings [list MAKEFLAGS "" MFLAGS "" MAKELEVEL "" RB_UTILISATION $target]
    set variables [list BLOCK_DIR=$folder/block KIT_BLOCK_DIR=$folder/kit_block RB_TOP=gates \
        RB_RTL=tests/cases/flow_stamp/gates.v]
    set blocks [list $folder/block/final.def $folder/kit_block/flow.results]
    if {$query} {
        return [lmap block $blocks {lindex [run_with $settings make -q -C $::root {*}$variables $block] 0}]
    }
    lassign [run_with $settings make -s -C $::root {*}$variables {*}$blocks] status output
    if {$status} {
        puts $output
        return $status
    }
    return [list $status [lmap block {block kit_block} {dict get [results $folder/$block/flow.results] target}]]
}

test make_blocks_routed {make routes both blocks at the target, and the same target keeps them} -setup {
    require_built $root build/lib/rowbase_typ_1p20V_25C.lib char
    require_built $root build/lef/rowbase.lef cells
} -body {
    list [make_blocks 70] [make_blocks 70 1]
} -result {{0 {70 70}} {0 0}}

test make_blocks_target_changed {another target makes both blocks stale, and make routes them at it} -setup {
    require_built $root build/lib/rowbase_typ_1p20V_25C.lib char
    require_built $root build/lef/rowbase.lef cells
    make_blocks 70
} -body {
    set before [file mtime $scratch/flow_make/block/flow.stamp]
    after 1100
    list [make_blocks 85 1] [expr {[file mtime $scratch/flow_make/block/flow.stamp] > $before}] [make_blocks 85] \
        [make_blocks 85 1]
} -result {{1 1} 1 {0 {85 85}} {0 0}}

file delete -force $scratch
cleanupTests
