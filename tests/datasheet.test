# datasheets

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char datasheet.tcl]
source [file join $root tests built.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_sheet.[pid]]
set corners {typ_1p20V_25C slow_1p08V_125C}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a built datasheet, fresh
proc sheet_text {cell} {
    return [read_text [require_built $::root build/datasheets/cells/$cell.md datasheets]]
}

# a figure of a built datasheet: corner, label, then this cell's and the kit cell's column
proc sheet_figure {cell corner label column} {
    foreach line [split [sheet_text $cell] \n] {
        set cells [lmap item [split [string trim $line |] |] {string trim $item}]
        if {[lindex $cells 0] eq $corner && [lindex $cells 1] eq $label} {
            return [lindex $cells [expr {$column + 2}]]
        }
        if {$corner eq "" && [lindex $cells 0] eq $label} {
            return [lindex $cells [expr {$column + 1}]]
        }
    }
    error "no row $corner $label in the datasheet of $cell"
}

proc library {corner} {
    set path [require_built $::root build/lib/rowbase_$corner.lib char]
    return [libread::library [libread::read_file $path]]
}

proc netlist {cell} {
    return [require_built $::root build/extracted/$cell.spice build/extracted/$cell.spice]
}

proc near {value other bound} {
    return [expr {abs($value - $other) <= $bound * abs($other)}]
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

# run a deck of benches/ with its placeholders replaced by instance lines;
# each run is kept, so that tests reading other figures of it share it
proc run_bench {bench corner cells lines names} {
    set key [list $bench $corner $cells]
    if {[dict exists $::bench_runs $key]} {
        return [dict get $::bench_runs $key]
    }
    set body [split [ngs::body [ngs::read_file [file join $::root benches $bench]]] \n]
    foreach {placeholder line} $lines {
        set index [lsearch -exact $body $placeholder]
        if {$index < 0} {
            error "benches/$bench has no line $placeholder"
        }
        set body [lreplace $body $index $index $line]
    }
    set body [join $body \n]
    set includes [lmap cell $cells {string cat ".include " [netlist $cell]}]
    set deck "* $bench on [join $cells {, }] at $corner\n[ngs::header $corner]\n[join $includes \n]\n$body\n.end"
    set folder [file join $::scratch [file rootname $bench] [join $cells _] $corner]
    set figures [ngs::figures [ngs::run $folder $deck] $names $folder]
    dict set ::bench_runs $key $figures
    return $figures
}
set bench_runs {}

# delays and slews of one inverter at the datasheet's point, by a deck written apart from the characteriser
proc inverter_bench {cell corner} {
    set line [instance_line xdut $cell {A a Y y VDD vdd VSS vss}]
    return [run_bench inverter_delay.sp $corner [list $cell] [list INSTANCE $line] \
        {rise_ps fall_ps rise_slew_ps fall_slew_ps}]
}

test delay_against_liberty {the datasheet's delays equal the Liberty tables at the same point within 5%, edge by edge} -body {
    set result {}
    foreach corner $corners {
        set lib [library $corner]
        foreach edge {rise fall} {
            set sheet [sheet_figure rb_inv_1 $corner "$edge delay, A to Y (ps)" 0]
            set table [sheet::liberty_delay $lib rb_inv_1 A Y $edge $sheet::slew $sheet::load]
            lappend result [near $sheet $table 0.05]
        }
    }
    set result
} -result {1 1 1 1}

test delay_second_simulation {the datasheet's delays of both inverters agree with a separate deck within 5%, edge by edge} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        foreach corner $corners {
            set bench [inverter_bench $cell $corner]
            foreach edge {rise fall} {
                set sheet [sheet_figure rb_inv_1 $corner "$edge delay, A to Y (ps)" $column]
                lappend result [near $sheet [dict get $bench ${edge}_ps] 0.05]
            }
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test delay_edges_differ {rise and fall differ by more than the 5% bound, so a swap would show} -body {
    set lib [library typ_1p20V_25C]
    set rise [sheet::liberty_delay $lib rb_inv_1 A Y rise $sheet::slew $sheet::load]
    set fall [sheet::liberty_delay $lib rb_inv_1 A Y fall $sheet::slew $sheet::load]
    expr {abs($rise - $fall) > 0.05 * max($rise, $fall)}
} -result 1

test slew_second_simulation {the datasheet's output slews of both inverters agree with a separate deck within 5%, edge by edge} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        foreach corner $corners {
            set bench [inverter_bench $cell $corner]
            foreach edge {rise fall} {
                set sheet [sheet_figure rb_inv_1 $corner "$edge slew, A to Y (ps)" $column]
                lappend result [near $sheet [dict get $bench ${edge}_slew_ps] 0.05]
            }
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test slew_edges_differ {the separate deck's rise and fall slews differ by more than the 5% bound, so a swap would show} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} {
        foreach corner $corners {
            set bench [inverter_bench $cell $corner]
            set rise [dict get $bench rise_slew_ps]
            set fall [dict get $bench fall_slew_ps]
            lappend result [expr {abs($rise - $fall) > 0.05 * max($rise, $fall)}]
        }
    }
    set result
} -result {1 1 1 1}

# input charge of one inverter under a constant current, in fF
proc inverter_charging {cell corner} {
    set lines [list \
        RISE_INSTANCE [instance_line xrise $cell {A arise Y yrise VDD vdd VSS vss}] \
        FALL_INSTANCE [instance_line xfall $cell {A afall Y yfall VDD vdd VSS vss}]]
    return [run_bench inverter_input_cap.sp $corner [list $cell] $lines {rise_ff fall_ff rise_out fall_out}]
}

test capacitance_second_simulation {the datasheet's pin capacitance of both inverters agrees with constant-current charging within 3%} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        foreach corner $corners {
            set bench [inverter_charging $cell $corner]
            set vdd [dict get [ngs::corner $corner] vdd]

            # the output must have crossed over, so that the charge holds its Miller part
            if {[dict get $bench rise_out] > 0.05 * $vdd || [dict get $bench fall_out] < 0.95 * $vdd} {
                error "$cell at $corner: the output had not switched when the input reached the far rail"
            }
            set mean [expr {([dict get $bench rise_ff] + [dict get $bench fall_ff]) / 2.0}]
            lappend result [near [sheet_figure rb_inv_1 $corner "input capacitance, A (fF)" $column] $mean 0.03]
        }
    }
    set result
} -result {1 1 1 1}

# Values of sg13g2_moslv_parm.lib for the hand figure, at pre_layout=0 (as the
# extracted netlists set it), one finger and every corner factor 1 (typical).
# Lengths are in m, cfrw in F for 1 um of width.
set model_card {
    sg13g2_lv_nmos_psp {
        toxo 2.2404e-09 toxovo 2.2404e-09 epsroxo 3.9 lvaro 0.0 lvarl 0.0 lvarw 0.0 wvaro 0.0
        lap 2.9423e-08 wot -1e-08 dlq -3.3721e-08 dwq -1e-08 lov 2.0423e-08 cfrw 2e-16
    }
    sg13g2_lv_pmos_psp {
        toxo 1.9704e-09 toxovo 1.9704e-09 epsroxo 3.9 lvaro 9.695e-08 lvarl -0.03438 lvarw 0.0 wvaro 0.0
        lap 2.5254e-08 wot 1.5e-08 dlq -1.25922e-07 dwq 1.5e-08 lov 1.6404e-08 cfrw 1e-16
    }
}
set device_models {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp}

# Hand figure of an input's capacitance over a full swing, in fF. Each device
# whose gate is on the input adds its oxide capacitance over the channel
# (epsroxo eps0 / toxo x WEcv x LEcv, PSP's charge geometry: LEcv = L + lvaro
# (1 + lvarl 1um / L) - 2 lap + dlq, WEcv = W + wvaro - 2 wot + dwq) and on each
# side its overlap (epsroxo eps0 / toxovo x WEcv x lov) and outer fringe
# (cfrw x (W + dwq) / 1 um). Each extracted coupling from the input adds its
# value. A side or coupling on the output counts twice, because the output
# swings the other way.
proc hand_capacitance {netlist input output} {
    set epsilon0 8.8541878128e-12
    set total 0.0
    set text [read_text $netlist]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string map {= " "} $line]]
        if {[regexp -nocase {^x} [lindex $words 0]] && [dict exists $::device_models [lindex $words 5]]} {
            lassign $words - drain gate source - model
            if {$gate ne $input} {
                continue
            }
            set card [dict get $::model_card [dict get $::device_models $model]]
            dict with card {}
            set parameters [lrange $words 6 end]
            set width [expr {[string map {u e-6} [dict get $parameters w]]}]
            set length [expr {[string map {u e-6} [dict get $parameters l]]}]
            set oxide [expr {$epsilon0 * $epsroxo / $toxo}]
            set overlap_oxide [expr {$epsilon0 * $epsroxo / $toxovo}]
            set length_cv [expr {$length + $lvaro * (1 + $lvarl * 1e-6 / $length) * (1 + $lvarw * 1e-6 / $width) - 2 * $lap + $dlq}]
            set width_cv [expr {$width + $wvaro - 2 * $wot + $dwq}]
            set total [expr {$total + $oxide * $width_cv * $length_cv}]
            foreach side [list $drain $source] {
                set factor [expr {$side eq $output ? 2 : 1}]
                set total [expr {$total + $factor * ($overlap_oxide * $width_cv * $lov + $cfrw * ($width + $dwq) / 1e-6)}]
            }
        } elseif {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] == 4} {
            lassign $words - first second value
            if {$input ni [list $first $second]} {
                continue
            }
            set factor [expr {$output in [list $first $second] ? 2 : 1}]
            set total [expr {$total + $factor * $value}]
        }
    }
    return [expr {$total * 1e15}]
}

# The hand figure takes the whole oxide capacitance over the whole swing, but
# the channel charge builds up only above threshold and the overlap regions
# partly deplete, so the simulated figure lies below it. The datasheets of
# make datasheets gave 0.82 of it for rb_inv_1 and 0.81 for sg13g2_inv_1 at
# the typical corner. A window of 0.7 to 1.0 still catches a figure doubled
# or halved.
test capacitance_hand {the datasheet's pin capacitance of both inverters lies between 0.7 and 1.0 of a hand figure from the model card} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        set ratio [expr {[sheet_figure rb_inv_1 typ_1p20V_25C "input capacitance, A (fF)" $column] / [hand_capacitance [netlist $cell] A Y]}]
        lappend result [expr {$ratio >= 0.7 && $ratio <= 1.0}]
    }
    set result
} -result {1 1}

test capacitance_hand_figure {the hand figure of rb_inv_1 adds up as written} -body {
    # gates 0.4327 + 0.4818, sides 3 x 0.3821 (NMOS) + 3 x 0.4312 (PMOS), couplings
    # 0.2 + 0.2 + 2 x 0.1, 3.954 fF in all; the VDD to Y coupling does not touch A
    format %.3f [hand_capacitance [file join $root tests cases datasheet rb_inv_1.spice] A Y]
} -result 3.954

# a value of the kit's model card, evaluated at pre_layout=0, one finger and corner factors of 1
proc kit_card_value {text model name} {
    set start [string first ".model $model " $text]
    if {$start < 0} {
        error "the kit's model card has no model $model"
    }
    set end [string first ".model " $text [expr {$start + 1}]]
    set block [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    if {![regexp "(?i)\\m$name\\s*=\\s*('\[^'\]*'|\\S+)" $block -> value]} {
        error "$model has no $name"
    }
    set value [string trim $value ']
    set value [regsub -all {\msg13g2_lv_[np]mos_[a-z]+\M} $value 1.0]
    set value [regsub -all {\mpre_layout\M} $value 0]
    return [expr [regsub -all {\mng\M} $value 1]]
}

test capacitance_card_is_kit {the hand figure's model card values are those of the kit} -body {
    set text [read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]
    set wrong {}
    dict for {model card} $model_card {
        dict for {name value} $card {
            set kit [kit_card_value $text $model $name]
            if {abs($kit - $value) > 1e-9 * abs($value)} {
                lappend wrong "$model $name $value (kit $kit)"
            }
        }
    }
    set wrong
} -result {}

test leakage_second_simulation {the datasheet's leakage of both inverters is the mean of a separate operating point run in each input state, within 2%} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        foreach corner $corners {
            set lines [list \
                LOW_INSTANCE [instance_line xlow $cell {A alow Y ylow VDD vddlow VSS vss}] \
                HIGH_INSTANCE [instance_line xhigh $cell {A ahigh Y yhigh VDD vddhigh VSS vss}]]
            set bench [run_bench inverter_leakage.sp $corner [list $cell] $lines {low_pw high_pw}]
            set mean [expr {([dict get $bench low_pw] + [dict get $bench high_pw]) / 2.0}]
            lappend result [near [sheet_figure rb_inv_1 $corner "leakage (pW)" $column] $mean 0.02]
        }
    }
    set result
} -result {1 1 1 1}

# tie levels and leakage of one pair from a DC sweep of the load current
proc tie_sweep {high low corner} {
    set lines [list \
        HIGH_INSTANCE [instance_line xhi $high {HI hi L_HI hi VDD vddhi VSS vss}] \
        LOW_INSTANCE [instance_line xlo $low {LO lo L_LO lo VDD vddlo VSS vss}]]
    return [run_bench tie_sweep.sp $corner [list $high $low] $lines {hi_drop_mv lo_rise_mv hi_leak_pw lo_leak_pw}]
}

test tie_level_second_simulation {both columns of both tie datasheets give the level of a DC sweep read at 10 uA, within 3%} -body {
    set result {}
    foreach {high low} {rb_tiehi rb_tielo sg13g2_tiehi sg13g2_tielo} column {0 1} {
        foreach corner $corners {
            set bench [tie_sweep $high $low $corner]
            set label "output off its rail at 10 uA (mV)"
            lappend result [near [sheet_figure rb_tiehi $corner $label $column] [dict get $bench hi_drop_mv] 0.03] \
                [near [sheet_figure rb_tielo $corner $label $column] [dict get $bench lo_rise_mv] 0.03]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test tie_levels_differ {tie-high and tie-low levels differ by more than the 3% bound, so a swap would show} -body {
    set result {}
    foreach {high low} {rb_tiehi rb_tielo sg13g2_tiehi sg13g2_tielo} {
        foreach corner $corners {
            set bench [tie_sweep $high $low $corner]
            set drop [dict get $bench hi_drop_mv]
            set rise [dict get $bench lo_rise_mv]
            lappend result [expr {abs($drop - $rise) > 0.03 * max($drop, $rise)}]
        }
    }
    set result
} -result {1 1 1 1}

# The sheet prints leakage to 0.1 pW, which is up to 1.1% of the tie cells'
# smallest figures, so the bound is 3%.
test tie_leakage_second_simulation {both columns of both tie datasheets give the supply current of the DC sweep at no load, within 3%} -body {
    set result {}
    foreach {high low} {rb_tiehi rb_tielo sg13g2_tiehi sg13g2_tielo} column {0 1} {
        foreach corner $corners {
            set bench [tie_sweep $high $low $corner]
            lappend result [near [sheet_figure rb_tiehi $corner "leakage (pW)" $column] [dict get $bench hi_leak_pw] 0.03] \
                [near [sheet_figure rb_tielo $corner "leakage (pW)" $column] [dict get $bench lo_leak_pw] 0.03]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# sg13g2_inv_1's A to Y delays in the kit's Liberty, looked up by OpenROAD's timer, in ps
proc kit_liberty_delays {corner} {
    set folder [file join $::scratch kit_liberty $corner]
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set handle [open $folder/top.v w]
    puts $handle "module top (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule"
    close $handle
    set handle [open $folder/run.tcl w]
    puts $handle [join [list \
        "read_lef $kit/lef/sg13g2_tech.lef" "read_lef $kit/lef/sg13g2_stdcell.lef" \
        "read_liberty $kit/lib/sg13g2_stdcell_$corner.lib" "read_verilog $folder/top.v" "link_design top" \
        "set_input_transition $sheet::slew \[get_ports a\]" "set_load $sheet::load \[get_ports y\]" \
        "report_dcalc -from u1/A -to u1/Y -digits 5"] \n]
    close $handle
    set report [exec openroad -no_init -exit $folder/run.tcl 2>@1]
    set delays {}
    foreach {edge pattern} {rise {A v -> Y \^} fall {A \^ -> Y v}} {
        if {![regexp "(?w)^$pattern\$.*?^Delay = (\\S+)\$" $report -> delay]} {
            error "OpenROAD gave no $edge delay of sg13g2_inv_1 at $corner"
        }
        dict set delays $edge [expr {1000.0 * $delay}]
    }
    return $delays
}

test kit_liberty_note {the note's kit delays equal OpenROAD's lookup in the kit's Liberty within 0.1 ps, edge by edge} -body {
    set text [sheet_text rb_inv_1]
    set result {}
    foreach corner $corners {
        if {![regexp "(\[0-9.\]+) ps rise and (\[0-9.\]+) ps fall at $corner" $text -> rise fall]} {
            error "the note of rb_inv_1 has no kit delays at $corner"
        }
        set timer [kit_liberty_delays $corner]
        lappend result [expr {abs($rise - [dict get $timer rise]) <= 0.1}] [expr {abs($fall - [dict get $timer fall]) <= 0.1}]
    }
    set result
} -result {1 1 1 1}

test area_ratio_inverter {rb_inv_1's area ratio is 3.15 / 3.78 at equal width} -body {
    # 1.44 x 3.15 = 4.536 um2 against 1.44 x 3.78 = 5.4432 um2
    list [sheet_figure rb_inv_1 "" "area (um2)" 2] [format %.3f [expr {3.15 / 3.78}]]
} -result {0.833 0.833}

test area_ratio_tie {rb_tiehi's area ratio is 1.44 x 3.15 against 1.92 x 3.78} -body {
    list [sheet_figure rb_tiehi "" "area (um2)" 2] [format %.3f [expr {1.44 * 3.15 / (1.92 * 3.78)}]]
} -result {0.625 0.625}

test grid_point_only {a point off the Liberty grid is refused} -body {
    sheet::liberty_delay [library typ_1p20V_25C] rb_inv_1 A Y rise 0.1 $sheet::load
} -returnCodes error -match glob -result {datasheet: 0.1 ns and 0.0234 pF are not a grid point*}

test two_inputs {a two-input cell gets a row for each arc and a capacitance for each input} -body {
    set extracted [file join $scratch extracted]
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/rowbase.toml sg13g2_nand2_1 \
        --to $extracted --out [file join $scratch extract_run] 2>@1} message]
    cd $here
    if {$status} {
        error $message
    }
    dict set sheet::kit_cells sg13g2_nand2_1 {kind logic inputs {A B} outputs {Y !(A&B)}}
    set figures [sheet::measure sg13g2_nand2_1 typ_1p20V_25C $extracted [file join $scratch nand2]]
    dict unset sheet::kit_cells sg13g2_nand2_1
    list [dict get $figures arcs] [dict get $figures inputs] \
        [expr {[dict get $figures delay_fall_ps.0] != [dict get $figures delay_fall_ps.1]}]
} -result {{{A to Y} {B to Y}} {A B} 1}

test build_into_scratch {the datasheets and run folders go where they are told, and the datasheets equal the built ones} -body {
    require_built $root build/lef/rowbase.lef build/lef/rowbase.lef
    sheet::build {rb_tiehi rb_tielo} $scratch/sheets [file join $root build] $scratch/sheet_runs
    set result {}
    foreach cell {rb_tiehi rb_tielo} {
        lappend result [expr {[read_text $scratch/sheets/$cell.md] eq [sheet_text $cell]}]
    }
    lappend result [file isdirectory $scratch/sheet_runs/tie] [file isdirectory $scratch/sheet_runs/char]
} -result {1 1 1 1}

test kit_cell_unknown {a kit cell that does not exist fails} -body {
    require_built $root build/lef/rowbase.lef build/lef/rowbase.lef
    set saved $sheet::pairs
    dict set sheet::pairs rb_inv_1 kit nokit_inv_1
    catch {sheet::build rb_inv_1 $scratch/out [file join $root build] $scratch/work} message
    set sheet::pairs $saved
    set message
} -result {datasheet: nokit_inv_1 is not a cell of the kit's library}

test netlist_garbled {a garbled extracted netlist fails} -body {
    sheet::measure rb_inv_1 typ_1p20V_25C [file join $root tests cases char garbled] $scratch
} -returnCodes error -match glob -result {char: *rb_inv_1.spice has no .ends}

file delete -force $scratch
cleanupTests
