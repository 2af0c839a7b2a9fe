# build freshness

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests built.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_built.[pid]]

# copy the stand-in build and date its files: source at 2000 s, fresh after it, stale before
file delete -force $scratch
file mkdir $scratch
foreach name {Makefile source.txt} {
    file copy [file join $root tests cases built $name] $scratch
}
foreach {name seconds} {source.txt 2000 fresh.txt 3000 stale.txt 1000 orphan.txt 3000} {
    if {![file exists $scratch/$name]} {
        close [open $scratch/$name w]
    }
    file mtime $scratch/$name [expr {1700000000 + $seconds}]
}

test fresh {a target newer than its source passes} -body {
    file tail [require_built $scratch fresh.txt fresh]
} -result fresh.txt

test stale {a target older than its source fails} -body {
    require_built $scratch stale.txt stale
} -returnCodes error -result {stale.txt is older than its sources; run make stale}

test missing {a target that was never built fails} -body {
    file delete $scratch/fresh.txt
    require_built $scratch fresh.txt fresh
} -returnCodes error -result {fresh.txt is missing; run make fresh}

test no_rule {a file that make has no rule for fails} -body {
    require_built $scratch orphan.txt orphan
} -returnCodes error -match glob -result {make could not judge orphan.txt: *}

# built_file with and without RB_BUILD
proc with_build {folder script} {
    set saved [array get ::env RB_BUILD]
    set ::env(RB_BUILD) $folder
    catch {uplevel 1 $script} result options
    unset ::env(RB_BUILD)
    array set ::env $saved
    return -options $options $result
}

test built_file_from_rb_build {with RB_BUILD set, a build file is read from that folder} -body {
    file mkdir $scratch/other/lib
    close [open $scratch/other/lib/some.lib w]
    with_build $scratch/other {built_file $scratch build/lib/some.lib char}
} -result [file join $scratch other lib some.lib]

test built_file_missing_in_rb_build {with RB_BUILD set, a missing build file fails} -body {
    with_build $scratch/other {built_file $scratch build/lib/none.lib char}
} -returnCodes error -result "[file join $scratch other lib none.lib] is missing (RB_BUILD is set)"

test built_file_not_build {with RB_BUILD set, a path outside build/ fails} -body {
    with_build $scratch/other {built_file $scratch lib/some.lib char}
} -returnCodes error -result {lib/some.lib is not under build/}

test built_file_without_rb_build {with RB_BUILD empty, a build file goes through require_built} -body {
    with_build "" {built_file $scratch stale.txt stale}
} -returnCodes error -result {stale.txt is older than its sources; run make stale}

file delete -force $scratch
cleanupTests
