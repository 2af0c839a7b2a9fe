# block timing script

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_timing]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_block_timing.[pid]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]
source [file join $root block results.tcl]
source [file join $root tests built.tcl]
source [file join $root tests platform_copy.tcl]

file delete -force $scratch
file mkdir $scratch

# run the timing script from the project root with some settings replaced; give its status and timing lines
proc timing {settings} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $::root
    set status [catch {exec openroad -no_init -exit block/timing.tcl 2>@1} output]
    cd $here
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^timing: }]]
}

# Copy the built block and its flow results into a scratch folder, with the
# flow results changed by changes {key value ...}; give the folder.
proc block_copy {name changes} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [built_file $::root build/block/final.odb block] $folder
    set results [read_results [built_file $::root build/block/flow.results block] status]
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        built_file $::root build/lib/rowbase_$corner.lib char
    }
    write_results [file join $folder flow.results] tests/block_timing.test [dict merge $results $changes]
    return $folder
}

# layer RC
test rc_read {the RC of each layer is read, commented lines left out} -body {
    kit_layer_rc [file join $cases layers_rc.tcl] {Metal1 Metal2}
} -result {Metal1 {res 8.54576E-03 cap 1e-10} Metal2 {res 2.53519E-03 cap 1.69121E-04}}

test rc_missing_layer {a layer without its RC fails} -body {
    kit_layer_rc [file join $cases layers_rc.tcl] {Metal1 Metal2 Metal3}
} -returnCodes error -match glob -result {*layers_rc.tcl has no res of Metal3}

test rc_garbled {an RC value that is not a number fails} -body {
    kit_layer_rc [file join $cases garbled_rc.tcl] {Metal1 Metal2}
} -returnCodes error -match glob -result {*garbled_rc.tcl gives Metal2 cap as 1.69121E-04pF}

test rc_missing_file {a missing configuration fails} -body {
    kit_layer_rc [file join $scratch none.tcl] {Metal1}
} -returnCodes error -match glob -result {cannot read */none.tcl}

# worst path
test worst_first_orders {the slowest path comes first whichever order the paths come in} -body {
    list [lindex [worst_first {{gt a[0] 0.9} {lt b[1] 1.2}}] 0] [lindex [worst_first {{lt b[1] 1.2} {gt a[0] 0.9}}] 0]
} -result {{lt b[1] 1.2} {lt b[1] 1.2}}

# script inputs
test missing_results {a folder without flow results stops the script} -setup {
    file mkdir $scratch/empty
} -body {
    timing [list RB_BLOCK_OUT $scratch/empty]
} -result [list 1 [list "timing: cannot read the result file $scratch/empty/flow.results"]]

test unrouted_results {flow results without the status routed stop the script with their reason} -body {
    timing [list RB_BLOCK_OUT [block_copy failed {status failed reason {cannot read none.v}}]]
} -result [list 1 [list "timing: the flow did not route $scratch/failed (status failed: cannot read none.v)"]]

test stopped_early_results {flow results with only a status and reason stop the script with that reason} -setup {
    file mkdir $scratch/stopped_early
    file copy -force [file join $cases stopped_early.results] $scratch/stopped_early/flow.results
} -body {
    timing [list RB_BLOCK_OUT $scratch/stopped_early]
} -result [list 1 [list "timing: the flow did not route $scratch/stopped_early (status failed: RB_UTILISATION: the\
    utilisation target is 0, and it must be above 0 and at most 100 percent)"]]

test routed_without_top {routed flow results without the top module stop the script} -setup {
    file mkdir $scratch/no_top
    file copy -force [file join $cases routed_no_top.results] $scratch/no_top/flow.results
} -body {
    timing [list RB_BLOCK_OUT $scratch/no_top]
} -result [list 1 [list "timing: the result file $scratch/no_top/flow.results has no top"]]

test garbled_results {flow results that do not parse stop the script} -setup {
    file mkdir $scratch/garbled
    file copy -force [file join $root tests cases sweep garbled.results] $scratch/garbled/flow.results
} -body {
    timing [list RB_BLOCK_OUT $scratch/garbled]
} -result [list 1 [list "timing: line 29 of the result file $scratch/garbled/flow.results does not parse:\
    'flow: routed with 0 violations in 4 s'"]]

test missing_database {a missing database stops the script} -body {
    set folder [block_copy no_database {}]
    file delete $folder/final.odb
    timing [list RB_BLOCK_OUT $folder]
} -result [list 1 [list "timing: cannot read $scratch/no_database/final.odb"]]

test missing_liberty {a missing Liberty of the platform stops the script} -setup {
    set platform [platform_copy $root $scratch/no_slow.tcl [list libraries [list \
        typ_1p20V_25C $root/build/lib/rowbase_typ_1p20V_25C.lib slow_1p08V_125C $scratch/lib/none.lib]]]
} -body {
    timing [list RB_BLOCK_OUT [block_copy no_slow [list platform_file $platform]]]
} -result [list 1 [list "timing: cannot read $scratch/lib/none.lib"]]

test liberty_twice {one Liberty for both corners stops the script} -setup {
    set library [built_file $root build/lib/rowbase_typ_1p20V_25C.lib char]
    set platform [platform_copy $root $scratch/twice.tcl [list libraries [list \
        typ_1p20V_25C $library slow_1p08V_125C $library]]]
} -body {
    lindex [timing [list RB_BLOCK_OUT [block_copy twice [list platform_file $platform]]]] end end
} -result "timing: [built_file $root build/lib/rowbase_typ_1p20V_25C.lib char] adds 0 libraries to those already read,\
    and it must add one"

test liberty_without_cell {a Liberty without a cell that the block uses stops the script} -setup {
    set library_dir [file dirname [built_file $root build/lib/rowbase_slow_1p08V_125C.lib char]]
    file mkdir $scratch/renamed
    set handle [open $library_dir/rowbase_slow_1p08V_125C.lib r]
    set text [read $handle]
    close $handle
    set handle [open $scratch/renamed/rowbase_slow_1p08V_125C.lib w]
    puts -nonewline $handle [string map {"cell (rb_nand2_1)" "cell (rb_nand2_9)"} $text]
    close $handle
    set platform [platform_copy $root $scratch/renamed.tcl [list libraries [list \
        typ_1p20V_25C $library_dir/rowbase_typ_1p20V_25C.lib \
        slow_1p08V_125C $scratch/renamed/rowbase_slow_1p08V_125C.lib]]]
} -body {
    lindex [timing [list RB_BLOCK_OUT [block_copy renamed [list platform_file $platform]]]] end end
} -result "timing: $scratch/renamed/rowbase_slow_1p08V_125C.lib has no cell rb_nand2_1"

# the built block
test block_worst {the worst delay of the routed block is found at both corners, slower at the slow one} -body {
    set folder [block_copy built {}]
    lassign [timing [list RB_BLOCK_OUT $folder]] status lines
    set delays {}
    foreach line $lines {
        if {[regexp {^timing: (\S+) worst (\S+) ns from \S+ to \S+$} $line -> corner delay]} {
            puts $line
            dict set delays $corner $delay
        }
    }
    set results [read_results $folder/timing.results {typ_1p20v_25c_delay_ns slow_1p08v_125c_delay_ns instances}]
    list $status [dict keys $delays] [expr {[dict get $delays slow_1p08V_125C] > [dict get $delays typ_1p20V_25C]}] \
        [expr {[dict get $results typ_1p20v_25c_delay_ns] == [dict get $delays typ_1p20V_25C]}] \
        [dict get $results platform] [file exists $folder/timing.txt]
} -result {0 {typ_1p20V_25C slow_1p08V_125C} 1 1 rowbase 1}

file delete -force $scratch
cleanupTests
