# platform and result files

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_platform.[pid]]
source [file join $root tech util.tcl]
source [file join $root block platform.tcl]
source [file join $root block results.tcl]
source [file join $root tests platform_copy.tcl]

# Run a script with environment settings replaced, unset where the value is
# empty. Each setting is put back on its own, because array unset on env
# leaves the process environment out of step with the array in Tcl 8.6, and
# later child processes of the same test run would see the stale values.
proc with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result options]
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# read a platform for a caller that reads keys, every key when empty, and
# give its status and result
proc platform {name {settings {}} {keys {}}} {
    with_env $settings {
        set status [catch {read_platform $name $keys} result]
    }
    return [list $status $result]
}

file delete -force $scratch
file mkdir $scratch

# the two platforms
test rowbase_read {the rowbase platform gives its site, tap and spares} -body {
    set platform [lindex [platform rowbase] 1]
    list [dict get $platform name] [dict get $platform site] [dict get $platform tap] \
        [dict get $platform tap_distance] [expr {[llength [dict get $platform spares]] / 2}]
} -result {rowbase rb_site rb_tap 18 5}

test sg13g2_read {the kit platform reads in place from PDK_ROOT and the installed flow, without taps} -body {
    set platform [lindex [platform sg13g2] 1]
    list [dict get $platform site] [dict get $platform tap] [dict get $platform spares] \
        [file readable [dict get $platform cell_lef]] [file readable [dict get $platform tracks]] \
        [file readable [dict get $platform libraries slow_1p08V_125C]]
} -result {CoreSite {} {} 1 1 1}

test sg13g2_dont_use {the kit platform keeps synthesis off the flow's own don't-use cells} -body {
    set dont_use [dict get [lindex [platform sg13g2] 1] dont_use]
    lmap cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {expr {$cell in $dont_use}}
} -result {1 1 1 1}

test relative_paths {relative paths are taken from the project root, kit paths kept} -body {
    set platform [lindex [platform rowbase] 1]
    list [dict get $platform cell_lef] [dict get $platform tracks] [dict get $platform libraries slow_1p08V_125C] \
        [dict get $platform sat_models] [string match /*sg13g2_tech.lef [dict get $platform tech_lef]]
} -result [list $root/build/lef/rowbase.lef $root/tech/tracks.tcl $root/build/lib/rowbase_slow_1p08V_125C.lib \
    $root/build/verilog/*.v 1]

test by_path {a platform is read from a path too} -body {
    dict get [lindex [platform [file join $root block platform rowbase.tcl]] 1] name
} -result rowbase

# paths with a space
test pdk_root_space {a PDK_ROOT and FLOW_HOME under a folder whose name has a space give each kit path whole} -body {
    set folder [file join $scratch "with space"]
    file mkdir $folder
    file link -symbolic $folder/pdk $env(PDK_ROOT)
    file link -symbolic $folder/flow $env(FLOW_HOME)
    set platform [lindex [platform sg13g2 [list PDK_ROOT $folder/pdk FLOW_HOME $folder/flow]] 1]
    set kit $folder/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell
    set paths [list [dict get $platform tech_lef] [dict get $platform cell_lef] [dict get $platform tracks] \
        [dict get $platform libraries typ_1p20V_25C] {*}[dict get $platform sat_models] {*}[dict get $platform sim_models]]
    list [dict get $platform tech_lef] [dict get $platform cell_lef] [dict get $platform tracks] \
        [llength [dict get $platform libraries]] [llength [dict get $platform sat_models]] \
        [llength [dict get $platform sim_models]] [lindex [dict get $platform sim_models] 1] \
        [lsort -unique [lmap path $paths {file readable $path}]]
} -result [list $scratch/with\ space/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
    $scratch/with\ space/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
    $scratch/with\ space/flow/platforms/ihp-sg13g2/make_tracks.tcl 4 1 2 \
    $scratch/with\ space/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v 1]

test root_space {a project root under a folder whose name has a space gives each relative path whole} -body {
    set folder [file join $scratch "root space"]
    file mkdir $folder
    file link -symbolic $folder/rowbase $root
    set saved $root
    set root $folder/rowbase
    set status [catch {read_platform rowbase} platform]
    set root $saved
    list $status [dict get $platform cell_lef] [dict get $platform tracks] \
        [dict get $platform libraries slow_1p08V_125C] [dict get $platform sat_models] \
        [file readable [dict get $platform tracks]]
} -result [list 0 "$scratch/root space/rowbase/build/lef/rowbase.lef" "$scratch/root space/rowbase/tech/tracks.tcl" \
    "$scratch/root space/rowbase/build/lib/rowbase_slow_1p08V_125C.lib" [list "$scratch/root space/rowbase/build/verilog/*.v"] 1]

# faults of the file
test unknown_name {a platform name without a file stops} -body {
    platform nokit
} -result {1 {no platform named nokit in block/platform (there are rowbase, sg13g2)}}

test missing_file {a missing platform file stops} -body {
    platform $scratch/none.tcl
} -result [list 1 "cannot read the platform file $scratch/none.tcl"]

test missing_key {a platform file without a key stops, naming the key} -body {
    platform [platform_without_decap $root $scratch/no_decap.tcl]
} -result [list 1 "the platform file $scratch/no_decap.tcl has no decap"]

test misspelt_key {a key that is no platform key stops} -body {
    platform [platform_rewrite $root $scratch/misspelt_key.tcl "set fillers " "set filler "]
} -result [list 1 "the platform file $scratch/misspelt_key.tcl sets filler, which is no platform key"]

test unclosed {a platform file that does not run stops with Tcl's message} -body {
    platform [platform_rewrite $root $scratch/unclosed.tcl "set fillers \x7b" "set fillers \x7b\x7b"]
} -result [list 1 "the platform file $scratch/unclosed.tcl does not run: missing close-brace"]

test empty_key {a required key without a value stops} -body {
    platform [platform_copy $root $scratch/empty_site.tcl {site {}}]
} -result [list 1 "the platform file $scratch/empty_site.tcl gives site no value"]

test tie_one_word {a tie cell without its pin stops} -body {
    platform [platform_copy $root $scratch/tie_one_word.tcl {tie_low rb_tielo}]
} -result [list 1 "the platform file $scratch/tie_one_word.tcl gives tie_low as 'rb_tielo',\
    and it must be a cell and its output pin"]

test tap_no_distance {a tap without its distance stops} -body {
    platform [platform_copy $root $scratch/tap_no_distance.tcl {tap_distance {}}]
} -result [list 1 "the platform file $scratch/tap_no_distance.tcl must give both tap and tap_distance,\
    or neither"]

# the kit's folders
test pdk_root_unset {an unset PDK_ROOT stops with the common message} -body {
    platform rowbase {PDK_ROOT {}}
} -result {1 {PDK_ROOT is not set to a folder that holds ihp-sg13g2}}

test pdk_root_wrong {a PDK_ROOT without the kit stops with the same message} -body {
    platform rowbase [list PDK_ROOT $scratch]
} -result {1 {PDK_ROOT is not set to a folder that holds ihp-sg13g2}}

test flow_home_unset {an unset FLOW_HOME stops the kit platform for a caller that reads its tracks, naming the key} -body {
    platform sg13g2 {FLOW_HOME {}}
} -result [list 1 "FLOW_HOME is not set, and tracks of the platform file $root/block/platform/sg13g2.tcl names the installed flow"]

test flow_home_unread {an unset FLOW_HOME leaves the kit platform readable for a caller that skips its tracks} -body {
    lassign [platform sg13g2 {FLOW_HOME {}} {libraries tie_high tie_low dont_use}] status platform
    if {$status} {
        return [list $status $platform]
    }
    list $status [file readable [dict get $platform libraries typ_1p20V_25C]] [dict get $platform tracks]
} -result {0 1 {${FLOW_HOME}/platforms/ihp-sg13g2/make_tracks.tcl}}

# result files
test results_read {a result file gives its keys, an empty value among them} -body {
    read_results $cases/results/good.results {status rows}
} -result {status routed rows 12 missing_row_cells {}}

test results_round_trip {written results read back the same} -body {
    write_results $scratch/flow.results tests/platform.test {status routed rows 12 missing_row_cells {}}
    list [read_results $scratch/flow.results {status}] [file exists $scratch/flow.results.tmp]
} -result {{status routed rows 12 missing_row_cells {}} 0}

test results_missing {a missing result file stops} -body {
    list [catch {read_results $scratch/none.results {}} message] $message
} -result [list 1 "cannot read the result file $scratch/none.results"]

test results_garbled {a line that does not parse stops, naming the line} -body {
    list [catch {read_results $cases/results/tab.results {}} message] $message
} -result [list 1 "line 3 of the result file $cases/results/tab.results does not parse: 'rows\t12'"]

test results_twice {a key given twice stops} -body {
    list [catch {read_results $cases/results/twice.results {}} message] $message
} -result [list 1 "the result file $cases/results/twice.results gives rows twice"]

test results_key_missing {a result file without a needed key stops} -body {
    list [catch {read_results $cases/results/no_rows.results {status rows}} message] $message
} -result [list 1 "the result file $cases/results/no_rows.results has no rows"]

test results_two_lines {a value over two lines is refused when written} -body {
    list [catch {write_results $scratch/two.results tests/platform.test [list note "a\nb"]} message] $message \
        [file exists $scratch/two.results]
} -result {1 {the result note 'a
b' cannot be written on one line} 0}

file delete -force $scratch
cleanupTests
