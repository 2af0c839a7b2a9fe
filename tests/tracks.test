# track phase in N and FS rows

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tracks]
set horizontal {0.21 0.63 1.05 1.47 1.89 2.31 2.73 3.15}

# run the probe with the core at core_y, on its own rows or on rows {orient sites rows}
proc probe {core_y {rows {}}} {
    set ::env(ROWBASE_CORE_Y) $core_y
    set ::env(ROWBASE_ROWS) $rows
    set status [catch {exec openroad -no_init -exit [file join $::cases phase.tcl] 2>@1} output]
    unset ::env(ROWBASE_CORE_Y) ::env(ROWBASE_ROWS)
    if {$status} {
        error "openroad failed: $output"
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^row }]
    set expected [expr {[llength $rows] == 0 ? 20 : 5 * [llength $rows]}]
    if {[llength $lines] != $expected} {
        error "expected $expected row lines, got [llength $lines]: $output"
    }
    return $lines
}

# give the lines of rows whose tracks differ from the template's in the cell's own frame
proc phases_wrong {core_y {rows {}}} {
    set wrong {}
    foreach line [probe $core_y $rows] {
        lassign $line - name orient layer axis
        set values [lrange $line 5 end]
        if {$axis eq "y" && $values ne $::horizontal} {
            lappend wrong $line
        }
        if {$axis eq "x" && $values ne {0.24}} {
            lappend wrong $line
        }
    }
    return $wrong
}

# give the last tracks line of a probe that must fail
proc probe_fails {core_y rows} {
    set ::env(ROWBASE_CORE_Y) $core_y
    set ::env(ROWBASE_ROWS) $rows
    set status [catch {exec openroad -no_init -exit [file join $::cases phase.tcl] 2>@1} output]
    unset ::env(ROWBASE_CORE_Y) ::env(ROWBASE_ROWS)
    set lines [lsearch -all -inline -regexp [split $output \n] {tracks: }]
    list $status [regsub {^.*(tracks: )} [lindex $lines end] {\1}]
}

# floorplans as initialize_floorplan makes them

test core_even_rows {a core two rows above the die keeps the template's phase} -body {
    phases_wrong 6.30
} -result {}

test core_odd_rows {a core one row above the die keeps the template's phase} -body {
    phases_wrong 3.15
} -result {}

test core_three_rows {a core three rows above the die keeps the template's phase} -body {
    phases_wrong 9.45
} -result {}

test both_orientations {the probe sees N and FS rows} -body {
    set orients {}
    foreach line [probe 9.45] {
        lappend orients [lindex $line 2]
    }
    lsort -unique $orients
} -result {MX R0}

# rows made in another order or at other starts

test rows_top_first {rows listed from the top, the lowest R0 row last, keep the template's phase} -body {
    phases_wrong 3.15 {{MX 0 3} {R0 0 2} {MX 0 1} {R0 0 0}}
} -result {}

test rows_lowest_r0_inside {rows listed with the lowest R0 row neither first nor last keep the template's phase} -body {
    phases_wrong 3.15 {{R0 0 2} {MX 0 1} {R0 0 0} {MX 0 3}}
} -result {}

test rows_mx_lowest {a floorplan whose lowest row is MX keeps the template's phase} -body {
    phases_wrong 3.15 {{MX 0 0} {R0 0 1} {MX 0 2} {R0 0 3}}
} -result {}

test rows_left_inside_first_nearer {rows whose leftmost start is inside the list, the first start left of the last, keep the template's phase} -body {
    phases_wrong 6.30 {{R0 1 0} {MX 0 1} {R0 0 2} {MX 2 3}}
} -result {}

test rows_left_inside_first_farther {rows whose leftmost start is inside the list, the first start right of the last, keep the template's phase} -body {
    phases_wrong 6.30 {{R0 2 0} {MX 0 1} {R0 0 2} {MX 1 3}}
} -result {}

# Floorplans that no one grid serves. The row named shows which row set the
# phase, so each pair gives the odd row in both places.

test rows_half_site_right_inside {a row half a site right of the others, listed second, stops with a message} -body {
    probe_fails 6.30 {{R0 0 0} {MX 0.5 1} {R0 0 2} {MX 0 3}}
} -result {1 {tracks: row ROW_1 (at x 5.04 um) is off the vertical tracks of the leftmost row}}

test rows_half_site_right_first {a row half a site right of the others, listed first, stops with a message} -body {
    probe_fails 6.30 {{R0 0.5 0} {MX 0 1} {R0 0 2} {MX 0 3}}
} -result {1 {tracks: row ROW_0 (at x 5.04 um) is off the vertical tracks of the leftmost row}}

test rows_r0_above_r0_lower_first {an R0 row straight above another, listed last, stops with a message} -body {
    probe_fails 6.30 {{R0 0 0} {R0 0 1}}
} -result {1 {tracks: row ROW_1 (R0 at y 9.45 um) is off the horizontal tracks of the lowest R0 row}}

test rows_r0_above_r0_upper_first {an R0 row straight above another, listed first, stops with a message} -body {
    probe_fails 6.30 {{R0 0 1} {R0 0 0}}
} -result {1 {tracks: row ROW_0 (R0 at y 9.45 um) is off the horizontal tracks of the lowest R0 row}}

test rows_mirrored_y {a row in another orientation than R0 or MX stops with a message} -body {
    probe_fails 6.30 {{R0 0 0} {MY 0 1}}
} -result {1 {tracks: row ROW_1 is MY, and only R0 and MX rows are supported}}

test rows_no_r0 {a floorplan of MX rows only stops with a message} -body {
    probe_fails 6.30 {{MX 0 1} {MX 0 3}}
} -result {1 {tracks: the block has no R0 row}}

test no_rows {tracks before a floorplan stop with a message} -body {
    set status [catch {exec openroad -no_init -exit [file join $cases no_rows.tcl] 2>@1} output]
    list $status [string match {*tracks: the block has no rows*} $output]
} -result {1 1}

cleanupTests
