# tie level of the kit's tie cells beside rowbase's

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/char/ngspice.tcl

# rowbase cell, kit cell; both have the output first, then VDD and VSS
set pairs {rb_tiehi sg13g2_tiehi rb_tielo sg13g2_tielo}
set figures {hi_drop_mv lo_rise_mv}
set out $root/build/kit/tie_level

proc deck_for {cells corner} {
    global root
    set body [ngs::body [ngs::read_file $root/benches/tie_level.sp]]
    set includes {}
    foreach {own other} $cells {
        set netlist $root/build/extracted/$other.spice
        if {![file readable $netlist]} {
            ngs::fail "no extracted netlist $netlist (run signoff extract first)"
        }
        lappend includes ".include $netlist"
        set body [regsub -all "\\m$own\\M" $body $other]
    }
    return "* tie level of [join [dict values $cells] {, }] at $corner\n[ngs::header $corner]\n[join $includes \n]\n$body\n.end"
}

if {[catch {
    set rows {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        foreach {label cells} [list rowbase {rb_tiehi rb_tiehi rb_tielo rb_tielo} kit $pairs] {
            puts "kit_tie_level: $label at $corner"
            set log [ngs::run $out/$label/$corner [deck_for $cells $corner]]
            set values [ngs::figures $log $figures $out/$label/$corner]
            lappend rows [list $corner $label {*}[dict values $values]]
        }
    }
} message]} {
    puts stderr "kit_tie_level: $message"
    exit 1
}

# table
set lines [list "| Corner | Cells | hi_drop_mv | lo_rise_mv |" "| --- | --- | --- | --- |"]
foreach row $rows {
    lassign $row corner label high low
    set cells [expr {$label eq "kit" ? "sg13g2_tiehi, sg13g2_tielo" : "rb_tiehi, rb_tielo"}]
    lappend lines [format "| %s | %s | %.1f | %.1f |" $corner $cells $high $low]
}
set handle [open $out/table.md w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
