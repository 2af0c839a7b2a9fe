# tie level of the kit's tie cells beside rowbase's

source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval tie {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {hi_drop_mv lo_rise_mv}
}

# the tie bench with its cells renamed; both libraries put the output first
proc tie::deck {high low extracted corner} {
    variable root
    set body [ngs::body [ngs::read_file $root/benches/tie_level.sp]]
    set includes {}
    foreach {own other} [list rb_tiehi $high rb_tielo $low] {
        set netlist $extracted/$other.spice
        if {![file readable $netlist]} {
            ngs::fail "no extracted netlist $netlist (run signoff extract first)"
        }
        lappend includes ".include [file normalize $netlist]"
        set body [regsub -all "\\m$own\\M" $body $other]
    }
    return "* tie level of $high and $low at $corner\n[ngs::header $corner]\n[join $includes \n]\n$body\n.end"
}

# hi_drop_mv and lo_rise_mv of one pair at one corner
proc tie::level {high low extracted corner folder} {
    variable figures
    set log [ngs::run $folder [deck $high $low $extracted $corner]]
    return [ngs::figures $log $figures $folder]
}

# command line: both libraries at both corners, as a table
if {[info exists argv0] && [file tail $argv0] eq "kit_tie_level.tcl"} {
    set out $tie::root/build/kit/tie_level
    if {[catch {
        set rows {}
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            foreach {label high low} {rowbase rb_tiehi rb_tielo kit sg13g2_tiehi sg13g2_tielo} {
                puts "kit_tie_level: $label at $corner"
                set values [tie::level $high $low $tie::root/build/extracted $corner $out/$label/$corner]
                lappend rows [list $corner "$high, $low" {*}[dict values $values]]
            }
        }
    } message]} {
        puts stderr "kit_tie_level: $message"
        exit 1
    }
    set lines [list "| Corner | Cells | hi_drop_mv | lo_rise_mv |" "| --- | --- | --- | --- |"]
    foreach row $rows {
        lassign $row corner cells high low
        lappend lines [format "| %s | %s | %.1f | %.1f |" $corner $cells $high $low]
    }
    set handle [open $out/table.md w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}
