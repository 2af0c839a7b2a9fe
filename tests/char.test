# characteriser

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_char.[pid]]

# a log as one arc run prints it; names given in drop are left out
proc arc_log {{drop {}} {changes {}}} {
    set values {delay1 2.0e-11 delay2 2.5e-11 slew1 1.0e-11 slew2 1.4e-11 charge1 6.0e-16
        charge2 -4.4e-15 input1 -3.8e-15 input2 3.8e-15 out0 1.2 out1 3.0e-7 out2 1.2}
    set values [dict merge $values $changes]
    set lines {}
    dict for {name value} $values {
        if {$name ni $drop} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

# first edge falls at the output, second rises
set edges {fall rise 1.0 1.0}

test arc_values_good {a whole log gives both edges in ns, pF and pJ} -body {
    set values [char::arc_values [arc_log] run 1.2 0.001 $edges 0.0]
    list [format %.4f [dict get $values fall delay]] [format %.4f [dict get $values rise delay]] \
        [format %.5f [dict get $values rise capacitance]]
} -result {0.0200 0.0250 0.00317}

test arc_values_missing {a measure that was not printed fails} -body {
    char::arc_values [arc_log delay2] run 1.2 0.001 $edges 0.0
} -returnCodes error -result {ngspice: run: delay2 was not printed}

test arc_values_failed_measure {a measure that failed in ngspice fails the run} -body {
    ngs::check_log "[arc_log]\nError: measure  m_delay1  (trig) failed!\n" run
} -returnCodes error -match glob -result {ngspice: run: Error: measure*}

test arc_values_not_settled {an output that is not at its rail at a window's end fails} -body {
    char::arc_values [arc_log {} {out1 0.05}] run 1.2 0.001 $edges 0.0
} -returnCodes error -match glob -result {char: run: output at 0.05 V, not at its rail*}

test arc_values_no_slew {an output slew of zero fails} -body {
    char::arc_values [arc_log {} {slew1 0}] run 1.2 0.001 $edges 0.0
} -returnCodes error -match glob -result {char: run: output slew 0 s is not above zero}

test rise_energy_less_load {a rising output's energy leaves out the load's CV2} -body {
    # 4.4 fC from 1.2 V is 5.28 fJ; 1 fF at 1.2 V takes 1.44 fJ of it
    format %.5f [dict get [char::arc_values [arc_log] run 1.2 0.001 $edges 0.0] rise energy]
} -result 0.00384

test worse_picks_slower_either_order {the slower side state wins, given in both orders} -body {
    set fast {delay 0.10 slew 0.05 side {B 1}}
    set slow {delay 0.12 slew 0.04 side {B 0}}
    list [dict get [char::worse [char::worse "" $fast] $slow] side] \
        [dict get [char::worse [char::worse "" $slow] $fast] side]
} -result {{B 0} {B 0}}

# run results of two side states of A to Y at one point, in the order given;
# B0 is the slower, B1 draws more charge on the rising input and less on the falling one
proc two_states {order {error ""}} {
    set logs [dict create \
        B0 [arc_log {} {delay1 2.4e-11 input1 -3.0e-15 input2 4.5e-15}] \
        B1 [arc_log {} {delay1 2.0e-11 input1 -4.2e-15 input2 3.6e-15}]]
    set plan {}
    set results {}
    foreach side_name $order {
        set id [list A_Y $side_name 0 0]
        dict set plan $id [list {} [list B [string index $side_name 1]] 0.001 $::edges run/$side_name]
        dict set results $id [list $error [dict get $logs $side_name]]
    }
    return [char::worst_states $plan $results 1.2 0.0 rb_test]
}

test side_state_capacitance_largest {each input edge keeps its largest capacitance over the side states, in either order} -body {
    lmap order {{B0 B1} {B1 B0}} {
        set tables [two_states $order]
        list [format %.5f [dict get $tables {A_Y cap rise 0 0}]] [format %.5f [dict get $tables {A_Y cap fall 0 0}]] \
            [dict get $tables {A_Y fall 0 0} side]
    }
} -result {{0.00350 0.00375 {B 0}} {0.00350 0.00375 {B 0}}}

test side_state_failed_run {a failed run fails the cell, with the count of failures} -body {
    two_states {B0 B1} "run/B0: ngspice failed"
} -returnCodes error -result {char: rb_test: 2 runs failed; first: run/B0: ngspice failed}

# tables of arcs from input A on a 2 x 2 grid; caps gives each arc's rise and fall
# capacitance at the point {1 0}, and every other point holds a larger one
proc arc_tables {caps} {
    set tables {}
    dict for {arc_name edge_caps} $caps {
        foreach edge {rise fall} {
            foreach i {0 1} {
                foreach j {0 1} {
                    dict set tables [list $arc_name $edge $i $j] {delay 0.1 slew 0.05 energy 0.001 side {B 1}}
                    dict set tables [list $arc_name cap $edge $i $j] 0.009
                }
            }
            dict set tables [list $arc_name cap $edge 1 0] [dict get $edge_caps $edge]
        }
    }
    return $tables
}

test arc_capacitance_largest {an input on two arcs keeps the larger capacitance of each edge, in either order} -body {
    set tables [arc_tables {A_Y {rise 0.0031 fall 0.0036} A_Z {rise 0.0034 fall 0.0033}}]
    set to_y {input A output Y sense negative_unate}
    set to_z {input A output Z sense positive_unate}
    lmap arcs [list [list $to_y $to_z] [list $to_z $to_y]] {
        lassign [char::liberty_arcs $arcs $tables {0.0186 0.0576} {0.001 0.0056} {1 0}] arcs_out capacitance
        dict get $capacitance A
    }
} -result {{rise 0.0034 fall 0.0036} {rise 0.0034 fall 0.0036}}

test arc_tables_rows {each arc's table has a row per slew and a value per load} -body {
    set tables [arc_tables {A_Y {rise 0.0031 fall 0.0036}}]
    lassign [char::liberty_arcs [list {input A output Y sense negative_unate}] $tables {0.0186 0.0576} {0.001 0.0056} {1 0}] arcs_out
    dict get [lindex $arcs_out 0] delay rise
} -result {{0.1 0.1} {0.1 0.1}}

test grid_kit_edges {the kit's edge points are accepted} -body {
    char::check_grid {0.0186 2.5074} {0.001 0.3}
} -result {}

test grid_past_slew_edge {a slew just past the table's edge is refused} -body {
    char::check_grid {0.0186 2.5075} {0.001 0.3}
} -returnCodes error -result {char: slew grid point 2.5075 lies past the table edge (0.0186 to 2.5074)}

test grid_below_slew_edge {a slew just below the table's edge is refused} -body {
    char::check_grid {0.0185 2.5074} {0.001 0.3}
} -returnCodes error -match glob -result {char: slew grid point 0.0185 lies past the table edge*}

test grid_past_load_edge {a load just past the table's edge is refused} -body {
    char::check_grid {0.0186 2.5074} {0.001 0.3001}
} -returnCodes error -match glob -result {char: load grid point 0.3001 lies past the table edge*}

test grid_not_rising {a grid that does not rise is refused} -body {
    char::check_grid {0.0186 0.0966 0.0966} {0.001 0.3}
} -returnCodes error -result {char: the slew grid does not rise at 0.0966}

test max_step_share {the largest step is a thousandth of the window, up to 10 ps} -body {
    lmap window {1.09 9.99 10.01 60.66} {format %.4g [char::max_step $window]}
} -result {1.09 9.99 10 10}

test max_step_not_a_window {a window that is zero, negative or not a number fails} -body {
    lmap window {0 -1.0 x} {
        list [catch {char::max_step $window} message] $message
    }
} -result {{1 {char: window '0' ns is not a time above zero}} {1 {char: window '-1.0' ns is not a time above zero}} {1 {char: window 'x' ns is not a time above zero}}}

test arc_deck_step {an arc deck at the lightest point and one at the heaviest take the step of their windows} -body {
    set arc [lindex [cells::arcs rb_inv_1] 0]
    lmap {slew load} {0.0186 0.001 2.5074 0.3} {
        lassign [char::arc_deck rb_inv_1 {A Y VDD VSS} inv.spice typ_1p20V_25C $arc {} $slew $load] deck
        regexp -inline -line {^tran .*$} $deck
    }
} -result {{{tran 1p 23.8n 0 1.09p}} {{tran 1p 405.6n 0 10p}}}

test netlist_no_ends {a netlist cut off before .ends fails} -body {
    char::ports $cases/no_ends.spice rb_inv_1
} -returnCodes error -match glob -result {char: *no_ends.spice has no .ends}

test netlist_bad_port {a port name that can't be read fails} -body {
    char::ports $cases/bad_port.spice rb_inv_1
} -returnCodes error -match glob -result {char: *port "Y?" of rb_inv_1 can't be read}

test netlist_no_vss {a subcircuit without VSS fails} -body {
    char::ports $cases/no_vss.spice rb_inv_1
} -returnCodes error -match glob -result {char: *rb_inv_1 has no VSS port}

test netlist_other_cell {a netlist of another cell fails} -body {
    char::ports $cases/stuck/rb_inv_1.spice rb_nand2_1
} -returnCodes error -match glob -result {char: *has no subcircuit rb_nand2_1}

test cell_fails_on_dead_output {a cell whose output never switches fails, with no zero written} -body {
    set char::slews {0.0966 0.174}
    set char::loads {0.001 0.0234}
    set status [catch {char::corner rb_inv_1 typ_1p20V_25C $scratch $cases/stuck} message]
    list $status [string match {char: rb_inv_1 at typ_1p20V_25C: 4 runs failed; first: *} $message]
} -cleanup {
    set char::slews {0.0186 0.0576 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    set char::loads {0.001 0.0056 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
} -result {1 1}

test some_cells_own_file {a run of some cells leaves the library's Liberty alone} -setup {
    set build $scratch/some_cells/build
    set library $build/lib/rowbase_typ_1p20V_25C.lib
    file mkdir $build/lib $build/lef
    set handle [open $library w]
    puts $handle "stand-in for the library's Liberty"
    close $handle
    file mtime $library 1700000000
    file copy -force [file join $root lef rowbase.lef] $build/lef/rowbase.lef
} -body {
    set here [pwd]
    cd $scratch/some_cells
    set status [catch {exec env RB_BUILD=$build tclsh [file join $root char char.tcl] typ_1p20V_25C rb_tap 2>@1} output]
    cd $here
    list $status [string match "*wrote $build/char/typ_1p20V_25C/some_cells.lib*" $output] \
        [file exists $build/char/typ_1p20V_25C/some_cells.lib] [file mtime $library] [string trim [ngs::read_file $library]]
} -result {0 1 1 1700000000 {stand-in for the library's Liberty}}

test library_cells_from_make {a library run writes the cells that RB_CELLS lists, and no others} -setup {
    set build $scratch/library_cells/build
    file mkdir $build/lef
    file copy -force [file join $root lef rowbase.lef] $build/lef/rowbase.lef
} -body {
    set status [catch {exec env RB_BUILD=$build RB_CELLS=rb_tap\ rb_fill_1 tclsh [file join $root char char.tcl] typ_1p20V_25C 2>@1} output]
    set text [ngs::read_file $build/lib/rowbase_typ_1p20V_25C.lib]
    list $status [regexp -all -inline {cell \([a-z0-9_]+\)} $text]
} -result {0 {{cell (rb_tap)} {cell (rb_fill_1)}}}

test decap_leakage_only {a decap gets one leakage run of its single state and no arcs or loads} -body {
    set library [char::corner rb_decap_4 typ_1p20V_25C $scratch/decap [file join $cases decap]]
    set data [dict get $library rb_decap_4]
    set leakage [dict get $data leakage]
    list [dict get $data kind] [llength $leakage] [lindex $leakage 0 0] [expr {[lindex $leakage 0 1] > 0}] \
        [dict exists $data arcs] [dict exists $data loads] [glob -nocomplain -tails -directory $scratch/decap/char/typ_1p20V_25C/rb_decap_4 *]
} -result {decap 1 {} 1 0 0 leakage}

test decap_netlist_missing {a decap without its netlist fails} -body {
    char::corner rb_decap_4 typ_1p20V_25C $scratch/decap_missing [file join $cases stuck]
} -returnCodes error -match glob -result {ngspice: cannot read *rb_decap_4.spice}

test fillers_no_run {rb_fill_2 and rb_fill_4 are fillers with nothing to simulate} -body {
    set library [char::corner {rb_fill_2 rb_fill_4} typ_1p20V_25C $scratch/fillers $scratch/nokit_extracted]
    dict map {cell data} $library {list [dict get $data kind] [dict get $data leakage]}
} -result {rb_fill_2 {filler {}} rb_fill_4 {filler {}}}

# Liberty text of a made-up decap whose leakage is 392.7 pW, and of a filler
set decap_data {kind decap outputs {} inputs {} leakage {{{} 392.7 {}}}}
set filler_data {kind filler outputs {} inputs {} leakage {}}

test decap_liberty {a decap is written as the kit writes sg13g2_decap_4, with its supply pins and no leakage state or pin} -body {
    liberty::cell_text rb_decap_4 $decap_data 6.048 {0.0186 2.5074} {0.001 0.3}
} -result {  cell (rb_decap_4) {
    area : 6.048;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 392.7;
  }}

test filler_liberty_not_decap {a filler is marked as a filler and not as a decap, and a decap the other way round} -body {
    set filler [liberty::cell_text rb_fill_2 $filler_data 3.024 {0.0186 2.5074} {0.001 0.3}]
    set decap [liberty::cell_text rb_decap_4 $decap_data 6.048 {0.0186 2.5074} {0.001 0.3}]
    list [string match *is_filler_cell* $filler] [string match *is_decap_cell* $filler] \
        [string match *is_filler_cell* $decap] [string match *is_decap_cell* $decap]
} -result {1 0 0 1}

test decap_liberty_opensta {OpenSTA reads a Liberty with a decap and a filler without a warning and finds the decap's supply pins} -body {
    set library [dict create rb_fill_2 $filler_data rb_decap_4 $decap_data]
    liberty::write $scratch/sta/decap.lib typ_1p20V_25C $library {0.0186 2.5074} {0.001 0.3} [file join $cases decap cells.lef]
    set handle [open $scratch/sta/read.tcl w]
    puts $handle "read_liberty $scratch/sta/decap.lib\nreport_lib_cell rb_decap_4\nputs \"char.test: read done\""
    close $handle
    catch {exec openroad -no_init -exit $scratch/sta/read.tcl 2>@1} output
    if {![regexp -line {^char.test: read done$} $output]} {
        error "OpenROAD did not finish reading decap.lib: [string range $output end-300 end]"
    }
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [lsearch -all -inline -regexp [split $output \n] {^\s*VDD power|^\s*VSS ground}]
} -result {{} {{ VDD power} { VSS ground}}}

test cell_unknown {a cell without a function fails} -body {
    cells::get nokit_inv_1
} -returnCodes error -result {cells: no function is known for nokit_inv_1}

test arcs_inverter {the inverter has one negative unate arc} -body {
    set arc [lindex [cells::arcs rb_inv_1] 0]
    list [dict get $arc input] [dict get $arc output] [dict get $arc sense] [dict get $arc states]
} -result {A Y negative_unate {{}}}

test arcs_side_states {an and-or-invert arc lists every side state that sensitises it} -body {
    dict set cells::table rb_test_aoi {kind logic inputs {A1 A2 B} outputs {Y !((A1&A2)|B)}}
    set arc [lindex [cells::arcs rb_test_aoi] 0]
    list [dict get $arc input] [dict get $arc sense] [dict get $arc states]
} -cleanup {
    dict unset cells::table rb_test_aoi
} -result {A1 negative_unate {{A2 1 B 0}}}

test arcs_nand2 {rb_nand2_1 has one side state for each input, 2 in all, each arc negative unate} -body {
    lmap arc [cells::arcs rb_nand2_1] {list [dict get $arc input] [dict get $arc sense] [dict get $arc states]}
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test arcs_aoi21 {rb_aoi21_1 has 5 side states in all, B the three states of A1 and A2 that let it switch Y, each arc negative unate} -body {
    set arcs [cells::arcs rb_aoi21_1]
    list [tcl::mathop::+ {*}[lmap arc $arcs {llength [dict get $arc states]}]] \
        [lmap arc $arcs {list [dict get $arc input] [dict get $arc sense] [dict get $arc states]}]
} -result {5 {{A1 negative_unate {{A2 1 B 0}}} {A2 negative_unate {{A1 1 B 0}}} {B negative_unate {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}}}

test when_strings {leakage states are named with their outputs} -body {
    list [cells::when rb_inv_1 {A 0}] [cells::when rb_inv_1 {A 1}]
} -result {!A&Y A&!Y}

# a log of one input run: capacitance in F at each level, by step; names given
# in drop are left out
proc input_log {values {drop {}}} {
    set lines {}
    set step 0
    foreach value $values {
        if {"cap$step" ni $drop} {
            lappend lines "cap$step = $value"
        }
        incr step
    }
    return [join $lines \n]
}

# capacitance at each of the 24 steps: 0.3 fF plus 0.3 fF times the square of
# the level's share of VDD, whose mean over the swing is 0.4 fF
proc square_levels {} {
    set values {}
    for {set step 0} {$step <= 24} {incr step} {
        lappend values [expr {3e-16 + 3e-16 * ($step / 24.0) ** 2}]
    }
    return $values
}

test input_values_mean {an input run gives the mean capacitance over the swing to both edges, in pF} -body {
    set values [char::input_values [input_log [square_levels]] run]
    list [format %.9f [dict get $values rise]] [format %.9f [dict get $values fall]]
} -result {0.000400000 0.000400000}

test input_values_missing {an input run that misses a level fails} -body {
    char::input_values [input_log [square_levels] cap7] run
} -returnCodes error -result {ngspice: run: cap7 was not printed}

test input_values_garbled {an input run with a figure that is not a number fails} -body {
    char::input_values [input_log [lreplace [square_levels] 3 3 4.2e-16x]] run
} -returnCodes error -result {ngspice: run: cap3 = 4.2e-16x is not a number}

test input_values_zero {an input run with a capacitance of zero at one level fails} -body {
    char::input_values [input_log [lreplace [square_levels] 5 5 0]] run
} -returnCodes error -result {char: run: capacitance 0 F at step 5 of 24 is not above zero}

test input_values_negative {an input run with a negative capacitance at one level fails} -body {
    char::input_values [input_log [lreplace [square_levels] 24 24 -1e-18]] run
} -returnCodes error -result {char: run: capacitance -1e-18 F at step 24 of 24 is not above zero}

test input_values_odd_steps {an odd count of steps, which Simpson's rule can't take, fails} -body {
    set char::input_steps 23
    char::input_values [input_log [lrange [square_levels] 0 23]] run
} -cleanup {
    set char::input_steps 24
} -returnCodes error -result {char: input_steps is 23, not an even count from 2}

test input_deck_levels {the input deck holds the input at 25 levels from 0 to VDD, each with an AC run} -body {
    set deck [char::input_deck rb_antenna {A VDD VSS} /nokit/rb_antenna.spice slow_1p08V_125C A]
    list [regexp -all -line {^alter vin dc = } $deck] [regexp -all -line {^ac lin 1 1meg 1meg$} $deck] \
        [regexp -inline -line {^alter vin dc = \S+$} $deck] [lindex [regexp -all -inline -line {^alter vin dc = \S+$} $deck] end] \
        [regexp -all -line {^xdut a vdd vss rb_antenna$} $deck]
} -result {25 25 {{alter vin dc = 0}} {alter vin dc = 1.08} 1}

test lone_inputs {an input that starts no arc is run on its own, in an antenna cell and in a logic cell} -body {
    dict set cells::table rb_test_lone {kind logic inputs {A B} outputs {Y !A}}
    list [char::lone_inputs rb_antenna] [char::lone_inputs rb_inv_1] [char::lone_inputs rb_test_lone]
} -cleanup {
    dict unset cells::table rb_test_lone
} -result {A {} B}

test leak_deck_input_power {an antenna cell's leakage counts the power of its input source, and an inverter's does not} -body {
    set antenna [char::leak_deck rb_antenna {A VDD VSS} /nokit/rb_antenna.spice typ_1p20V_25C]
    set inverter [char::leak_deck rb_inv_1 {A Y VDD VSS} /nokit/rb_inv_1.spice typ_1p20V_25C]
    list [regexp -all -inline -line {^let leak.*$} $antenna] [regexp -all -inline -line {^let leak.*$} $inverter]
} -result {{{let leak0 = -i(vdd) * 1.2 - i(va) * 0} {let leak1 = -i(vdd) * 1.2 - i(va) * 1.2}} {{let leak0 = -i(vdd) * 1.2} {let leak1 = -i(vdd) * 1.2}}}

test leakage_zero_idle_antenna {an antenna cell may draw nothing with its input low, and gets its when strings} -body {
    lmap item [char::leakage_items rb_antenna "leak0 = 0\nleak1 = 1.06e-10" run] {lrange $item 0 1}
} -result {{!A 0.0} {A 106.0}}

test leakage_zero_driven_antenna {an antenna cell that draws nothing with its input high fails} -body {
    char::leakage_items rb_antenna "leak0 = 0\nleak1 = 0" run
} -returnCodes error -result {char: run: leakage 0 W of A is not above zero}

test leakage_negative_antenna {a negative leakage of an antenna cell fails, with its input low} -body {
    char::leakage_items rb_antenna "leak0 = -1e-15\nleak1 = 1.06e-10" run
} -returnCodes error -result {char: run: leakage -1e-15 W of !A is below zero}

test leakage_zero_inverter {an inverter that draws nothing fails} -body {
    char::leakage_items rb_inv_1 "leak0 = 0\nleak1 = 3e-11" run
} -returnCodes error -result {char: run: leakage 0 W of !A&Y is not above zero}

test antenna_runs {an antenna cell gets one leakage run and one input run, and no arcs or loads} -body {
    set library [char::corner rb_antenna typ_1p20V_25C $scratch/antenna [file join $cases antenna]]
    set data [dict get $library rb_antenna]
    list [dict get $data kind] [lmap item [dict get $data leakage] {list [lindex $item 0] [format %.3f [lindex $item 1]]}] \
        [format %.6f [dict get $data capacitance A rise]] [format %.6f [dict get $data capacitance A fall]] \
        [dict exists $data arcs] [dict exists $data loads] \
        [lsort [glob -nocomplain -tails -directory $scratch/antenna/char/typ_1p20V_25C/rb_antenna *]]
} -result {antenna {{!A 0.000} {A 1.440}} 0.000400 0.000400 0 0 {A leakage}}

# Liberty text of a made-up antenna cell; its rise and fall capacitance differ
proc antenna_data {rise fall} {
    return [dict create kind antenna outputs {} inputs {A} leakage {{!A 0.0 {A 0}} {A 106.0 {A 1}}} \
        capacitance [dict create A [dict create rise $rise fall $fall]]]
}

test antenna_liberty {an antenna cell is written as the kit writes sg13g2_antennanp, with its input's capacitance and no arc} -body {
    liberty::cell_text rb_antenna [antenna_data 0.00044 0.00046] 3.024 {0.0186 2.5074} {0.001 0.3}
} -result {  cell (rb_antenna) {
    area : 3.024;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 53;
    leakage_power () {
      when : "!A";
      value : 0;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 106;
      related_pg_pin : "VDD";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00045;
      rise_capacitance : 0.00044;
      fall_capacitance : 0.00046;
      max_transition : 2.5074;
    }
  }}

test input_capacitance_edges {each edge's capacitance is written to its own attribute and the mean to capacitance, with either edge the larger} -body {
    lmap {rise fall} {0.00044 0.00046 0.00046 0.00044} {
        set text [liberty::cell_text rb_antenna [antenna_data $rise $fall] 3.024 {0.0186 2.5074} {0.001 0.3}]
        lmap name {capacitance rise_capacitance fall_capacitance} {
            regexp -line "^\\s*$name : (\\S+);" $text -> value
            set value
        }
    }
} -result {{0.00045 0.00044 0.00046} {0.00045 0.00046 0.00044}}

test input_capacitance_zero {an input whose capacitance is zero is not written} -body {
    liberty::cell_text rb_antenna [antenna_data 0.00044 0] 3.024 {0.0186 2.5074} {0.001 0.3}
} -returnCodes error -result {liberty: rb_antenna: input A has a fall capacitance of '0' pF, not a number above zero}

test input_capacitance_negative {an input whose capacitance is negative is not written} -body {
    liberty::cell_text rb_antenna [antenna_data -0.00044 0.00046] 3.024 {0.0186 2.5074} {0.001 0.3}
} -returnCodes error -result {liberty: rb_antenna: input A has a rise capacitance of '-0.00044' pF, not a number above zero}

test input_capacitance_garbled {an input whose capacitance is not a number is not written} -body {
    liberty::cell_text rb_antenna [antenna_data 0.00044 0.46f] 3.024 {0.0186 2.5074} {0.001 0.3}
} -returnCodes error -result {liberty: rb_antenna: input A has a fall capacitance of '0.46f' pF, not a number above zero}

test antenna_liberty_opensta {OpenSTA reads a Liberty with an antenna cell without a warning and finds its input} -body {
    liberty::write $scratch/sta/antenna.lib typ_1p20V_25C [dict create rb_antenna [antenna_data 0.00044 0.00046]] \
        {0.0186 2.5074} {0.001 0.3} [file join $cases antenna cells.lef]
    set handle [open $scratch/sta/read_antenna.tcl w]
    puts $handle "read_liberty $scratch/sta/antenna.lib\nset_cmd_units -capacitance fF\nreport_lib_cell rb_antenna\nputs \"char.test: read done\""
    close $handle
    catch {exec openroad -no_init -exit $scratch/sta/read_antenna.tcl 2>@1} output
    if {![regexp -line {^char.test: read done$} $output]} {
        error "OpenROAD did not finish reading antenna.lib: [string range $output end-300 end]"
    }
    list [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [lsearch -all -inline -regexp [split $output \n] {^\s*A input}]
} -result {{} {{ A input 0.44-0.46}}}

file delete -force $scratch
cleanupTests
