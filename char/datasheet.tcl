# rowbase datasheets

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches kit_tie_level.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

namespace eval sheet {
    # comparison point, on both libraries' grids
    variable slew 0.0966
    variable load 0.0234

    # nearest kit cell and a line on each cell
    variable pairs {
        rb_tap    {kit "" about "NWell and substrate ties; the endcap of every row and the tap inside it"}
        rb_fill_1 {kit sg13g2_fill_1 about "filler of one site, with rails, NWell and pSD only"}
        rb_tiehi  {kit sg13g2_tiehi about "constant 1 through a PMOS whose gate a diode-connected NMOS holds low"}
        rb_tielo  {kit sg13g2_tielo about "constant 0 through an NMOS whose gate a diode-connected PMOS holds high"}
        rb_inv_1  {kit sg13g2_inv_1 about "inverter"}
    }

    # kit cells as the characteriser reads them
    variable kit_cells {
        sg13g2_fill_1 {kind filler}
        sg13g2_tiehi  {kind tie outputs {L_HI 1}}
        sg13g2_tielo  {kind tie outputs {L_LO 0}}
        sg13g2_inv_1  {kind logic inputs {A} outputs {Y !A}}
    }
    variable corners {typ_1p20V_25C slow_1p08V_125C}
}

proc sheet::fail {message} {
    return -code error "datasheet: $message"
}

# figures of one cell at one corner: delays, slews, capacitance, leakage
proc sheet::measure {cell corner extracted work} {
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

    # a two-point grid whose upper point is the comparison point
    set saved [list $char::slews $char::loads $char::cap_point]
    set char::slews [list 0.0186 $slew]
    set char::loads [list 0.001 $load]
    set char::cap_point {1 0}
    set status [catch {char::corner $cell $corner $work $extracted} library]
    lassign $saved char::slews char::loads char::cap_point
    if {$status} {
        return -code error $library
    }

    set data [dict get $library $cell]
    set figures [dict create kind $kind]
    set leakage [lmap item [dict get $data leakage] {lindex $item 1}]
    dict set figures leakage_pw [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage]}]
    # each arc and each input by its place, so that kit pins with other names line up
    set index 0
    foreach arc [lsort -command compare_arcs [dict get [dict merge {arcs {}} $data] arcs]] {
        dict lappend figures arcs "[dict get $arc input] to [dict get $arc output]"
        foreach edge {rise fall} {
            dict set figures delay_${edge}_ps.$index [expr {1000.0 * [lindex [dict get $arc delay $edge] 1 1]}]
            dict set figures slew_${edge}_ps.$index [expr {1000.0 * [lindex [dict get $arc slew $edge] 1 1]}]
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

# a delay of a Liberty table at a grid point, in ps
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

# one datasheet in Markdown
proc sheet::text {cell kit about ports function sizes kit_sizes results} {
    variable slew
    variable load
    variable corners
    lassign [dict get $sizes $cell] width height
    set out {}
    lappend out "<!-- $cell datasheet, generated by char/datasheet.tcl (make datasheets); do not edit -->" ""
    lappend out "# $cell" ""
    lappend out "[string toupper [string index $about 0]][string range $about 1 end]. The cell is [format %.2f $width] x [format %.2f $height] um on the 3.15 um row of docs/template.md." ""

    # pins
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

    # size beside the kit cell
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
    lappend out [format "| area (um2) | %.3f | %.3f | %.3f |" $area $kit_area [expr {$area / $kit_area}]] ""
    lappend out "The sizes come from build/lef/rowbase.lef and the kit's sg13g2_stdcell.lef." ""

    # figures beside the kit cell
    set kind [dict get [dict get $results typ_1p20V_25C $cell] kind]
    if {$kind in {physical filler}} {
        lappend out "A filler has no devices, so it has no delay or leakage to compare." ""
        return "[join $out \n]\n"
    }
    lappend out "## Figures beside $kit" ""
    if {$kind eq "logic"} {
        lappend out "Both cells were extracted by `signoff extract` and simulated by the same bench at an input slew of $slew ns (20% to 80%, a straight ramp) and a load of [expr {round($load * 1000.0 * 10) / 10.0}] fF. Leakage is the mean over the input states. Each figure comes from `make datasheets` at the corner in its row." ""
    } else {
        lappend out "Both cells were extracted by `signoff extract` and simulated by the same benches: a DC run for leakage, and benches/tie_level.sp, which loads the output with 10 uA, for the output level. Each figure comes from `make datasheets` at the corner in its row." ""
    }
    lappend out "| Corner | Figure | $cell | $kit | Ratio |" "| --- | --- | --- | --- | --- |"
    set notes {}
    foreach corner $corners {
        set own [dict get $results $corner $cell]
        set other [dict get $results $corner $kit]

        # one row for each arc and edge, and for each input, named by this cell's pins
        set rows {}
        set index 0
        foreach arc [dict get [dict merge {arcs {}} $own] arcs] {
            lappend rows delay_rise_ps.$index "rise delay, $arc (ps)" %.1f delay_fall_ps.$index "fall delay, $arc (ps)" %.1f
            lappend rows slew_rise_ps.$index "rise slew, $arc (ps)" %.1f slew_fall_ps.$index "fall slew, $arc (ps)" %.1f
            incr index
        }
        set index 0
        foreach pin [dict get [dict merge {inputs {}} $own] inputs] {
            lappend rows capacitance_ff.$index "input capacitance, $pin (fF)" %.3f
            incr index
        }
        lappend rows leakage_pw "leakage (pW)" %.1f tie_mv "output off its rail at 10 uA (mV)" %.1f
        foreach {name label format} $rows {
            if {![dict exists $own $name]} {
                continue
            }
            lappend out "| $corner | $label | [value $own $name $format] | [value $other $name $format] | [ratio $own $other $name] |"
        }
        if {[dict exists $other kit_liberty]} {
            lassign [dict get $other kit_liberty] rise fall
            lappend notes [format "%.1f ps rise and %.1f ps fall at %s" $rise $fall $corner]
            set noted_arc [lindex [dict get $own arcs] 0]
        }
    }
    lappend out ""
    if {[llength $notes] > 0} {
        lappend out "For the arc $noted_arc, the kit's own Liberty files give $kit [join $notes { and }] at this point, from the kit's own extraction and characterisation, which this bench does not repeat." ""
    }
    return "[join $out \n]\n"
}

# measure every cell and its kit cell from build, write the datasheets in out
# and the run folders in work
proc sheet::build {cells out build work} {
    variable pairs
    variable corners
    variable kit_cells
    set sizes [liberty::sizes $build/lef/rowbase.lef]
    set kit_sizes [liberty::sizes $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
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
        foreach corner $corners {
            foreach name [expr {$kit eq "" ? [list $cell] : [list $cell $kit]}] {
                dict set results $corner $name [measure $name $corner $build/extracted $work]
            }
        }
    }

    # the kit's published delays at the same point, for a note
    set kit_lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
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
            lassign [lindex [dict get $results $corner $kit arcs] 0] input - output
            variable slew
            variable load
            dict set results $corner $kit kit_liberty [list \
                [liberty_delay $kit_library $kit $input $output rise $slew $load] \
                [liberty_delay $kit_library $kit $input $output fall $slew $load]]
        }
    }

    # output level of the tie cells at 10 uA, by the spec bench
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
        set text [text $cell $kit [dict get $pairs $cell about] $ports [dict get $entry outputs] $sizes $kit_sizes $results]
        set handle [open $out/$cell.md w]
        puts -nonewline $handle $text
        close $handle
        puts "datasheet: wrote $out/$cell.md"
    }
    return $results
}

# command line: tclsh char/datasheet.tcl OUTDIR [CELL...]
if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh char/datasheet.tcl OUTDIR \[CELL...\]"
        exit 2
    }
    set cells [lrange $argv 1 end]
    if {[llength $cells] == 0} {
        set cells [dict keys $sheet::pairs]
    }
    if {[catch {sheet::build $cells [lindex $argv 0] build build/datasheets} message]} {
        puts stderr $message
        exit 1
    }
}
