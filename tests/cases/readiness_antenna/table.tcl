# Antenna table of the routed case, through the readiness procedures

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root tech util.tcl]
source [file join $root checks readiness_report.tcl]

proc main {} {
    set out [setting RB_CASE_OUT ""]
    if {$out eq ""} {
        stop "RB_CASE_OUT names no output folder"
    }

    # read the routed case and print the table rows
    read_db [file join $out final.odb]
    set violations [readiness::antenna_violations [file join $out readiness_antenna.rpt]]
    foreach row [readiness::antenna_rows $violations] {
        puts "table: $row"
    }
}

run_main "table: "
