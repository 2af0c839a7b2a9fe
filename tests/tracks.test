# track phase in N and FS rows

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tracks]
set horizontal {0.21 0.63 1.05 1.47 1.89 2.31 2.73 3.15}

# run the probe with the core at core_y and return its row lines
proc probe {core_y} {
    set ::env(ROWBASE_CORE_Y) $core_y
    set status [catch {exec openroad -no_init -exit [file join $::cases phase.tcl] 2>@1} output]
    unset ::env(ROWBASE_CORE_Y)
    if {$status} {
        error "openroad failed: $output"
    }
    set rows [lsearch -all -inline -regexp [split $output \n] {^row }]
    if {[llength $rows] != 20} {
        error "expected 20 row lines, got [llength $rows]: $output"
    }
    return $rows
}

# every row, N or FS, must see the template's tracks in the cell's own frame
proc phases_wrong {core_y} {
    set wrong {}
    foreach line [probe $core_y] {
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

test no_rows {tracks before a floorplan stop with a message} -body {
    set status [catch {exec openroad -no_init -exit [file join $cases no_rows.tcl] 2>@1} output]
    list $status [string match {*tracks: the block has no rows*} $output]
} -result {1 1}

cleanupTests
