# tie cell levels after power-up

source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set figures {hi_drop_20ns_mv hi_drop_200ns_mv hi_drop_2us_mv lo_rise_20ns_mv lo_rise_2us_mv}
set out [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/study/tie_power_up"}]

# run both corners on the extracted tie cells
if {[catch {
    ngs::pdk_root
    set body [ngs::body [ngs::read_file $root/benches/tie_power_up.sp]]
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set includes {}
        foreach cell {rb_tiehi rb_tielo} {
            set netlist $root/build/extracted/$cell.spice
            if {![file readable $netlist]} {
                ngs::fail "no extracted netlist $netlist (run make build/extracted/$cell.spice)"
            }
            lappend includes ".include $netlist"
        }
        set deck "* tie power-up at $corner\n[ngs::header $corner]\n[join $includes \n]\n$body\n.end"
        set values [ngs::figures [ngs::run $out/$corner $deck] $figures $out/$corner]
        puts "tie_power_up: $corner [join [lmap name $figures {format "%s %.1f" $name [dict get $values $name]}] {, }]"
    }
} message]} {
    puts stderr "tie_power_up: $message"
    exit 1
}
