# rowbase utilisation sweep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]
source [file join $root block platform.tcl]
source [file join $root block results.tcl]

# start the flow for one target in its own folder
proc launch {target out} {
    set folder [file join $out util_$target]
    file delete -force $folder
    file mkdir $folder
    set command [list env RB_PLATFORM=$::platform RB_TOP=$::top RB_NETLIST=$::netlist \
        RB_UTILISATION=$target RB_BLOCK_OUT=$folder openroad -no_init -exit $::flow 2>@1]
    set channel [open |$command r]
    set log [open [file join $folder flow.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel $log $target $folder]
    dict set ::running $channel [clock milliseconds]
}

# collect one run, read its result file and print its line
proc finished {channel log target folder} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - [dict get $::running $channel]) / 1000}]
    dict unset ::running $channel
    lassign [sweep_outcome $target $status [file join $folder flow.results] $seconds] outcome line
    dict set ::lines $target $line
    dict set ::outcomes $target $outcome

    # print the lines in the order of the targets
    while {[llength $::unprinted] > 0 && [dict exists $::lines [lindex $::unprinted 0]]} {
        puts [dict get $::lines [lindex $::unprinted 0]]
        set ::unprinted [lrange $::unprinted 1 end]
    }
    incr ::done
}

proc main {} {
    set targets [setting RB_SWEEP_TARGETS {70 75 80 85 90 95 100}]
    set out [setting RB_SWEEP_OUT build/block_sweep]
    set jobs [setting RB_SWEEP_JOBS [expr {min(4, [exec nproc])}]]
    set ::platform [setting RB_PLATFORM rowbase]
    set ::top [design_top]
    set ::netlist [setting RB_NETLIST build/block/mapped.v]
    set ::flow [file join $::root block flow.tcl]

    # check the settings
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
        stop "RB_SWEEP_JOBS is $jobs, and it must be 1 to 4"
    }
    foreach target $targets {
        if {[catch {utilisation_value $target} message]} {
            stop "RB_SWEEP_TARGETS: $message"
        }
    }
    if {[llength $targets] == 0} {
        stop "RB_SWEEP_TARGETS is empty"
    }
    if {[llength [lsort -unique -real $targets]] != [llength $targets]} {
        stop "RB_SWEEP_TARGETS lists a target twice"
    }
    set platform [read_platform $::platform]
    if {![file readable $::netlist]} {
        stop "cannot read $::netlist"
    }
    file mkdir $out
    puts "sweep: [llength $targets] targets, $jobs at a time, platform [dict get $platform name],\
        $::top from $::netlist, runs under $out"

    # run the flow at every target, a folder each
    set ::running {}
    set ::outcomes {}
    set ::lines {}
    set ::unprinted $targets
    set ::done 0
    set waiting $targets
    while {$::done < [llength $targets]} {
        while {[dict size $::running] < $jobs && [llength $waiting] > 0} {
            launch [lindex $waiting 0] $out
            set waiting [lrange $waiting 1 end]
        }
        vwait ::done
    }

    # stop on any run without a usable result file
    set broken [lmap target $targets {
        expr {[dict get $::outcomes $target] eq "broken" ? "$target%" : [continue]}
    }]
    if {[llength $broken]} {
        stop "no usable result file at [join $broken {, }]"
    }

    # give the highest target below which every target routed
    set highest ""
    foreach target [lsort -real $targets] {
        if {[dict get $::outcomes $target] ne "routed"} {
            break
        }
        set highest $target
    }
    if {$highest eq ""} {
        stop "no target routed"
    }
    puts "sweep: highest target routed with no violation: $highest%"
}

# report any error as the last sweep line
run_main "sweep: "
