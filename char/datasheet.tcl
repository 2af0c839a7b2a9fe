# rowbase datasheets

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches kit_tie_level.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]
source [file join [file dirname [file normalize [info script]]] spice_read.tcl]

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # comparison point, on both libraries' grids
    variable slew 0.0966
    variable load 0.0234

    # nearest kit cell and a line on each cell
    variable pairs {
        rb_tap    {kit "" about "NWell and substrate ties; the endcap of every row and the tap inside it"}
        rb_fill_1 {kit sg13g2_fill_1 about "filler of one site, with rails, NWell and pSD only"}
        rb_fill_2 {kit sg13g2_fill_2 about "filler of two sites"}
        rb_fill_4 {kit sg13g2_fill_4 about "filler of four sites"}
        rb_decap_4 {kit sg13g2_decap_4 about "decoupling capacitor of four sites, made of a long-channel NMOS with its gate on VDD and a long-channel PMOS with its gate on VSS"}
        rb_tiehi  {kit sg13g2_tiehi about "constant 1 through a PMOS whose gate a diode-connected NMOS holds low"}
        rb_tielo  {kit sg13g2_tielo about "constant 0 through an NMOS whose gate a diode-connected PMOS holds high"}
        rb_inv_1  {kit sg13g2_inv_1 about "inverter"}
        rb_nand2_1 {kit sg13g2_nand2_1 about "two-input NAND gate"}
        rb_aoi21_1 {kit sg13g2_a21oi_1 about "and-or-invert gate, whose output is low when A1 and A2 are both high or B is high"}
        rb_buf_2  {kit sg13g2_buf_2 about "buffer of drive 2, an inverter driving an output stage of two fingers"}
        rb_inv_4  {kit sg13g2_inv_4 about "inverter of drive 4, four fingers in one diffusion strip"}
        rb_antenna {kit sg13g2_antennanp about "antenna cell: a dantenna diode from A to VSS, with a substrate tie of its own"}
    }

    # kit cells as the characteriser reads them
    variable kit_cells {
        sg13g2_fill_1 {kind filler}
        sg13g2_fill_2 {kind filler}
        sg13g2_fill_4 {kind filler}
        sg13g2_decap_4 {kind decap}
        sg13g2_tiehi  {kind tie outputs {L_HI 1}}
        sg13g2_tielo  {kind tie outputs {L_LO 0}}
        sg13g2_inv_1  {kind logic inputs {A} outputs {Y !A}}
        sg13g2_nand2_1 {kind logic inputs {A B} outputs {Y {!(A & B)}}}
        sg13g2_a21oi_1 {kind logic inputs {A1 A2 B1} outputs {Y {!((A1 & A2) | B1)}}}
        sg13g2_buf_2  {kind logic drive 2 inputs {A} outputs {X A}}
        sg13g2_inv_4  {kind logic drive 4 inputs {A} outputs {Y !A}}
        sg13g2_antennanp {kind antenna inputs {A}}
    }
    variable corners {typ_1p20V_25C slow_1p08V_125C}
}

proc sheet::fail {message} {
    return -code error "datasheet: $message"
}

# choose a cell's datasheet loads
# They are 1 fF, the comparison load and, for a drive above 1, the comparison
# load times the drive.
proc sheet::loads {cell} {
    variable load
    set drive [char::drive $cell]
    set loads [list 0.001 $load]
    if {$drive > 1} {
        lappend loads [format %.6g [expr {$load * $drive}]]
    }
    return $loads
}

# measure one cell at one corner
proc sheet::measure {cell corner extracted work {loads ""}} {
    variable slew
    variable load
    variable kit_cells
    if {[dict exists $kit_cells $cell]} {
        dict set cells::table $cell [dict get $kit_cells $cell]
    }
    set kind [dict get [cells::get $cell] kind]
    if {$kind in {physical filler}} {
        return [dict create kind $kind]
    }
    if {$loads eq ""} {
        set loads [list 0.001 $load]
    }

    # characterise on two slews whose upper point is the comparison point
    set saved [list $char::slews $char::cap_point]
    set char::slews [list 0.0186 $slew]
    set char::cap_point {1 0}
    set loads_of [list apply {{loads cell} {return $loads}} $loads]
    set status [catch {char::corner $cell $corner $work $extracted $loads_of} library]
    lassign $saved char::slews char::cap_point
    if {$status} {
        return -code error $library
    }

    set data [dict get $library $cell]
    set figures [dict create kind $kind]
    set leakage [lmap item [dict get $data leakage] {lindex $item 1}]
    dict set figures leakage_pw [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage]}]
    if {$kind eq "decap"} {
        dict set figures decap_ff [decap_capacitance $cell $corner $extracted $work]
        return $figures
    }

    # give an antenna cell's diode areas in place of its leakage
    # Its Liberty holds the leakage.
    if {$kind eq "antenna"} {
        dict unset figures leakage_pw
        set figures [dict merge $figures [diode_areas [spiceread::read_netlist [file join $extracted $cell.spice] $cell]]]
    }

    # number the arcs and inputs by place
    # Kit pins with other names then line up.
    set index 0
    foreach arc [lsort -command compare_arcs [dict get [dict merge {arcs {}} $data] arcs]] {
        dict lappend figures arcs "[dict get $arc input] to [dict get $arc output]"
        foreach edge {rise fall} {
            foreach {j suffix} [lrange {1 "" 2 .drive} 0 [expr {2 * [llength $loads] - 3}]] {
                dict set figures delay_${edge}_ps.$index$suffix [expr {1000.0 * [lindex [dict get $arc delay $edge] 1 $j]}]
                dict set figures slew_${edge}_ps.$index$suffix [expr {1000.0 * [lindex [dict get $arc slew $edge] 1 $j]}]
                dict set figures side_$edge.$index$suffix [lindex [dict get $arc side $edge] 1 $j]
            }
        }
        incr index
    }
    set index 0
    foreach pin [lsort [dict keys [dict get [dict merge {capacitance {}} $data] capacitance]]] {
        set edges [dict get $data capacitance $pin]
        dict lappend figures inputs $pin
        dict set figures capacitance_ff.$index [expr {500.0 * ([dict get $edges rise] + [dict get $edges fall])}]
        incr index
    }
    return $figures
}

# measure a decap's capacitance (fF)
# benches/decap_dc.sp runs at the corner's own supply.
proc sheet::decap_capacitance {cell corner extracted work} {
    variable root
    set netlist [file normalize $extracted/$cell.spice]
    set nodes {}
    foreach port [char::ports $netlist $cell] {
        if {$port ni {VDD VSS}} {
            fail "$cell has the port $port besides VDD and VSS, so it can't take the decap bench"
        }
        lappend nodes [string tolower $port]
    }

    # put the cell in place of the bench's own instance
    set lines [split [ngs::body [ngs::read_file $root/benches/decap_dc.sp]] \n]
    set found [lsearch -all -regexp $lines {(?i)^\s*x\S*\s.*\srb_decap_4\s*$}]
    if {[llength $found] != 1} {
        fail "benches/decap_dc.sp has [llength $found] instance lines of rb_decap_4, not one"
    }
    set index [lindex $found 0]
    set lines [lreplace $lines $index $index "xdut [join $nodes] $cell"]
    set deck "* decap_dc.sp on $cell at $corner\n[ngs::header $corner]\n.include $netlist\n[join $lines \n]\n.end"

    set folder $work/decap/$cell/$corner
    set capacitance [dict get [ngs::figures [ngs::run $folder $deck] cap_ff $folder] cap_ff]
    if {$capacitance <= 0} {
        fail "$folder: cap_ff = $capacitance is not above zero"
    }
    return $capacitance
}

# sum the diode areas of a netlist (um2)
# Each diode type gets its own sum, and the total follows.
proc sheet::diode_areas {netlist} {
    set areas {diode_um2.dantenna 0.0 diode_um2.dpantenna 0.0}
    foreach diode [dict get $netlist diodes] {
        dict set areas diode_um2.[dict get $diode model] \
            [expr {[dict get $areas diode_um2.[dict get $diode model]] + [dict get $diode w] * [dict get $diode l]}]
    }
    dict set areas diode_um2 [expr {[dict get $areas diode_um2.dantenna] + [dict get $areas diode_um2.dpantenna]}]
    return $areas
}

# read a Liberty delay at a grid point (ps)
proc sheet::liberty_delay {library cell input output edge slew load} {
    set pin [libread::pin [libread::cell $library $cell] $output]
    set timing ""
    foreach group [libread::timing $pin] {
        if {[string trim [libread::attribute $group related_pin] \"] eq $input} {
            set timing $group
            break
        }
    }
    if {$timing eq ""} {
        fail "$cell has no timing arc from $input to $output in the Liberty"
    }
    set table [libread::table [libread::child $timing cell_$edge [libread::name [lindex [libread::children $timing cell_$edge] 0]]]]
    set i [lsearch -real [dict get $table index_1] $slew]
    set j [lsearch -real [dict get $table index_2] $load]
    if {$i < 0 || $j < 0} {
        fail "$slew ns and $load pF are not a grid point of $cell's cell_$edge"
    }
    return [expr {1000.0 * [lindex [dict get $table values] $i $j]}]
}

proc sheet::compare_arcs {first second} {
    return [string compare "[dict get $first output] [dict get $first input]" "[dict get $second output] [dict get $second input]"]
}

proc sheet::value {figures name format} {
    if {![dict exists $figures $name]} {
        return "-"
    }
    return [format $format [dict get $figures $name]]
}

proc sheet::ratio {figures kit_figures name} {
    if {![dict exists $figures $name] || ![dict exists $kit_figures $name] || [dict get $kit_figures $name] == 0} {
        return "-"
    }
    return [format %.2f [expr {[dict get $figures $name] / [dict get $kit_figures $name]}]]
}

# trace the stack through an input's device
# The stack is the shortest conducting path from the output to the rail of the
# edge that passes a device of the input, at the input levels that levels gives.
# It returns {devices position narrowest inner}, or an empty string when there
# is no such path. The position counts from the output, narrowest is the least
# W/L, and inner holds the nodes between.
proc sheet::stack {netlist output edge input levels} {
    set type [expr {$edge eq "rise" ? "p" : "n"}]
    set rail [expr {$edge eq "rise" ? "VDD" : "VSS"}]
    set conducting {}
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        if {[dict get $device type] ne $type} {
            continue
        }
        if {$gate in {VDD VSS}} {
            set level [expr {$gate eq "VDD"}]
        } elseif {[dict exists $levels $gate]} {
            set level [dict get $levels $gate]
        } else {
            continue
        }
        if {$level == ($type eq "n")} {
            lappend conducting $device
        }
    }

    set best ""
    foreach path [spiceread::paths $conducting $output $rail [list $output]] {
        set position 0
        set narrowest ""
        set inner {}
        set node $output
        set index 0
        foreach device $path {
            incr index
            if {$position == 0 && [dict get $device gate] eq $input} {
                set position $index
            }
            set ratio [expr {[dict get $device w] / [dict get $device l]}]
            if {$narrowest eq "" || $ratio < $narrowest} {
                set narrowest $ratio
            }
            set node [dict get $device [expr {[dict get $device drain] eq $node ? "source" : "drain"}]]
            if {$node ne $rail} {
                lappend inner $node
            }
        }
        if {$position == 0} {
            continue
        }
        set candidate [list [llength $path] $position $narrowest $inner]
        if {$best eq "" || [llength $path] < [lindex $best 0] || ([llength $path] == [lindex $best 0] && $position < [lindex $best 1])} {
            set best $candidate
        }
    }
    return $best
}

# compare a figure with the kit cell's
# It is true when this cell's figure is larger as printed, and by over 1%.
proc sheet::larger {own kit format} {
    return [expr {[format $format $own] > [format $format $kit] && $own > 1.01 * $kit}]
}

proc sheet::side_text {side} {
    if {[llength $side] == 0} {
        return "none"
    }
    return [join [lmap {pin level} $side {string cat $pin = $level}] " "]
}

# find the causes of a slower arc
# The side state, the conducting stack and the capacitance on its nodes are
# compared. own and kit are dicts of cell, netlist, input, output, side and
# function, and pins maps the kit cell's pins to this cell's.
proc sheet::arc_causes {own kit edge pins} {
    set causes {}
    set output [dict get $own output]
    set input [dict get $own input]
    set rail [expr {$edge eq "rise" ? "VDD" : "VSS"}]

    # compare the side states under this cell's pin names
    set mapped {}
    foreach {pin level} [dict get $kit side] {
        dict set mapped [dict get $pins $pin] $level
    }
    if {[lsort -stride 2 $mapped] ne [lsort -stride 2 [dict get $own side]]} {
        lappend causes "the bench's slowest side state is [side_text [dict get $own side]] here and [side_text [dict get $kit side]] in [dict get $kit cell]"
    }

    # trace each cell's stack with the input at the level that makes the edge
    set stacks {}
    foreach view [list $own $kit] {
        set levels ""
        foreach level {0 1} {
            set vector [dict merge [dict get $view side] [list [dict get $view input] $level]]
            if {[cells::evaluate [dict get $view function] [dict keys $vector] $vector] == ($edge eq "rise")} {
                set levels $vector
            }
        }
        if {$levels eq ""} {
            fail "[dict get $view cell]: no level of [dict get $view input] makes a $edge at [dict get $view output]"
        }
        lappend stacks [stack [dict get $view netlist] [dict get $view output] $edge [dict get $view input] $levels]
    }
    lassign $stacks own_stack kit_stack
    if {$own_stack eq "" || $kit_stack eq ""} {
        lappend causes "the path from $output to $rail through $input's device could not be traced in both netlists"
    } else {
        lassign $own_stack own_count own_position own_narrowest own_inner
        lassign $kit_stack kit_count kit_position kit_narrowest kit_inner
        if {$own_count > $kit_count} {
            lappend causes "a longer series stack ($own_count devices from $output to $rail against $kit_count)"
        }
        if {$own_position != $kit_position} {
            lappend causes "$input's device at place $own_position of $own_count from $output here and $kit_position of $kit_count in [dict get $kit cell]"
        }
        if {[larger [expr {1.0 / $own_narrowest}] [expr {1.0 / $kit_narrowest}] %.3f]} {
            lappend causes [format "a narrower device on that path (W/L %.2f against %.2f)" $own_narrowest $kit_narrowest]
        }
        set inner {}
        foreach view [list $own $kit] nodes [list $own_inner $kit_inner] {
            set netlist [dict get $view netlist]
            lappend inner [tcl::mathop::+ 0.0 {*}[lmap node $nodes {spiceread::wiring $netlist $node}]] \
                [tcl::mathop::+ 0.0 {*}[lmap node $nodes {spiceread::diffusion $netlist $node}]]
        }
        lassign $inner own_wiring own_area kit_wiring kit_area
        if {[larger $own_wiring $kit_wiring %.3f]} {
            lappend causes [format "more wiring capacitance on the stack's inner nodes (%.3f against %.3f fF)" $own_wiring $kit_wiring]
        }
        if {[larger $own_area $kit_area %.3f]} {
            lappend causes [format "more drain and source area on the stack's inner nodes (%.3f against %.3f um2)" $own_area $kit_area]
        }
    }

    # compare the output node and its coupling to the input
    set own_net [dict get $own netlist]
    set kit_net [dict get $kit netlist]
    set kit_output [dict get $kit output]
    set kit_input [dict get $kit input]
    foreach {name own_value kit_value unit text} [list \
            wiring [spiceread::wiring $own_net $output] [spiceread::wiring $kit_net $kit_output] fF "more wiring capacitance on $output" \
            area [spiceread::diffusion $own_net $output] [spiceread::diffusion $kit_net $kit_output] um2 "more drain and source area on $output" \
            coupling [spiceread::wiring $own_net $input $output] [spiceread::wiring $kit_net $kit_input $kit_output] fF "more coupling from $input to $output"] {
        if {[larger $own_value $kit_value %.3f]} {
            lappend causes [format "%s (%.3f against %.3f %s)" $text $own_value $kit_value $unit]
        }
    }
    if {[llength $causes] == 0} {
        lappend causes "no difference in side state, series stack, device size or node capacitance that would slow this cell was found"
    }
    return $causes
}

# find the causes of a larger input capacitance
proc sheet::capacitance_causes {own_net kit_net pin kit_pin outputs kit_outputs} {
    set causes {}
    set own_coupling [tcl::mathop::+ 0.0 {*}[lmap output $outputs {spiceread::wiring $own_net $pin $output}]]
    set kit_coupling [tcl::mathop::+ 0.0 {*}[lmap output $kit_outputs {spiceread::wiring $kit_net $kit_pin $output}]]
    foreach {own_value kit_value format text} [list \
            [spiceread::gate_area $own_net $pin] [spiceread::gate_area $kit_net $kit_pin] "more gate area on %s (%.4f against %.4f um2)" $pin \
            [spiceread::wiring $own_net $pin] [spiceread::wiring $kit_net $kit_pin] "more wiring capacitance on %s (%.3f against %.3f fF)" $pin \
            $own_coupling $kit_coupling "more coupling from %s to the output (%.3f against %.3f fF)" $pin] {
        if {[larger $own_value $kit_value %.4f]} {
            lappend causes [format $format $text $own_value $kit_value]
        }
    }
    if {[llength $causes] == 0} {
        lappend causes "no difference in gate area or wiring capacitance on $pin that would raise it was found"
    }
    return $causes
}

# find the causes of a larger leakage
proc sheet::leakage_causes {own_net kit_net} {
    set figures {}
    foreach netlist [list $own_net $kit_net] {
        set widths {n 0.0 p 0.0}
        set shortest ""
        foreach device [dict get $netlist devices] {
            dict set widths [dict get $device type] [expr {[dict get $widths [dict get $device type]] + [dict get $device w]}]
            if {$shortest eq "" || [dict get $device l] < $shortest} {
                set shortest [dict get $device l]
            }
        }
        lappend figures [list [dict get $widths n] [dict get $widths p] [llength [dict get $netlist devices]] $shortest]
    }
    lassign $figures own kit
    set causes {}
    foreach index {0 1} type {NMOS PMOS} {
        if {[larger [lindex $own $index] [lindex $kit $index] %.3f]} {
            lappend causes [format "more %s width (%.2f against %.2f um)" $type [lindex $own $index] [lindex $kit $index]]
        }
    }
    if {[lindex $own 2] > [lindex $kit 2]} {
        lappend causes "more devices ([lindex $own 2] against [lindex $kit 2])"
    }
    if {[larger [expr {1.0 / [lindex $own 3]}] [expr {1.0 / [lindex $kit 3]}] %.4f]} {
        lappend causes [format "a shorter channel (L %.3f against %.3f um)" [lindex $own 3] [lindex $kit 3]]
    }
    if {[llength $causes] == 0} {
        lappend causes "no difference in device count, width or length that would raise it was found"
    }
    return $causes
}

# find why a tie output lies further from its rail
# The output device and what holds its gate are compared.
proc sheet::tie_causes {own_net kit_net kit_cell output kit_output level} {
    set rail [expr {$level ? "VDD" : "VSS"}]
    set figures {}
    foreach netlist [list $own_net $kit_net] node [list $output $kit_output] {
        set device ""
        foreach candidate [dict get $netlist devices] {
            if {[lsort [list [dict get $candidate drain] [dict get $candidate source]]] eq [lsort [list $node $rail]]} {
                set device $candidate
            }
        }
        if {$device eq ""} {
            fail "no device joins $node to $rail"
        }

        # find whether a device drives the gate
        # A gate held by diode-connected devices only has none.
        set gate [dict get $device gate]
        set driven 0
        foreach other [dict get $netlist devices] {
            if {$gate in [list [dict get $other drain] [dict get $other source]] && [dict get $other gate] ne $gate} {
                set driven 1
            }
        }
        lappend figures [list [expr {[dict get $device w] / [dict get $device l]}] $driven]
    }
    lassign $figures own kit
    set causes {}
    if {[larger [expr {1.0 / [lindex $own 0]}] [expr {1.0 / [lindex $kit 0]}] %.3f]} {
        lappend causes [format "a narrower output device (W/L %.2f against %.2f)" [lindex $own 0] [lindex $kit 0]]
    }
    if {![lindex $own 1] && [lindex $kit 1]} {
        lappend causes "the output device's gate is held by a diode-connected device only here, and driven in $kit_cell"
    }
    if {[llength $causes] == 0} {
        lappend causes "no difference in the output device's size or in what holds its gate was found"
    }
    return $causes
}

# find the causes of a larger decap capacitance
# With per_area set, the capacitance for each um2 of cell is compared.
proc sheet::decap_causes {own_net kit_net own_area kit_area per_area} {
    set causes {}
    set own_gate [spiceread::rail_gate_area $own_net]
    set kit_gate [spiceread::rail_gate_area $kit_net]
    set own_wiring [spiceread::wiring $own_net VDD VSS]
    set kit_wiring [spiceread::wiring $kit_net VDD VSS]
    if {$per_area} {
        if {[larger [expr {$own_gate / $own_area}] [expr {$kit_gate / $kit_area}] %.3f]} {
            lappend causes [format "a larger share of the cell under gate oxide between the rails (%.1f%% against %.1f%%)" \
                [expr {100.0 * $own_gate / $own_area}] [expr {100.0 * $kit_gate / $kit_area}]]
        }
        if {[larger [expr {$own_wiring / $own_area}] [expr {$kit_wiring / $kit_area}] %.4f]} {
            lappend causes [format "more wiring capacitance between VDD and VSS for each um2 of cell (%.4f against %.4f fF)" \
                [expr {$own_wiring / $own_area}] [expr {$kit_wiring / $kit_area}]]
        }
    } else {
        if {[larger $own_gate $kit_gate %.4f]} {
            lappend causes [format "more gate area between the rails (%.4f against %.4f um2)" $own_gate $kit_gate]
        }
        if {[larger $own_wiring $kit_wiring %.3f]} {
            lappend causes [format "more wiring capacitance between VDD and VSS (%.3f against %.3f fF)" $own_wiring $kit_wiring]
        }
    }
    if {[llength $causes] == 0} {
        lappend causes "no difference in gate area or wiring capacitance between the rails that would raise it was found"
    }
    return $causes
}

# find the causes of a ratio above 1.00
# Both extracted netlists are read.
proc sheet::causes {cell kit name own other extracted} {
    set own_net [spiceread::read_netlist [file join $extracted $cell.spice] $cell]
    set kit_net [spiceread::read_netlist [file join $extracted $kit.spice] $kit]
    set own_outputs [dict get [cells::get $cell] outputs]
    set kit_outputs [dict get [cells::get $kit] outputs]

    # map the kit pins by their place among the inputs
    set own_inputs [dict get [dict merge {inputs {}} $own] inputs]
    set kit_inputs [dict get [dict merge {inputs {}} $other] inputs]
    set pins {}
    foreach pin $kit_inputs own_pin $own_inputs {
        dict set pins $pin $own_pin
    }

    if {[regexp {^(?:delay|slew)_(rise|fall)_ps\.([0-9]+)(\.drive)?$} $name -> edge index suffix]} {
        set views {}
        foreach figures [list $own $other] view_cell [list $cell $kit] netlist [list $own_net $kit_net] outputs [list $own_outputs $kit_outputs] {
            lassign [lindex [dict get $figures arcs] $index] input - output
            lappend views [dict create cell $view_cell netlist $netlist input $input output $output \
                side [dict get $figures side_$edge.$index$suffix] function [dict get $outputs $output]]
        }
        return [arc_causes {*}$views $edge $pins]
    }
    if {[regexp {^capacitance_ff\.([0-9]+)$} $name -> index]} {
        return [capacitance_causes $own_net $kit_net [lindex $own_inputs $index] [lindex $kit_inputs $index] \
            [dict keys $own_outputs] [dict keys $kit_outputs]]
    }
    if {$name eq "leakage_pw"} {
        return [leakage_causes $own_net $kit_net]
    }
    if {$name in {decap_ff decap_ff_per_um2}} {
        return [decap_causes $own_net $kit_net [dict get $own area_um2] [dict get $other area_um2] \
            [expr {$name eq "decap_ff_per_um2"}]]
    }
    if {$name eq "tie_mv"} {
        lassign $own_outputs output level
        return [tie_causes $own_net $kit_net $kit $output [lindex $kit_outputs 0] $level]
    }
    fail "$cell: no cause finder for the figure $name"
}

# turn phrases into sentences
proc sheet::sentences {phrases} {
    return [join [lmap phrase $phrases {string cat [string toupper [string index $phrase 0]] [string range $phrase 1 end] .}]]
}

# write one datasheet in Markdown
# The folder extracted holds both cells' netlists.
proc sheet::text {cell kit about ports function sizes kit_sizes results extracted} {
    variable slew
    variable load
    variable corners
    lassign [dict get $sizes $cell] width height
    set out {}
    lappend out "<!-- $cell datasheet, generated by char/datasheet.tcl (make datasheets); do not edit -->" ""
    lappend out "# $cell" ""
    lappend out "[string toupper [string index $about 0]][string range $about 1 end]. The cell is [format %.2f $width] x [format %.2f $height] um on the 3.15 um row of docs/template.md." ""

    # list the pins
    lappend out "| Pin | Direction | Function |" "| --- | --- | --- |"
    foreach port $ports {
        switch -- $port {
            VDD { lappend out "| VDD | supply | power |" }
            VSS { lappend out "| VSS | supply | ground |" }
            default {
                if {[dict exists $function $port]} {
                    lappend out "| $port | output | [dict get $function $port] |"
                } else {
                    lappend out "| $port | input | |"
                }
            }
        }
    }
    lappend out ""

    # compare the size with the kit cell
    lappend out "## Size" ""
    if {$kit eq ""} {
        lappend out "The kit has no tap cell, because its cells carry their own ties under the rails." ""
        lappend out "| Figure | $cell |" "| --- | --- |"
        lappend out [format "| width x height (um) | %.2f x %.2f |" $width $height]
        lappend out [format "| area (um2) | %.3f |" [expr {$width * $height}]] ""
        return "[join $out \n]\n"
    }
    lassign [dict get $kit_sizes $kit] kit_width kit_height
    set area [expr {$width * $height}]
    set kit_area [expr {$kit_width * $kit_height}]
    lappend out "| Figure | $cell | $kit | Ratio |" "| --- | --- | --- | --- |"
    lappend out [format "| width x height (um) | %.2f x %.2f | %.2f x %.2f | |" $width $height $kit_width $kit_height]
    lappend out [format "| area (um2) | %.3f | %.3f | %.3f |" $area $kit_area [expr {$area / $kit_area}]]

    # add an antenna cell's diode areas, which no corner changes
    set own_typ [dict get $results typ_1p20V_25C $cell]
    if {[dict get $own_typ kind] eq "antenna"} {
        set kit_typ [dict get $results typ_1p20V_25C $kit]
        foreach {name label} {diode_um2.dantenna "diode area, dantenna from VSS to A (um2)"
                diode_um2.dpantenna "diode area, dpantenna from A to VDD (um2)" diode_um2 "diode area in all (um2)"} {
            set values [lmap figures [list $own_typ $kit_typ] {
                expr {[dict get $figures $name] > 0 ? [format %.3f [dict get $figures $name]] : "none"}
            }]
            set ratio [expr {"none" in $values ? "| |" : "| [ratio $own_typ $kit_typ $name] |"}]
            lappend out "| $label | [join $values { | }] $ratio"
        }
    }
    set source "The sizes come from build/lef/rowbase.lef and the kit's sg13g2_stdcell.lef."
    if {[dict get $own_typ kind] eq "antenna"} {
        append source " The diode areas are the w x l of each diode in the netlists that `signoff extract` writes, which is the area that the kit's diode models take."
    }
    lappend out "" $source ""
    if {[format %.3f [expr {$area / $kit_area}]] > 1.0} {
        lappend out [format "The area ratio is above 1.00 because the cell is %.2f um wide against %.2f um, more than the lower row makes up." $width $kit_width] ""
    }

    # compare the figures with the kit cell
    set kind [dict get [dict get $results typ_1p20V_25C $cell] kind]
    if {$kind in {physical filler}} {
        lappend out "A filler has no devices, so it has no delay or leakage to compare." ""
        return "[join $out \n]\n"
    }
    lappend out "## Figures beside $kit" ""
    set drive_load ""
    if {$kind eq "logic"} {
        lappend out "Both cells were extracted by `signoff extract` and simulated by the same bench at an input slew of $slew ns (20% to 80%, a straight ramp) and a load of [expr {round($load * 1000.0 * 10) / 10.0}] fF. Leakage is the mean over the input states. Each figure comes from `make datasheets` at the corner in its row." ""
        set drive [char::drive $cell]
        if {$drive > 1} {
            set drive_load [format %g [expr {round([lindex [loads $cell] end] * 1e4) / 10.0}]]
            lappend out "The cell has a drive of $drive, so its delays and slews are also given at $drive times that load, $drive_load fF, which lies on the load index of both cells' Liberty tables." ""
        }
    } elseif {$kind eq "antenna"} {
        lappend out "Both cells were extracted by `signoff extract`. The input capacitance is the charge that the input draws over a swing from 0 to VDD, over VDD. It is summed from the capacitance of AC runs at even steps of the input's level, as char/char.tcl takes it for an input that starts no arc (docs/characterisation.md), so the rising and the falling edge share it. Each figure comes from `make datasheets` at the corner in its row." ""
    } elseif {$kind eq "decap"} {
        lappend out "Both cells were extracted by `signoff extract` and simulated by the same benches at the supply and temperature of the corner in each row. The capacitance comes from benches/decap_dc.sp, which reads the supply current of a slow 10 mV triangle about VDD, and the leakage from a DC run. The capacitance per area is over the cell's area in the table above. The sign-off's spec rows run the same bench with 1.2 V at both corners. Each figure comes from `make datasheets`." ""
    } else {
        lappend out "Both cells were extracted by `signoff extract` and simulated by the same benches: a DC run for leakage, and benches/tie_level.sp, which loads the output with 10 uA, for the output level. Each figure comes from `make datasheets` at the corner in its row." ""
    }
    lappend out "| Corner | Figure | $cell | $kit | Ratio |" "| --- | --- | --- | --- | --- |"
    set notes {}
    set above {}
    foreach corner $corners {
        set own [dict get $results $corner $cell]
        set other [dict get $results $corner $kit]
        if {$kind eq "decap"} {
            foreach name {own other} cell_area [list $area $kit_area] {
                dict set $name area_um2 $cell_area
                dict set $name decap_ff_per_um2 [expr {[dict get [set $name] decap_ff] / $cell_area}]
            }
        }

        # add a row for each arc and edge, and for each input
        # Rows are named by this cell's pins.
        set rows {}
        set index 0
        foreach arc [dict get [dict merge {arcs {}} $own] arcs] {
            lappend rows delay_rise_ps.$index "rise delay, $arc (ps)" %.1f delay_fall_ps.$index "fall delay, $arc (ps)" %.1f
            lappend rows slew_rise_ps.$index "rise slew, $arc (ps)" %.1f slew_fall_ps.$index "fall slew, $arc (ps)" %.1f
            if {$drive_load ne ""} {
                foreach quantity {delay slew} {
                    foreach edge {rise fall} {
                        lappend rows ${quantity}_${edge}_ps.$index.drive "$edge $quantity at $drive_load fF, $arc (ps)" %.1f
                    }
                }
            }
            incr index
        }
        set index 0
        foreach pin [dict get [dict merge {inputs {}} $own] inputs] {
            lappend rows capacitance_ff.$index "input capacitance, $pin (fF)" %.3f
            incr index
        }
        lappend rows decap_ff "capacitance (fF)" %.2f leakage_pw "leakage (pW)" %.1f \
            decap_ff_per_um2 "capacitance per area (fF/um2)" %.3f tie_mv "output off its rail at 10 uA (mV)" %.1f
        foreach {name label format} $rows {
            if {![dict exists $own $name]} {
                continue
            }
            set ratio [ratio $own $other $name]
            lappend out "| $corner | $label | [value $own $name $format] | [value $other $name $format] | $ratio |"

            # find the cause of each ratio above 1.00
            # Rows of equal causes are joined.
            if {$ratio ne "-" && $ratio > 1.0} {
                set cause [sentences [causes $cell $kit $name $own $other $extracted]]
                dict lappend above [list $label $cause] "$ratio at $corner"
            }
        }
        if {[dict exists $other kit_liberty]} {
            lassign [dict get $other kit_liberty] rise fall note_load
            lappend notes [format "%.1f ps rise and %.1f ps fall at %s" $rise $fall $corner]
            set noted_arc [lindex [dict get $own arcs] 0]
        }
    }
    lappend out ""
    if {[llength $notes] > 0} {
        set point [expr {$drive_load eq "" ? "this point" : "$drive_load fF"}]
        lappend out "For the arc $noted_arc, the kit's own Liberty files give $kit [join $notes { and }] at $point, from the kit's own extraction and characterisation, which this bench does not repeat." ""
    }
    if {[dict size $above] > 0} {
        lappend out "## Ratios above 1.00" ""
        if {$kind eq "decap"} {
            lappend out "The causes are the differences that char/datasheet.tcl found between the two extracted netlists, in the direction of a larger figure. A row says so when no such difference was found." ""
        } else {
            lappend out "The causes are the differences that char/datasheet.tcl found between the two extracted netlists, and between the bench's slowest side states, in the direction of a larger figure. The place of the input's device in its stack is given whenever it differs. A row says so when no such difference was found." ""
        }
        lappend out "| Figure | Ratio | Cause |" "| --- | --- | --- |"
        dict for {key ratios} $above {
            lassign $key label cause
            lappend out "| $label | [join $ratios {, }] | $cause |"
        }
        lappend out ""
    }
    return "[join $out \n]\n"
}

# write the datasheets
# Every cell and its kit cell are measured from build. The datasheets go to out
# and the run folders to work.
proc sheet::build {cells out build work} {
    variable pairs
    variable corners
    variable kit_cells
    set kit_views [ngs::pdk_root]/ihp-sg13g2/libs.ref/sg13g2_stdcell
    set sizes [liberty::sizes $build/lef/rowbase.lef]
    set kit_sizes [liberty::sizes $kit_views/lef/sg13g2_stdcell.lef]
    set results {}
    foreach cell $cells {
        if {![dict exists $pairs $cell]} {
            fail "$cell has no datasheet entry"
        }
        set kit [dict get $pairs $cell kit]
        if {![dict exists $sizes $cell]} {
            fail "$cell is not in build/lef/rowbase.lef"
        }
        if {$kit ne "" && ![dict exists $kit_sizes $kit]} {
            fail "$kit is not a cell of the kit's library"
        }
        set loads [expr {[dict get [cells::get $cell] kind] eq "logic" ? [loads $cell] : ""}]
        foreach corner $corners {
            foreach name [expr {$kit eq "" ? [list $cell] : [list $cell $kit]}] {
                dict set results $corner $name [measure $name $corner $build/extracted $work $loads]
            }
        }
    }

    # read the kit's published delays at the same point for a note
    set kit_lib_dir $kit_views/lib
    foreach corner $corners {
        set kit_library ""
        foreach cell $cells {
            set kit [dict get $pairs $cell kit]
            if {$kit eq "" || ![dict exists $results $corner $kit delay_rise_ps.0]} {
                continue
            }
            if {$kit_library eq ""} {
                set kit_library [libread::library [libread::read_file $kit_lib_dir/sg13g2_stdcell_$corner.lib]]
            }
            # A drive cell's note is at the drive load, which lies on the kit's own index.
            lassign [lindex [dict get $results $corner $kit arcs] 0] input - output
            variable slew
            set note_load [lindex [loads $cell] end]
            dict set results $corner $kit kit_liberty [list \
                [liberty_delay $kit_library $kit $input $output rise $slew $note_load] \
                [liberty_delay $kit_library $kit $input $output fall $slew $note_load] $note_load]
        }
    }

    # measure the tie cells' output level at 10 uA with the spec bench
    foreach corner $corners {
        foreach {high low} {rb_tiehi rb_tielo sg13g2_tiehi sg13g2_tielo} {
            if {![dict exists $results $corner $high] || ![dict exists $results $corner $low]} {
                continue
            }
            set level [tie::level $high $low $build/extracted $corner $work/tie/$high/$corner]
            dict set results $corner $high tie_mv [dict get $level hi_drop_mv]
            dict set results $corner $low tie_mv [dict get $level lo_rise_mv]
        }
    }

    file mkdir $out
    foreach cell $cells {
        set kit [dict get $pairs $cell kit]
        set entry [cells::get $cell]
        set ports [char::ports $build/extracted/$cell.spice $cell]
        set text [text $cell $kit [dict get $pairs $cell about] $ports [dict get $entry outputs] $sizes $kit_sizes $results $build/extracted]
        set handle [open $out/$cell.md w]
        puts -nonewline $handle $text
        close $handle
        puts "datasheet: wrote $out/$cell.md"
    }
    return $results
}

# run from the command line
# tclsh char/datasheet.tcl OUTDIR [CELL...] reads the build folder from RB_BUILD.
if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh char/datasheet.tcl OUTDIR \[CELL...\]"
        exit 2
    }
    set cells [lrange $argv 1 end]
    if {[llength $cells] == 0} {
        set cells [dict keys $sheet::pairs]
    }
    set build [char::setting RB_BUILD build]
    if {[catch {sheet::build $cells [lindex $argv 0] $build $build/datasheets} message]} {
        puts stderr $message
        exit 1
    }
}
