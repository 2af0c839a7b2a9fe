# tie level of the kit's tie cells beside rowbase's

if {![namespace exists ::char]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
}

namespace eval tie {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {hi_drop_mv lo_rise_mv}
}

# an instance line in the netlist's own port order, its one output on node
proc tie::instance {name node netlist cell} {
    set ports [char::ports $netlist $cell]
    set outputs [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    if {[llength $outputs] != 1} {
        ngs::fail "$netlist: $cell has [llength $outputs] ports besides VDD and VSS, not one output"
    }
    set nodes [lmap port $ports {expr {$port in {VDD VSS} ? [string tolower $port] : $node}}]
    return "$name [join $nodes] $cell"
}

# the tie bench with its two instance lines built for other cells
proc tie::deck {high low extracted corner} {
    variable root
    set body [ngs::body [ngs::read_file $root/benches/tie_level.sp]]
    set includes {}
    foreach {own other} [list rb_tiehi $high rb_tielo $low] {
        set netlist [file normalize $extracted/$other.spice]
        if {![file readable $netlist]} {
            ngs::fail "no extracted netlist $netlist (run signoff extract first)"
        }
        lappend includes ".include $netlist"

        # replace the bench's own instance of the rowbase cell
        set lines [split $body \n]
        set found [lsearch -all -regexp $lines "(?i)^\\s*x\\S*\\s.*\\s$own\\s*$"]
        if {[llength $found] != 1} {
            ngs::fail "benches/tie_level.sp has [llength $found] instance lines of $own, not one"
        }
        set index [lindex $found 0]
        set words [lindex $lines $index]
        set name [lindex $words 0]
        set node [lsearch -inline -not -regexp [lrange $words 1 end-1] {(?i)^(vdd|vss)$}]
        set lines [lreplace $lines $index $index [instance $name $node $netlist $other]]
        set body [join $lines \n]
    }
    return "* tie level of $high and $low at $corner\n[ngs::header $corner]\n[join $includes \n]\n$body\n.end"
}

# hi_drop_mv and lo_rise_mv of one pair at one corner
proc tie::level {high low extracted corner folder} {
    variable figures
    set log [ngs::run $folder [deck $high $low $extracted $corner]]
    return [ngs::figures $log $figures $folder]
}

# both libraries at both corners, as a table in out/table.md
proc tie::table {extracted out} {
    set lines [list "| Corner | Cells | hi_drop_mv | lo_rise_mv |" "| --- | --- | --- | --- |"]
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        foreach {label high low} {rowbase rb_tiehi rb_tielo kit sg13g2_tiehi sg13g2_tielo} {
            puts "kit_tie_level: $label at $corner"
            set values [level $high $low $extracted $corner $out/$label/$corner]
            lappend lines [format "| %s | %s, %s | %.1f | %.1f |" $corner $high $low \
                [dict get $values hi_drop_mv] [dict get $values lo_rise_mv]]
        }
    }
    set handle [open $out/table.md w]
    puts $handle [join $lines \n]
    close $handle
    return [join $lines \n]
}

# command line: tclsh benches/kit_tie_level.tcl [EXTRACTED OUTDIR]
if {[info exists argv0] && [file tail $argv0] eq "kit_tie_level.tcl"} {
    lassign [list $tie::root/build/extracted $tie::root/build/kit/tie_level] extracted out
    if {[llength $argv] == 2} {
        lassign $argv extracted out
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/kit_tie_level.tcl \[EXTRACTED OUTDIR\]"
        exit 2
    }
    if {[catch {ngs::pdk_root; tie::table $extracted $out} table]} {
        puts stderr "kit_tie_level: $table"
        exit 1
    }
    puts $table
}
