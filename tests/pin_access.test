# pin access check

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pin_access]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_pin_access.[pid]]
set out [file join $scratch pin_access.txt]
source [file join $root checks pin_access_report.tcl]

# run the check from the project root and give its status, table and last line
proc check {settings} {
    lappend settings RB_PIN_ACCESS_OUT $::out
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec openroad -no_init -exit checks/pin_access.tcl 2>@1} output options]
    cd $here
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "openroad did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set ::output $output
    set lines [split [string trim $output] \n]
    set rows [lsearch -all -inline -regexp $lines {^rb_\S+\s+\S+\s+\S+\s+\S+$}]
    return [list $status [lmap row $rows {regexp -all -inline {\S+} $row}] [lindex $lines end]]
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Via1 landings, without OpenROAD
# Every landing is centred on 1000 2000 DBU, at 1000 DBU per um, and a rule
# edge is moved by one DBU, the smallest step of the database.

set sides {210 290}
set upright {895 1855 1105 2145}
set turned {855 1895 1145 2105}

# give rect with one edge moved in by a DBU
proc shrink {rect edge} {
    lassign $rect xmin ymin xmax ymax
    switch -- $edge {
        left {incr xmin}
        bottom {incr ymin}
        right {incr xmax -1}
        top {incr ymax -1}
    }
    return [list $xmin $ymin $xmax $ymax]
}

# give the landing result on one rectangle shrunk at edge, upright and turned
proc past {edge} {
    lmap rect [list $::upright $::turned] {
        pinaccess::lands 1000 2000 [list [shrink $rect $edge]] $::sides
    }
}

test landing_sides {the landing is 0.21 by 0.29 um in DBU} -body {
    list [pinaccess::landing 1000] [pinaccess::landing 2000]
} -result {{210 290} {420 580}}

test landing_sides_not_whole {a landing side that is not a whole number of DBU fails} -body {
    pinaccess::landing 10
} -returnCodes error -result {a Via1 landing side of 0.21 um is not a whole number of DBU at 10 per um}

test landing_units_garbled {garbled database units fail} -body {
    list [catch {pinaccess::landing abc} message] $message [catch {pinaccess::landing 0} message] $message
} -result {1 {database units of abc per um are not a positive number} 1 {database units of 0 per um are not a positive number}}

test landing_exact {a pin exactly the size of the landing, upright or turned, holds it} -body {
    list [pinaccess::lands 1000 2000 [list $upright] $sides] [pinaccess::lands 1000 2000 [list $turned] $sides]
} -result {1 1}

test landing_past_left {a pin one DBU short on the left holds no landing} -body {
    past left
} -result {0 0}

test landing_past_right {a pin one DBU short on the right holds no landing} -body {
    past right
} -result {0 0}

test landing_past_bottom {a pin one DBU short at the bottom holds no landing} -body {
    past bottom
} -result {0 0}

test landing_past_top {a pin one DBU short at the top holds no landing} -body {
    past top
} -result {0 0}

test landing_abutting {two rectangles that touch under the landing hold it together} -body {
    list [pinaccess::lands 1000 2000 {{895 1855 1105 2000} {895 2000 1105 2145}} $sides] \
        [pinaccess::lands 1000 2000 {{855 1895 1000 2105} {1000 1895 1145 2105}} $sides] \
        [pinaccess::lands 1000 2000 {{895 1855 1000 2145} {1000 1855 1105 2000} {1000 2000 1105 2145}} $sides]
} -result {1 1 1}

test landing_overlapping {two overlapping rectangles hold the landing together} -body {
    pinaccess::lands 1000 2000 {{895 1855 1105 2050} {895 1950 1105 2145}} $sides
} -result 1

test landing_gap {two rectangles one DBU apart under the landing do not hold it} -body {
    list [pinaccess::lands 1000 2000 {{895 1855 1105 2000} {895 2001 1105 2145}} $sides] \
        [pinaccess::lands 1000 2000 {{855 1895 1000 2105} {1001 1895 1145 2105}} $sides]
} -result {0 0}

test landing_one_orientation {a pin that holds the landing one way round only holds it} -body {
    set upright_only {{895 1855 1105 2145} {600 1000 1105 1300}}
    set turned_only {{855 1895 1145 2105} {600 1000 700 3000}}
    list [pinaccess::lands 1000 2000 $upright_only $sides] [pinaccess::lands 1000 2000 $turned_only $sides] \
        [pinaccess::lands 1000 2000 [list [shrink $upright top] [shrink $turned right]] $sides]
} -result {1 1 0}

test landing_no_rectangles {no rectangle holds no landing} -body {
    pinaccess::lands 1000 2000 {} $sides
} -result 0

test place_r0 {a master rectangle in an R0 instance moves by the origin} -body {
    pinaccess::place {135 330 345 2720} R0 960 3150
} -result {1095 3480 1305 5870}

test place_mx {a master rectangle in an MX instance is mirrored below the origin} -body {
    pinaccess::place {135 330 345 2720} MX 960 9450
} -result {1095 6730 1305 9120}

test place_other {an orientation that the check does not place fails} -body {
    pinaccess::place {135 330 345 2720} R90 960 3150
} -returnCodes error -result {orientation R90 is not placed by the check}

# counting and verdict, without OpenROAD

# shapes that hold every landing of count_on_tracks
set everywhere {0 0 5000 5000}

test count_on_tracks {only Metal1 points with a via up on a track crossing count, once each} -body {
    set points {
        {rb_test_a A Metal1 1 240 1470}
        {rb_test_a A Metal1 1 240 1470}
        {rb_test_a A Metal1 1 240 1890}
        {rb_test_a A Metal1 1 240 1680}
        {rb_test_a A Metal1 1 300 1470}
        {rb_test_a A Metal1 0 240 2310}
        {rb_test_a A Metal2 1 240 2730}
        {rb_test_a B Metal1 1 550 1700}
        {rb_test_b Y Metal1 1 720 1050}
    }
    set shapes [dict create {rb_test_a A} [list $everywhere] {rb_test_a B} [list $everywhere] \
        {rb_test_b Y} [list $everywhere]]
    set counts [pinaccess::count $points {720 240 1200} {1050 1470 1890 2310 2730} $shapes $sides]
    lsort -index 0 [lmap {key count} $counts {list $key $count}]
} -result {{{rb_test_a A} 2} {{rb_test_a B} 0} {{rb_test_b Y} 1}}

test count_landing {a point on a track crossing counts only where its Via1 landing lies inside the pin} -body {
    set points {
        {rb_test_a A Metal1 1 240 1470}
        {rb_test_a A Metal1 1 720 1470}
        {rb_test_a B Metal1 1 240 1470}
        {rb_test_a C Metal1 1 240 1470}
        {rb_test_a D Metal1 1 240 1470}
        {rb_test_a D Metal1 1 720 1470}
    }
    set shapes {
        {rb_test_a A} {{135 1325 345 1615} {135 1325 825 1535}}
        {rb_test_a B} {{135 1326 345 1615}}
        {rb_test_a C} {{135 1325 345 1470} {135 1470 345 1615}}
        {rb_test_a D} {{95 1365 385 1575} {575 1365 864 1575}}
    }
    set counts [pinaccess::count $points {240 720} {1470} $shapes $sides]
    lsort -index 0 [lmap {key count} $counts {list $key $count}]
} -result {{{rb_test_a A} 1} {{rb_test_a B} 0} {{rb_test_a C} 1} {{rb_test_a D} 1}}

test count_no_shape {a pin with no Metal1 rectangle fails, never counts as zero} -body {
    set points {{rb_test_a A Metal1 1 240 1470}}
    list [catch {pinaccess::count $points {240} {1470} {{rb_test_a A} {}} $sides} message] $message \
        [catch {pinaccess::count $points {240} {1470} {{rb_test_a B} {{0 0 500 2000}}} $sides} message] $message
} -result {1 {rb_test_a A has no Metal1 shape} 1 {rb_test_a A has no Metal1 shape}}

test count_garbled_rectangle {a garbled rectangle fails} -body {
    set points {{rb_test_a A Metal1 1 240 1470}}
    lmap rect {{135 1325 abc 1615} {345 1325 135 1615} {135 1325 345} {135 1325 345 1325}} {
        catch {pinaccess::count $points {240} {1470} [dict create {rb_test_a A} [list $rect]] $sides} message
        set message
    }
} -result {{garbled rectangle {135 1325 abc 1615} of rb_test_a A} {garbled rectangle {345 1325 135 1615} of rb_test_a A} {garbled rectangle {135 1325 345} of rb_test_a A} {garbled rectangle {135 1325 345 1325} of rb_test_a A}}

test worst_fs_lower {N 2 and FS 1 fails on FS} -body {
    pinaccess::failures {{rb_test_a A 2 1}} 2
} -result {{pin_access: FAIL rb_test_a A has 1 access point in FS (at least 2)}}

test worst_n_lower {N 1 and FS 2 fails on N} -body {
    pinaccess::failures {{rb_test_a A 1 2}} 2
} -result {{pin_access: FAIL rb_test_a A has 1 access point in N (at least 2)}}

test worst_of_three_and_two {N 3 and FS 2 is reported as 2 in FS} -body {
    list [pinaccess::worst 3 2] [pinaccess::failures {{rb_test_a A 3 2}} 2] \
        [pinaccess::failures {{rb_test_a A 3 2}} 3]
} -result {{2 FS} {} {{pin_access: FAIL rb_test_a A has 2 access points in FS (at least 3)}}}

test no_signal_pin {a cell without signal pins passes and is listed as having none} -body {
    set rows {{rb_tap "" - -} {rb_test_a A 2 2}}
    list [pinaccess::failures $rows 2] [pinaccess::table $rows] [pinaccess::pass_line $rows 2]
} -result [list {} "cell       pin     N  FS\nrb_tap     none    -   -\nrb_test_a  A       2   2\n" \
    {pin_access: PASS 1 signal pin in 2 cells, each with at least 2 access points in N and FS}]

test unread_count {a pin the analysis gave nothing for fails, never counts as zero} -body {
    pinaccess::failures {{rb_test_a A ? 2} {rb_test_a B 2 2}} 2
} -result {{pin_access: FAIL no access point of rb_test_a A could be read in N}}

# OpenROAD runs on the test cells

test one_crossing {a pin over one track crossing fails} -body {
    check [list RB_CELL_LEF $cases/access.lef RB_CELLS rb_test_one]
} -result {1 {{rb_test_one A 1 1}} {pin_access: FAIL rb_test_one A has 1 access point in N (at least 2)}}

test two_crossings {a pin over two track crossings passes} -body {
    check [list RB_CELL_LEF $cases/access.lef RB_CELLS rb_test_two]
} -result {0 {{rb_test_two A 2 2}} {pin_access: PASS 1 signal pin in 1 cell, each with at least 2 access points in N and FS}}

test off_track {points off the tracks do not count} -body {
    check [list RB_CELL_LEF $cases/access.lef RB_CELLS rb_test_off]
} -result {1 {{rb_test_off A 0 0}} {pin_access: FAIL rb_test_off A has 0 access points in N (at least 2)}}

test landing_off_pin {a point whose Via1 landing overhangs the pin does not count} -body {
    check [list RB_CELL_LEF $cases/landing.lef RB_CELLS rb_test_stub]
} -result {1 {{rb_test_stub A 1 1}} {pin_access: FAIL rb_test_stub A has 1 access point in N (at least 2)}}

test metal2_pin {a pin without Metal1 fails} -body {
    check [list RB_CELL_LEF $cases/landing.lef RB_CELLS rb_test_metal2]
} -result {1 {} {pin_access: FAIL rb_test_metal2 A has no Metal1 shape in N}}

test every_failure {each failing pin has a FAIL line and the first one is also last} -body {
    lassign [check [list RB_CELL_LEF $cases/access.lef]] status rows last
    list $status $rows [lsearch -all -inline [split $output \n] {pin_access: FAIL*}]
} -result {1 {{rb_test_off A 0 0} {rb_test_one A 1 1} {rb_test_two A 2 2}} {{pin_access: FAIL rb_test_off A has 0 access points in N (at least 2)} {pin_access: FAIL rb_test_one A has 1 access point in N (at least 2)} {pin_access: FAIL rb_test_off A has 0 access points in N (at least 2)}}}

test missing_lef {a missing LEF fails} -body {
    check [list RB_CELL_LEF $scratch/none.lef]
} -result [list 1 {} "pin_access: FAIL cannot read $scratch/none.lef"]

test garbled_lef {a garbled LEF fails} -body {
    check [list RB_CELL_LEF $cases/garbled.lef]
} -result [list 1 {} "pin_access: FAIL $cases/garbled.lef could not be read: ODB-0292"]

test no_kit {an unset PDK_ROOT fails} -body {
    check [list PDK_ROOT "" RB_CELL_LEF $cases/access.lef]
} -result {1 {} {pin_access: FAIL PDK_ROOT is not set to a folder that holds ihp-sg13g2}}

test unknown_cell {a cell that the LEF lacks fails} -body {
    check [list RB_CELL_LEF $cases/access.lef RB_CELLS "rb_test_two rb_test_none"]
} -result [list 1 {} "pin_access: FAIL rb_test_none is not in $cases/access.lef"]

test no_point {a pin that gives no access point at all fails} -body {
    check [list RB_CELL_LEF $cases/no_point.lef]
} -result {1 {} {pin_access: FAIL OpenROAD's pin access stopped in N with DRT-0073 (its error above names the pin)}}

test minimum_below_two {a minimum under the template's 2 is refused} -body {
    check [list RB_CELL_LEF $cases/access.lef RB_CELLS rb_test_one RB_MIN_ACCESS 1]
} -result {1 {} {pin_access: FAIL RB_MIN_ACCESS is 1, and the template needs at least 2}}

test minimum_raised {a higher minimum is applied} -body {
    lindex [check [list RB_CELL_LEF $cases/access.lef RB_CELLS rb_test_two RB_MIN_ACCESS 3]] 2
} -result {pin_access: FAIL rb_test_two A has 2 access points in N (at least 3)}

# the committed library

test hand_count {rb_inv_1 has the template's hand count of 4 on A and 5 on Y} -body {
    check [list RB_CELL_LEF $root/lef/rowbase.lef RB_CELLS rb_inv_1]
} -result {0 {{rb_inv_1 A 4 4} {rb_inv_1 Y 5 5}} {pin_access: PASS 2 signal pins in 1 cell, each with at least 2 access points in N and FS}}

test committed_lef {every cell of the committed LEF passes and the table is written} -body {
    lassign [check [list RB_CELL_LEF $root/lef/rowbase.lef]] status rows last
    list $status $last [string equal [slurp $out] [pinaccess::table [lmap row $rows {
        lreplace $row 1 1 [string map {none {}} [lindex $row 1]]
    }]]] [lmap row $rows {lindex $row 0}]
} -result {0 {pin_access: PASS 16 signal pins in 13 cells, each with at least 2 access points in N and FS} 1 {rb_antenna rb_aoi21_1 rb_aoi21_1 rb_aoi21_1 rb_aoi21_1 rb_buf_2 rb_buf_2 rb_decap_4 rb_fill_1 rb_fill_2 rb_fill_4 rb_inv_1 rb_inv_1 rb_inv_4 rb_inv_4 rb_nand2_1 rb_nand2_1 rb_nand2_1 rb_tap rb_tiehi rb_tielo}}

file delete -force $scratch
cleanupTests
