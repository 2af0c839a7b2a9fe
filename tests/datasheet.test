# datasheets

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char datasheet.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_sheet.[pid]]

# a figure of a built datasheet: corner, label, then this cell's and the kit cell's column
proc sheet_figure {cell corner label column} {
    set path [file join $::root build datasheets cells $cell.md]
    if {![file readable $path]} {
        error "no datasheet $path; run make datasheets"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set cells [lmap item [split [string trim $line |] |] {string trim $item}]
        if {[lindex $cells 0] eq $corner && [lindex $cells 1] eq $label} {
            return [lindex $cells [expr {$column + 2}]]
        }
        if {$corner eq "" && [lindex $cells 0] eq $label} {
            return [lindex $cells [expr {$column + 1}]]
        }
    }
    error "no row $corner $label in $path"
}

proc library {corner} {
    return [libread::library [libread::read_file [file join $::root build lib rowbase_$corner.lib]]]
}

test delay_against_liberty {the datasheet's delays equal the Liberty tables at the same point within 5%, edge by edge} -body {
    set result {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set lib [library $corner]
        foreach edge {rise fall} {
            set sheet [sheet_figure rb_inv_1 $corner "$edge delay, A to Y (ps)" 0]
            set table [sheet::liberty_delay $lib rb_inv_1 A Y $edge $sheet::slew $sheet::load]
            lappend result [expr {abs($sheet - $table) <= 0.05 * $table}]
        }
    }
    set result
} -result {1 1 1 1}

# the same point by a deck written apart from the characteriser
proc hand_deck_delays {cell corner} {
    set netlist [file join $::root build extracted $cell.spice]
    set nodes [lmap port [char::ports $netlist $cell] {string tolower $port}]
    set body [ngs::body [ngs::read_file [file join $::root benches inverter_delay.sp]]]
    set body [string map [list INSTANCE "xdut $nodes $cell"] $body]
    set deck "* $cell delay at $corner\n[ngs::header $corner]\n.include $netlist\n$body\n.end"
    set log [ngs::run [file join $::scratch hand $cell $corner] $deck]
    return [ngs::figures $log {rise_ps fall_ps} $cell]
}

test delay_second_simulation {the datasheet's delays of both inverters agree with a separate deck within 5%, edge by edge} -body {
    set result {}
    foreach cell {rb_inv_1 sg13g2_inv_1} column {0 1} {
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            set hand [hand_deck_delays $cell $corner]
            foreach edge {rise fall} {
                set sheet [sheet_figure rb_inv_1 $corner "$edge delay, A to Y (ps)" $column]
                set other [dict get $hand ${edge}_ps]
                lappend result [expr {abs($sheet - $other) <= 0.05 * $other}]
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
    exec signoff extract [file join $root signoff rowbase.toml] sg13g2_nand2_1 2>@1
    dict set sheet::kit_cells sg13g2_nand2_1 {kind logic inputs {A B} outputs {Y !(A&B)}}
    set figures [sheet::measure sg13g2_nand2_1 typ_1p20V_25C [file join $root build extracted] $scratch]
    dict unset sheet::kit_cells sg13g2_nand2_1
    list [dict get $figures arcs] [dict get $figures inputs] \
        [expr {[dict get $figures delay_fall_ps.0] != [dict get $figures delay_fall_ps.1]}]
} -result {{{A to Y} {B to Y}} {A B} 1}

test kit_cell_unknown {a kit cell that does not exist fails} -body {
    set saved $sheet::pairs
    dict set sheet::pairs rb_inv_1 kit nokit_inv_1
    catch {sheet::build rb_inv_1 $scratch/out [file join $root build]} message
    set sheet::pairs $saved
    set message
} -result {datasheet: nokit_inv_1 is not a cell of the kit's library}

test netlist_garbled {a garbled extracted netlist fails} -body {
    sheet::measure rb_inv_1 typ_1p20V_25C [file join $root tests cases char garbled] $scratch
} -returnCodes error -match glob -result {char: *rb_inv_1.spice has no .ends}

file delete -force $scratch
cleanupTests
