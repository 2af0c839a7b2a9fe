# block floorplan sizing and the utilisation sweep

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_floorplan]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_block_floorplan.[pid]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]
source [file join $root block results.tcl]
source [file join $root tests built.tcl]
source [file join $root tests def.tcl]
source [file join $root tests platform_copy.tcl]
set sweep_cases [file join $root tests cases sweep]

# Copy the DEF cases under .def names, because the ignore list hides *.def in the tree.
file delete -force $scratch
file mkdir $scratch
foreach path [glob [file join $cases *.def.in]] {
    file copy $path [file join $scratch [file rootname [file tail $path]]]
}

# Give the floorplan of a routed DEF: die, core (x y width height), rows,
# sites, margins and the area of every cell but spacers, in um.
proc def_floorplan {path sizes} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;} $text -> dbu]} {
        error "$path has no UNITS line"
    }
    if {![regexp -line {^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;} $text -> die_x0 die_y0 die_x1 die_y1]} {
        error "$path has no DIEAREA"
    }
    set rows {}
    foreach {match x y count step} [regexp -all -inline -line \
            {^ROW \S+ rb_site (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;} $text] {
        lappend rows [list $x $y $count $step]
    }
    if {[llength $rows] == 0} {
        error "$path has no rb_site row"
    }
    set rows [lsort -integer -index 1 $rows]
    lassign [lindex $rows 0] core_x core_y sites step
    set row_height [expr {round([dict get $sizes rb_tap height] * $dbu)}]
    set index 0
    foreach row $rows {
        lassign $row x y count
        if {$x != $core_x || $count != $sites || $y != $core_y + $index * $row_height} {
            error "$path has rows that do not stack into one core: $row"
        }
        incr index
    }
    set area 0.0
    foreach statement [def_statements $text COMPONENTS $path] {
        regexp {^- \S+ (\S+)} $statement -> master
        if {![dict exists $sizes $master]} {
            error "$path places $master, which the LEF lacks"
        }
        if {[dict get $sizes $master class] ne "CORE SPACER"} {
            set area [expr {$area + [dict get $sizes $master width] * [dict get $sizes $master height]}]
        }
    }
    set um [expr {double($dbu)}]
    return [dict create rows [llength $rows] sites $sites \
        site_width [expr {$step / $um}] row_height [expr {$row_height / $um}] \
        core_width [expr {$sites * $step / $um}] core_height [expr {[llength $rows] * $row_height / $um}] \
        margins [list [expr {($core_x - $die_x0) / $um}] [expr {($core_y - $die_y0) / $um}] \
            [expr {($die_x1 - $core_x - $sites * $step) / $um}] \
            [expr {($die_y1 - $core_y - [llength $rows] * $row_height) / $um}]] \
        area $area]
}

proc case_sizes {} {
    lef_sizes [file join $::cases cells.lef]
}

# sizing
test sites_exact {a cell area that fills a whole number of sites takes no more} -body {
    sites_for 2 42.336 50 3.15 0.48 1.44
} -result 40

test sites_just_past {a cell area just past a site boundary takes one more site} -body {
    sites_for 2 42.337 50 3.15 0.48 1.44
} -result 41

test rows_below_boundary {the row count whose core is nearest square is kept} -body {
    core_size 155.0 70 3.15 0.48 1.44
} -result {5 38}

test rows_past_boundary {a cell area just past the row boundary takes one more row} -body {
    core_size 156.0 70 3.15 0.48 1.44
} -result {6 34}

test utilisation_hundred {a target of 100 percent is allowed} -body {
    utilisation_value 100
} -result 100.0

test utilisation_zero {a target of 0 fails} -body {
    core_size 100 0 3.15 0.48 1.44
} -returnCodes error -result {the utilisation target is 0, and it must be above 0 and at most 100 percent}

test utilisation_over {a target over 100 percent fails} -body {
    core_size 100 100.5 3.15 0.48 1.44
} -returnCodes error -result {the utilisation target is 100.5, and it must be above 0 and at most 100 percent}

test utilisation_text {a target that is not a number fails} -body {
    utilisation_value seventy
} -returnCodes error -result {the utilisation target is seventy, and it must be above 0 and at most 100 percent}

test no_cells {a cell area of 0 fails} -body {
    core_size 0 70 3.15 0.48 1.44
} -returnCodes error -result {the cell area is 0 um2, and it must be above 0}

# core width for the Metal4 straps
test strap_width_flow {the flow's straps need a core 20.68 um wide: offset 9.60, two 1.00 um straps and 9.08 um between} -body {
    format %.4f [strap_core_width 1.00 20.16 9.60 0.005]
} -result 20.6800

test strap_width_rounded_down {an odd half pitch is rounded down to the manufacturing grid, as pdngen does} -body {
    list [format %.4f [strap_core_width 1.00 20.165 9.60 0.005]] [format %.4f [strap_core_width 1.00 20.17 9.60 0.005]]
} -result {20.6800 20.6850}

test strap_width_no_spacing {straps wider than half their pitch fail} -body {
    strap_core_width 1.00 1.99 9.60 0.005
} -returnCodes error -result {straps 1.00 um wide at a pitch of 1.99 um on a grid of 0.005 um leave no spacing}

test strap_width_text {a strap figure that is not a number fails} -body {
    strap_core_width 1.00 20.16um 9.60 0.005
} -returnCodes error -result {the strap width, pitch, offset and grid are '1.00 20.16um 9.60 0.005', and each must be a length in um}

test strap_sites_exact {a width of a whole number of sites takes no more} -body {
    sites_for_width 21.12 0.48
} -result 44

test strap_sites_just_past {a width just past a site boundary takes one more site} -body {
    list [sites_for_width 20.68 0.48] [sites_for_width 21.121 0.48]
} -result {44 45}

# reading a floorplan
test floorplan_case {a case floorplan is read with its margins and cell area} -body {
    set plan [def_floorplan [file join $scratch two_rows.def] [case_sizes]]
    list [dict get $plan rows] [dict get $plan sites] [dict get $plan margins] [format %.4f [dict get $plan area]]
} -result {2 10 {0.96 3.15 0.96 3.15} 13.6080}

test floorplan_split_rows {rows that do not stack into one core fail} -body {
    def_floorplan [file join $scratch split_rows.def] [case_sizes]
} -returnCodes error -match glob -result {*split_rows.def has rows that do not stack into one core: *}

test floorplan_missing {a missing DEF fails} -body {
    def_floorplan [file join $scratch none.def] [case_sizes]
} -returnCodes error -match glob -result {cannot read */none.def}

# the sweep's reading of result files
proc outcome {name {exit_status 0} {target 70}} {
    sweep_outcome $target $exit_status [file join $::sweep_cases $name.results] 3
}

test sweep_routed {a routed run gives its figures} -body {
    outcome routed
} -result {routed {sweep: 70% routed with 0 violations, utilisation 69.8%, core 41.28 x 37.80 um, 0 unreachable, no row cell missing, 3 s}}

test sweep_row_cells_missing {a routed run names the row cells that its block lacks} -body {
    outcome row_cells_missing
} -result {routed {sweep: 70% routed with 0 violations, utilisation 69.8%, core 41.28 x 37.80 um, 0 unreachable, row cells missing rb_decap_4 rb_fill_4, 3 s}}

test sweep_no_row_cells {a routed result file without its missing row cells breaks the run} -body {
    outcome no_row_cells
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/no_row_cells.results has no\
    missing_row_cells"]

test sweep_row_cells_garbled {missing row cells whose names disagree with their count break the run} -body {
    outcome row_cells_garbled
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/row_cells_garbled.results gives\
    2 of 13 row cells as missing and names 1"]

test sweep_failed {a failed run gives the reason of its result file} -body {
    outcome failed 1 100
} -result {failed {sweep: 100% failed after 3 s: Tcl error: GPL-0301 ([ERROR GPL-0301] Utilization 102.876 % exceeds 100%.)}}

test sweep_failed_exit_zero {a run that exits 0 without the status routed fails with its reason} -body {
    outcome failed 0 100
} -result {failed {sweep: 100% failed after 3 s: Tcl error: GPL-0301 ([ERROR GPL-0301] Utilization 102.876 % exceeds 100%.)}}

test sweep_routed_exit_nonzero {a run that exits non-zero with the status routed is broken} -body {
    outcome routed 1
} -result [list broken "sweep: 70% broken after 3 s: the flow exited non-zero although $sweep_cases/routed.results\
    gives the status routed"]

test sweep_garbled {a result file with a line that does not parse breaks the run} -body {
    outcome garbled
} -result [list broken "sweep: 70% broken after 3 s: line 29 of the result file $sweep_cases/garbled.results does\
    not parse: 'flow: routed with 0 violations in 4 s'"]

test sweep_no_results {a run without a result file is broken} -body {
    sweep_outcome 80 0 [file join $scratch none.results] 0
} -result [list broken "sweep: 80% broken after 0 s: cannot read the result file $scratch/none.results"]

test sweep_results_folder {a result file that can't be opened breaks the run} -setup {
    file mkdir [file join $scratch folder.results]
} -body {
    sweep_outcome 80 0 [file join $scratch folder.results] 0
} -match glob -result {broken {sweep: 80% broken after 0 s: Tcl error: error reading "*": illegal operation on a directory}}

test sweep_no_status {a result file without a status breaks the run} -body {
    outcome no_status
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/no_status.results has no status"]

test sweep_unknown_status {a status other than routed or failed breaks the run} -body {
    outcome unknown_status
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/unknown_status.results gives the\
    status 'placed'"]

test sweep_no_reason {a failed run without its reason is broken} -body {
    outcome no_reason
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/no_reason.results has no reason"]

test sweep_violations {a routed result file with violations breaks the run} -body {
    outcome violations
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/violations.results gives the\
    status routed with 3 violations"]

test sweep_utilisation_text {a figure out of form breaks the run} -body {
    outcome utilisation_text
} -result [list broken "sweep: 70% broken after 3 s: the result file $sweep_cases/utilisation_text.results gives\
    utilisation as '69.8%'"]

# sweep settings, which must stop the sweep before any run
proc sweep {settings} {
    set command [list env RB_SWEEP_OUT=$::scratch/sweep]
    foreach {name value} $settings {
        lappend command $name=$value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command tclsh [file join $::root block sweep.tcl] 2>@1} output]
    cd $here
    set lines [lsearch -all -inline -regexp [split $output \n] {^sweep: }]
    puts "block_floorplan: [join $lines "\nblock_floorplan: "]"
    return [list $status [lindex $lines end] $lines]
}

test sweep_jobs {more than four runs at once stops the sweep} -body {
    lrange [sweep {RB_SWEEP_JOBS 5}] 0 1
} -result {1 {sweep: RB_SWEEP_JOBS is 5, and it must be 1 to 4}}

test sweep_target_zero {a target of 0 stops the sweep} -body {
    lrange [sweep {RB_SWEEP_TARGETS {70 0}}] 0 1
} -result {1 {sweep: RB_SWEEP_TARGETS: the utilisation target is 0, and it must be above 0 and at most 100 percent}}

test sweep_target_twice {a target given twice stops the sweep} -body {
    lrange [sweep {RB_SWEEP_TARGETS {70 75 70}}] 0 1
} -result {1 {sweep: RB_SWEEP_TARGETS lists a target twice}}

test sweep_platform_missing_key {a platform file without a key stops the sweep} -body {
    lrange [sweep [list RB_PLATFORM [platform_without_decap $root $scratch/no_decap.tcl]]] 0 1
} -result [list 1 "sweep: the platform file $scratch/no_decap.tcl has no decap"]

test sweep_netlist_missing {a missing netlist stops the sweep} -body {
    lrange [sweep [list RB_NETLIST $scratch/none.v]] 0 1
} -result [list 1 "sweep: cannot read $scratch/none.v"]

# The one-inverter block on the committed LEF routes at 30%, so one run at
# that target shows the settings passed through to the flow and its results read.
test sweep_runs {the sweep runs the flow on the platform and netlist given and reads its results} -body {
    set platform [platform_copy $root $scratch/committed.tcl [list cell_lef $root/lef/rowbase.lef]]
    lassign [sweep [list RB_PLATFORM $platform RB_NETLIST $root/tests/cases/block/one_inverter.v \
        RB_SWEEP_TARGETS 30 RB_SWEEP_JOBS 1]] status last lines
    list $status [regsub {, \d+ s$} [lindex $lines end-1] {, N s}] $last \
        [dict get [read_results $scratch/sweep/util_30/flow.results status] platform]
} -result {0 {sweep: 30% routed with 0 violations, utilisation 29.7%, core 24.48 x 18.90 um, 0 unreachable, no row cell missing, N s} {sweep: highest target routed with no violation: 30%} committed}

test sweep_top {the sweep passes its top module to the flow, and a run that stops gives its reason} -body {
    set platform [platform_copy $root $scratch/committed.tcl [list cell_lef $root/lef/rowbase.lef]]
    lassign [sweep [list RB_PLATFORM $platform RB_NETLIST $root/tests/cases/block/one_inverter.v RB_TOP no_block \
        RB_SWEEP_TARGETS 30 RB_SWEEP_JOBS 1]] status last lines
    list $status [regsub {after \d+ s} [lindex $lines end-1] {after N s}] $last
} -result [list 1 "sweep: 30% failed after N s: $root/tests/cases/block/one_inverter.v could not be linked with the\
    top module no_block: STA-1398 (\[ERROR STA-1398\] no_block is not a verilog module.)" {sweep: no target routed}]

# A stand-in openroad writes good result files and a garbled one at 75%,
# which would leave 70% as the highest target if it only failed that run.
test sweep_broken_run {a garbled result file fails the sweep after every line, naming its target} -body {
    lassign [sweep [list PATH $root/tests/cases/sweep_stand_in:$env(PATH) RB_NETLIST $root/tests/cases/block/one_inverter.v \
        RB_SWEEP_TARGETS {70 75 80} RB_SWEEP_JOBS 2]] status last lines
    list $status [lmap line [lrange $lines 1 end-1] {regsub {(after|,) \d+ s} $line {\1 N s}}] $last
} -result [list 1 [list \
    {sweep: 70% routed with 0 violations, utilisation 69.8%, core 41.28 x 37.80 um, 0 unreachable, no row cell missing, N s} \
    "sweep: 75% broken after N s: line 3 of the result file $scratch/sweep/util_75/flow.results does not parse:\
    'flow: routed with 0 violations in 4 s'" \
    {sweep: 80% routed with 0 violations, utilisation 69.8%, core 41.28 x 37.80 um, 0 unreachable, no row cell missing, N s}] \
    {sweep: no usable result file at 75%}]

# the built block
proc built_plan {} {
    def_floorplan [built_file $::root build/block/final.def block] \
        [lef_sizes [built_file $::root build/lef/rowbase.lef cells]]
}

test block_margins {the core of the routed block is two rows above the die edge and ten sites in} -body {
    dict get [built_plan] margins
} -result {4.8 6.3 4.8 6.3}

test block_utilisation {the routed block is at most at 70% and over it with a site fewer a row} -body {
    set plan [built_plan]
    dict with plan {}
    set used [expr {100.0 * $area / ($core_width * $core_height)}]
    set narrower [expr {100.0 * $area / (($core_width - $site_width) * $core_height)}]
    puts "block: $rows rows of $sites sites, [format {%.2f x %.2f} $core_width $core_height] um,\
        [format %.1f $used]% used, [format %.1f $narrower]% a site narrower"
    list [expr {$used <= 70.0}] [expr {$narrower > 70.0}]
} -result {1 1}

test block_aspect {the core of the routed block is within 20% of square} -body {
    set plan [built_plan]
    set aspect [expr {[dict get $plan core_width] / [dict get $plan core_height]}]
    expr {$aspect >= 0.8 && $aspect <= 1.25}
} -result 1

file delete -force $scratch
cleanupTests
