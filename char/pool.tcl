# rowbase ngspice pool

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval pool {
    variable running 0
    variable results {}
    variable done 0
    variable spares {}
}

# count the workers
# nproc gives the count, capped by cap.
proc pool::size {cap} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        set cores 1
    }
    return [expr {min($cores, $cap)}]
}

# start one job
# It runs in its own folder with the kit's .spiceinit and one thread.
proc pool::start {id folder deck} {
    variable running
    variable spares
    ngs::spiceinit $folder
    set handle [open $folder/run.sp w]
    puts $handle $deck
    close $handle
    set command [list sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 exec ngspice -b run.sp > run.log 2>&1"]
    set pipe [open "|$command" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list pool::finish $pipe $id $folder]
    incr running
}

# start a job's next spare deck
# ngspice can stop with "timestep too small" where a run ends, so a job may
# carry spare decks that end a little later. Each is tried once, in order.
proc pool::retry {id folder log} {
    variable spares
    variable running
    if {![regexp {Timestep too small} $log] || ![dict exists $spares $id] || [llength [dict get $spares $id]] == 0} {
        return 0
    }
    set deck [lindex [dict get $spares $id] 0]
    dict set spares $id [lrange [dict get $spares $id] 1 end]
    incr running -1
    start $id $folder $deck
    return 1
}

# collect a finished job
proc pool::finish {pipe id folder} {
    variable running
    variable results
    variable done
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set log ""
    if {[file readable $folder/run.log]} {
        set log [ngs::read_file $folder/run.log]
    }
    if {$status} {
        set error "$folder: ngspice failed ($message)"
    } elseif {[catch {ngs::check_log $log $folder} error]} {
    } else {
        set error ""
    }
    if {$error ne "" && [retry $id $folder $log]} {
        return
    }
    dict set results $id [list $error $log]
    incr running -1
    incr done
}

# run every job through the pool
# A job is {id folder deck ?spare decks?}, and at most size run at once. The
# result maps each id to {error log}, whose error is empty on success.
proc pool::run {jobs size {label ""}} {
    variable running 0
    variable results {}
    variable done 0
    variable spares {}
    set total [llength $jobs]
    set next 0
    set reported 0
    while {$done < $total} {
        while {$running < $size && $next < $total} {
            lassign [lindex $jobs $next] id folder deck extra
            dict set spares $id $extra
            start $id $folder $deck
            incr next
        }
        vwait pool::done
        if {$label ne "" && ($done * 4 / $total > $reported || $done == $total)} {
            set reported [expr {$done * 4 / $total}]
            puts "char: $label $done of $total runs"
        }
    }
    return $results
}
