# ngspice pool

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char pool.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_pool.[pid]]

# run jobs with the stand-in ngspice first on PATH; returns each job's error and its tries
proc stub_run {jobs} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::root tests cases pool]:$saved
    set status [catch {pool::run $jobs 2} results]
    set ::env(PATH) $saved
    if {$status} {
        error $results
    }
    set out {}
    foreach job $jobs {
        lassign $job id folder
        set tries [split [string trim [ngs::read_file $folder/tries.txt]] \n]
        lappend out $id [expr {[lindex [dict get $results $id] 0] ne ""}] $tries
    }
    return $out
}

test spare_after_timestep {a run that stops with timestep too small goes on to its first spare} -body {
    file delete -force $scratch
    stub_run [list [list one $scratch/one "* first\nTIMESTEP" [list "* spare 1" "* spare 2\nTIMESTEP"]]]
} -result {one 0 {{* first} {* spare 1}}}

test spares_in_order {the spares are tried once each, in order, and a third failure fails the job} -body {
    file delete -force $scratch
    stub_run [list [list two $scratch/two "* first\nTIMESTEP" [list "* spare 1\nTIMESTEP" "* spare 2\nTIMESTEP"]]]
} -result {two 1 {{* first} {* spare 1} {* spare 2}}}

test other_error_no_spare {another error is not retried} -body {
    file delete -force $scratch
    stub_run [list [list three $scratch/three "* first\nSUBCKT_ERROR" [list "* spare 1"]]]
} -result {three 1 {{* first}}}

test jobs_apart {jobs keep their own spares and folders} -body {
    file delete -force $scratch
    stub_run [list [list a $scratch/a "* a\nTIMESTEP" [list "* a spare"]] [list b $scratch/b "* b" [list "* b spare"]]]
} -result {a 0 {{* a} {* a spare}} b 0 {{* b}}}

test one_thread {every run folder's .spiceinit ends with one thread} -body {
    file delete -force $scratch
    ngs::spiceinit $scratch/init
    lindex [split [string trim [ngs::read_file $scratch/init/.spiceinit]] \n] end
} -result {set num_threads=1}

test pool_size_capped {the pool is nproc capped by its count} -body {
    list [pool::size 1] [expr {[pool::size 64] >= 1}]
} -result {1 1}

file delete -force $scratch
cleanupTests
