# rowbase characteriser

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir ngspice.tcl]
source [file join $char_dir pool.tcl]
source [file join $char_dir cells.tcl]
source [file join $char_dir liberty.tcl]

namespace eval char {
    # input slew (20% to 80%, ns) and load (pF) grids
    # They are the kit's 7 x 7 grid with a slew of 0.0576 ns and loads of
    # 0.0056 and 0.0122 pF added where the tables bend (char/grid_study.tcl).
    # char::cell_loads scales the loads of a cell whose drive is above 1.
    variable slews {0.0186 0.0576 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0056 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # time points a window gets at least (count), and the largest time step (ps)
    # ngspice keeps to the largest step through an output edge, so the step
    # sets how finely the edge is drawn. A thousandth of the window is about
    # 1 ps at the lightest points and grows with the ramp and the load, as the
    # edges do.
    variable window_steps 1000
    variable max_step_ps 10

    # start of the first input edge (ns)
    variable start_ns 0.2

    # most ngspice runs at once (count)
    variable jobs_cap 8

    # grid point whose input charge gives the pin capacitance (0.0576 ns, 1 fF)
    variable cap_point {1 0}

    # levels of an input that starts no arc, for Simpson's rule (an even count)
    variable input_steps 24
}

proc char::fail {message} {
    return -code error "char: $message"
}

# read a setting from the environment
# An unset or empty setting gives the default.
proc char::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# read the port order of a subcircuit
proc char::ports {netlist cell} {
    set text [ngs::read_file $netlist]
    set pattern "(?in)^\\s*\\.subckt\\s+$cell\\s+(\[^\\n\]*)$"
    if {![regexp $pattern $text -> ports]} {
        fail "$netlist has no subcircuit $cell"
    }
    if {![regexp -nocase "(?n)^\\s*\\.ends" $text]} {
        fail "$netlist has no .ends"
    }
    set ports [string trim $ports]
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
            fail "$netlist: port \"$port\" of $cell can't be read"
        }
    }
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            fail "$netlist: $cell has no $supply port"
        }
    }
    return $ports
}

# write the instance line
# Each port goes on a node of its own name.
proc char::instance {cell ports} {
    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    return "xdut [join $nodes] $cell"
}

proc char::preamble {cell netlist corner title} {
    return "* $title\n[ngs::header $corner]\n.include $netlist\nvdd vdd 0 {vdd}\nvss vss 0 0"
}

# time the edges of one run
# It returns the ramp, the two input edges and the end, in ns.
proc char::times {slew load corner {drive 1}} {
    variable start_ns
    set ramp [expr {$slew / 0.6}]
    set slow [expr {[dict get [ngs::corner $corner] process] eq "ss" ? 1.6 : 1.0}]

    # round the windows up to 10 ps
    # ngspice stopped with "timestep too small" when the end of a run fell just
    # off the step grid.
    set window [expr {ceil(($ramp + $slow * (1.0 + 50.0 * $load / $drive)) * 100.0) / 100.0}]
    set first $start_ns
    set second [expr {$first + $window}]
    return [list $ramp $first $second [expr {$second + $window}]]
}

# pick the largest time step of a run (ps)
# It is a share of the window, so it follows the ramp and the load, up to max_step_ps.
proc char::max_step {window_ns} {
    variable window_steps
    variable max_step_ps
    if {![string is double -strict $window_ns] || $window_ns <= 0} {
        fail "window '$window_ns' ns is not a time above zero"
    }
    return [expr {min($max_step_ps, 1000.0 * $window_ns / $window_steps)}]
}

# write the transient deck of one arc
# The input rises and then falls while the side inputs are held.
proc char::arc_deck {cell ports netlist corner arc side slew load {overrun 0.1}} {
    set vdd [dict get [ngs::corner $corner] vdd]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set in [string tolower $input]
    set out [string tolower $output]
    lassign [times $slew $load $corner [drive $cell]] ramp first second stop
    set function [dict get $arc function]
    set inputs [dict get [cells::get $cell] inputs]
    set rises_with_input [cells::evaluate $function $inputs [dict merge $side [list $input 1]]]

    set lines [list [preamble $cell $netlist $corner "$cell $input to $output at $corner, slew $slew ns, load $load pF"]]
    lappend lines [format "vin %s 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)" $in \
        $first [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}]]
    foreach {pin level} $side {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines [instance $cell $ports] "cload $out 0 ${load}p"

    # name the output edges
    # The first follows the rising input and the second the falling one.
    set first_edge [expr {$rises_with_input ? "rise" : "fall"}]
    set second_edge [expr {$rises_with_input ? "fall" : "rise"}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    # A run can fail with "timestep too small" at its last time point, after
    # every measure, when that point falls badly; the spare decks end later.
    lappend lines ".control" [format "stop when time > %.6gn" [expr {$stop + $overrun}]]
    lappend lines [format "tran 1p %.6gn 0 %.6gp" [expr {10.0 * $stop}] [max_step [expr {$second - $first}]]]
    lappend lines "meas tran m_delay1 trig v($in) val=$half rise=1 targ v($out) val=$half $first_edge=1"
    lappend lines "meas tran m_delay2 trig v($in) val=$half fall=1 targ v($out) val=$half $second_edge=1"
    foreach {name edge} [list slew1 $first_edge slew2 $second_edge] {
        if {$edge eq "rise"} {
            lappend lines "meas tran m_$name trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
        } else {
            lappend lines "meas tran m_$name trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
        }
    }
    lappend lines [format "meas tran m_charge1 integ i(vdd) from=%.6gn to=%.6gn" $first $second]
    lappend lines [format "meas tran m_charge2 integ i(vdd) from=%.6gn to=%.6gn" $second $stop]
    lappend lines [format "meas tran m_input1 integ i(vin) from=%.6gn to=%.6gn" $first $second]
    lappend lines [format "meas tran m_input2 integ i(vin) from=%.6gn to=%.6gn" $second $stop]
    lappend lines [format "meas tran m_out0 find v($out) at=%.6gn" $first]
    lappend lines [format "meas tran m_out1 find v($out) at=%.6gn" $second]
    lappend lines [format "meas tran m_out2 find v($out) at=%.6gn" [expr {$stop - 0.001}]]
    foreach name {delay1 delay2 slew1 slew2 charge1 charge2 input1 input2 out0 out1 out2} {
        lappend lines "echo \"$name = \$&m_$name\""
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $first_edge $second_edge]
}

# write one DC deck over every input vector
# An antenna cell's diode leaks from its input, not from VDD, so its power is
# taken from the input sources as well, as the kit counts sg13g2_antennanp's.
proc char::leak_deck {cell ports netlist corner} {
    set vdd [dict get [ngs::corner $corner] vdd]
    set entry [cells::get $cell]
    set inputs [dict get $entry inputs]
    set lines [list [preamble $cell $netlist $corner "$cell leakage at $corner"]]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 0"
    }
    lappend lines [instance $cell $ports] ".control"
    set index 0
    foreach vector [cells::vectors $inputs] {
        set power "-i(vdd) * $vdd"
        foreach {pin level} $vector {
            set volts [expr {$level ? $vdd : 0}]
            lappend lines "alter v[string tolower $pin] dc = $volts"
            if {[dict get $entry kind] eq "antenna"} {
                append power " - i(v[string tolower $pin]) * $volts"
            }
        }
        lappend lines "op" "let leak$index = $power" "echo \"leak$index = \$&leak$index\""
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# write the AC deck of an input that starts no arc
# AC runs at even steps of the input's level stand in for a transient, which
# crawls on the kit's dantenna model (docs/characterisation.md).
proc char::input_deck {cell ports netlist corner input} {
    variable input_steps
    set vdd [dict get [ngs::corner $corner] vdd]
    set in [string tolower $input]
    set lines [list [preamble $cell $netlist $corner "$cell $input capacitance at $corner, $input_steps steps from 0 to $vdd V"]]
    lappend lines "vin $in 0 dc 0 ac 1"
    foreach other [dict get [cells::get $cell] inputs] {
        if {$other ne $input} {
            lappend lines "v[string tolower $other] [string tolower $other] 0 0"
        }
    }
    lappend lines [instance $cell $ports] ".control"
    for {set step 0} {$step <= $input_steps} {incr step} {
        lappend lines [format "alter vin dc = %.6g" [expr {$vdd * $step / $input_steps}]] \
            "ac lin 1 1meg 1meg" \
            "let cap$step = -imag(i(vin)) / (2 * pi * 1e6)" \
            "echo \"cap$step = \$&cap$step\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# sum an input's capacitance over its swing
# Simpson's rule gives the charge from 0 to VDD, which is divided by VDD. The
# charge is that of a slow edge, so both edges get the same figure (pF).
proc char::input_values {log folder} {
    variable input_steps
    if {$input_steps < 2 || $input_steps % 2} {
        fail "input_steps is $input_steps, not an even count from 2"
    }
    set names {}
    for {set step 0} {$step <= $input_steps} {incr step} {
        lappend names cap$step
    }
    set values [ngs::figures $log $names $folder]

    set sum 0.0
    for {set step 0} {$step <= $input_steps} {incr step} {
        set value [dict get $values cap$step]
        if {$value <= 0} {
            fail "$folder: capacitance [format %.6g $value] F at step $step of $input_steps is not above zero"
        }
        set weight [expr {$step == 0 || $step == $input_steps ? 1 : ($step % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    set picofarads [expr {$sum / (3.0 * $input_steps) * 1e12}]
    return [dict create rise $picofarads fall $picofarads]
}

# list the inputs that start no arc
proc char::lone_inputs {cell} {
    set driving [lmap arc [cells::arcs $cell] {dict get $arc input}]
    return [lmap input [dict get [cells::get $cell] inputs] {
        if {$input in $driving} continue
        set input
    }]
}

# measure each input that starts no arc
proc char::lone_capacitance {cell corner netlist ports folder} {
    set capacitance {}
    foreach input [lone_inputs $cell] {
        set run_folder $folder/$input/capacitance
        set log [ngs::run $run_folder [input_deck $cell $ports $netlist $corner $input]]
        dict set capacitance $input [input_values $log $run_folder]
    }
    return $capacitance
}

# read the table entries of one arc run
proc char::arc_values {log folder vdd load edges leakage} {
    set names {delay1 delay2 slew1 slew2 charge1 charge2 input1 input2 out0 out1 out2}
    set values [ngs::figures $log $names $folder]
    dict with values {}
    lassign $edges first_edge second_edge window1 window2

    # check the output at its rails
    set expected [list out0 [expr {$first_edge eq "rise" ? 0 : $vdd}] \
        out1 [expr {$first_edge eq "rise" ? $vdd : 0}] out2 [expr {$first_edge eq "rise" ? 0 : $vdd}]]
    foreach {name level} $expected {
        if {abs([set $name] - $level) > 0.01 * $vdd} {
            fail "$folder: output at [set $name] V, not at its rail, at the end of a window ($name)"
        }
    }

    set result {}
    foreach {delay slew charge input edge window} [list $delay1 $slew1 $charge1 $input1 $first_edge $window1 \
            $delay2 $slew2 $charge2 $input2 $second_edge $window2] {
        if {$slew <= 0} {
            fail "$folder: output slew $slew s is not above zero"
        }

        # take the energy from VDD
        # Leakage over the window comes off, and on a rising output the load's C VDD^2.
        set energy [expr {-$charge * $vdd - $leakage * $window * 1e-9}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set result $edge [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] \
            energy [expr {$energy * 1e12}] capacitance [expr {abs($input) / $vdd * 1e12}] \
            input_edge [expr {$edge eq $first_edge ? "rise" : "fall"}]]
    }
    return $result
}

# keep the slower of two side states
# The slew and energy of the slower one go with its delay.
proc char::worse {old new} {
    if {$old eq "" || [dict get $new delay] > [dict get $old delay]} {
        return $new
    }
    return $old
}

# read a cell's drive
# It is 1 unless char/cells.tcl gives one.
proc char::drive {cell} {
    set entry [cells::get $cell]
    set drive [expr {[dict exists $entry drive] ? [dict get $entry drive] : 1}]
    if {![string is integer -strict $drive] || $drive < 1} {
        fail "$cell: drive '$drive' is not a whole number from 1"
    }
    return $drive
}

# scale a cell's load index by its drive
# The first point stays, and the added points follow at the ratio of the last two.
proc char::cell_loads {cell {base ""}} {
    variable loads
    if {$base eq ""} {
        set base $loads
    }
    set entry [cells::get $cell]
    set drive [drive $cell]
    set added [expr {[dict exists $entry added_loads] ? [dict get $entry added_loads] : 0}]
    if {![string is integer -strict $added] || $added < 0} {
        fail "$cell: added_loads '$added' is not a whole number from 0"
    }
    # a stronger cell keeps the second point as well, where its first interval bends
    set result [lrange $base 0 [expr {$drive > 1 ? 1 : 0}]]
    foreach load [lrange $base 1 end] {
        lappend result [format %.6g [expr {$load * $drive}]]
    }
    for {set k 0} {$k < $added} {incr k} {
        set ratio [expr {[lindex $result end] / [lindex $result end-1]}]
        lappend result [format %.6g [expr {[lindex $result end] * $ratio}]]
    }
    return $result
}

# check a slew and a load grid
# Each must rise strictly and stay within the table edges. The load edge is
# 0.3 pF, or the last load of a cell's own index.
proc char::check_grid {slews loads {load_edge 0.3}} {
    foreach {name values low high} [list slew $slews 0.0186 2.5074 load $loads 0.001 $load_edge] {
        if {[llength $values] < 2} {
            fail "the $name grid needs two points at least"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$name grid point $value is not a number"
            }
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                fail "$name grid point $value lies past the table edge ($low to $high)"
            }
            if {$previous ne "" && $value <= $previous} {
                fail "the $name grid does not rise at $value"
            }
            set previous $value
        }
    }
}

# run the leakage of every input vector
# It returns {when picowatts vector} items.
proc char::leakage {cell corner netlist ports folder} {
    set log [ngs::run $folder/leakage [leak_deck $cell $ports $netlist $corner]]
    return [leakage_items $cell $log $folder/leakage]
}

# check a leakage run and list its items
# An antenna cell's diode has no bias when every input is low, so it may draw
# nothing at all there. Every other figure must be above zero.
proc char::leakage_items {cell log folder} {
    set entry [cells::get $cell]
    set vectors [cells::vectors [dict get $entry inputs]]
    set names {}
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lappend names leak$index
    }
    set values [ngs::figures $log $names $folder]

    set leakage {}
    set index 0
    foreach vector $vectors {
        set watts [dict get $values leak$index]
        set idle [expr {[dict get $entry kind] eq "antenna" && 1 ni [dict values $vector]}]
        if {$watts < 0 || ($watts == 0 && !$idle)} {
            fail "$folder: leakage $watts W of [cells::when $cell $vector] is [expr {$idle ? "below" : "not above"}] zero"
        }
        lappend leakage [list [cells::when $cell $vector] [expr {$watts * 1e12}] $vector]
        incr index
    }
    return $leakage
}

# plan a run for each arc, side state and grid point
# It returns the pool's jobs and the plan that reads their results.
proc char::arc_jobs {cell corner netlist ports folder slews loads} {
    set jobs {}
    set plan {}
    foreach arc [cells::arcs $cell] {
        set arc_name "[dict get $arc input]_[dict get $arc output]"
        foreach side [dict get $arc states] {
            set side_name [expr {[llength $side] ? [join [lmap {pin level} $side {string cat $pin $level}] _] : "only"}]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set slew [lindex $slews $i]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set load [lindex $loads $j]
                    set id [list $arc_name $side_name $i $j]
                    set run_folder $folder/$arc_name/$side_name/s${i}_l${j}
                    lassign [arc_deck $cell $ports $netlist $corner $arc $side $slew $load] deck first second
                    set spares [lmap overrun {0.137 0.271} {
                        lindex [arc_deck $cell $ports $netlist $corner $arc $side $slew $load $overrun] 0
                    }]
                    lassign [times $slew $load $corner [drive $cell]] ramp start middle stop
                    lappend jobs [list $id $run_folder $deck $spares]
                    dict set plan $id [list $arc $side $load [list $first $second [expr {$middle - $start}] [expr {$stop - $middle}]] $run_folder]
                }
            }
        }
    }
    return [list $jobs $plan]
}

# keep the slowest side state at each point
# Each input capacitance is the largest over the side states. results maps each
# plan id to {error log}.
proc char::worst_states {plan results vdd mean_leak label} {
    set failures {}
    set tables {}
    dict for {id plan_entry} $plan {
        lassign $plan_entry arc side load edges run_folder
        lassign [dict get $results $id] error log
        if {$error ne ""} {
            lappend failures $error
            continue
        }
        if {[catch {arc_values $log $run_folder $vdd $load $edges $mean_leak} values]} {
            lappend failures $values
            continue
        }

        lassign $id arc_name side_name i j
        foreach edge {rise fall} {
            set key [list $arc_name $edge $i $j]
            set new [dict get $values $edge]
            dict set new side $side
            set old [expr {[dict exists $tables $key] ? [dict get $tables $key] : ""}]
            dict set tables $key [worse $old $new]
            set cap_key [list $arc_name cap [dict get $new input_edge] $i $j]
            set old_cap [expr {[dict exists $tables $cap_key] ? [dict get $tables $cap_key] : 0.0}]
            dict set tables $cap_key [expr {max($old_cap, [dict get $new capacitance])}]
        }
    }
    if {[llength $failures] > 0} {
        fail "$label: [llength $failures] runs failed; first: [lindex $failures 0]"
    }
    return $tables
}

# put the arc tables in Liberty order
# Each entry keeps its side state, and each input gets its largest capacitance
# over its arcs at the capacitance point.
proc char::liberty_arcs {arcs tables slews loads cap_point} {
    set arcs_out {}
    lassign $cap_point cap_i cap_j
    set capacitance {}
    foreach arc $arcs {
        set arc_name "[dict get $arc input]_[dict get $arc output]"
        set arc_data [dict create input [dict get $arc input] output [dict get $arc output] sense [dict get $arc sense]]
        foreach edge {rise fall} {
            foreach quantity {delay slew energy side} {
                set rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend row [dict get [dict get $tables [list $arc_name $edge $i $j]] $quantity]
                    }
                    lappend rows $row
                }
                dict set arc_data $quantity $edge $rows
            }
        }
        lappend arcs_out $arc_data

        set pin [dict get $arc input]
        foreach edge {rise fall} {
            set value [dict get $tables [list $arc_name cap $edge $cap_i $cap_j]]
            if {![dict exists $capacitance $pin $edge] || $value > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $value
            }
        }
    }
    return [list $arcs_out $capacitance]
}

# characterise cells at one corner
proc char::corner {cells corner build {extracted ""} {loads_of char::cell_loads}} {
    variable slews
    variable loads
    variable jobs_cap
    variable cap_point
    set vdd [dict get [ngs::corner $corner] vdd]
    set workers [pool::size $jobs_cap]
    set library {}
    check_grid $slews $loads
    if {$extracted eq ""} {
        set extracted $build/extracted
    }

    foreach cell $cells {
        set entry [cells::get $cell]
        set kind [dict get $entry kind]
        set data [dict create kind $kind outputs [dict get $entry outputs] inputs [dict get $entry inputs]]
        if {$kind in {physical filler}} {
            dict set data leakage {}
            dict set library $cell $data
            puts "char: $cell at $corner: no devices to simulate"
            continue
        }
        set netlist [file normalize $extracted/$cell.spice]
        set ports [ports $netlist $cell]
        set folder [file normalize $build/char/$corner/$cell]
        file delete -force $folder

        # run leakage, which is all that a decap needs
        set leakage [leakage $cell $corner $netlist $ports $folder]
        dict set data leakage $leakage
        if {$kind eq "decap"} {
            dict set library $cell $data
            puts "char: $cell at $corner: one leakage run"
            continue
        }

        # run each input that starts no arc
        # An antenna cell needs nothing more.
        set lone [lone_capacitance $cell $corner $netlist $ports $folder]
        if {$kind eq "antenna"} {
            dict set data capacitance $lone
            dict set library $cell $data
            puts "char: $cell at $corner: [dict size $lone] input [expr {[dict size $lone] == 1 ? "run" : "runs"}] and one leakage run"
            continue
        }

        # run every arc
        set cell_loads [{*}$loads_of $cell]
        check_grid $slews $cell_loads [lindex [cell_loads $cell] end]
        dict set data loads $cell_loads
        set mean_leak [expr {[tcl::mathop::+ {*}[lmap item $leakage {lindex $item 1}]] / [llength $leakage] * 1e-12}]
        lassign [arc_jobs $cell $corner $netlist $ports $folder $slews $cell_loads] jobs plan
        set results [pool::run $jobs $workers "$cell at $corner:"]

        # keep the worst side states in Liberty form
        set tables [worst_states $plan $results $vdd $mean_leak "$cell at $corner"]
        lassign [liberty_arcs [cells::arcs $cell] $tables $slews $cell_loads $cap_point] arcs capacitance
        dict set data arcs $arcs
        dict set data capacitance [dict merge $capacitance $lone]
        dict set library $cell $data
        puts "char: $cell at $corner: [llength $jobs] transients and one leakage run"
    }
    return $library
}

# run from the command line
# tclsh char/char.tcl CORNER [CELL...] reads the build folder from RB_BUILD and
# the library's cells from RB_CELLS.
if {[info exists argv0] && [file tail $argv0] eq "char.tcl"} {
    set build [char::setting RB_BUILD build]
    lassign $argv corner
    set cells [lrange $argv 1 end]
    if {$corner eq ""} {
        puts stderr "usage: tclsh char/char.tcl CORNER \[CELL...\]"
        exit 2
    }

    # write some cells to a file of their own, never to the library's
    # The library holds the drawn cells that make lists, which can be fewer
    # than the cells with a function in char/cells.tcl.
    set path $build/lib/rowbase_$corner.lib
    if {[llength $cells] == 0} {
        set cells [char::setting RB_CELLS [cells::names]]
    } else {
        set path $build/char/$corner/some_cells.lib
    }
    if {[catch {
        ngs::pdk_root
        ngs::corner $corner
        set library [char::corner $cells $corner $build]
        liberty::write $path $corner $library $char::slews $char::loads $build/lef/rowbase.lef
        puts "char: wrote $path"
    } message]} {
        puts stderr $message
        exit 1
    }
}
