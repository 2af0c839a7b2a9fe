# rowbase block timing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech util.tcl]
source [file join $root block helpers.tcl]
source [file join $root block platform.tcl]
source [file join $root block results.tcl]
source [file join $root char liberty_read.tcl]

# give the masters of the block that drive a signal, which need timing arcs
proc driving_masters {} {
    set masters {}
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND} && [$mterm getIoType] eq "OUTPUT"} {
                lappend masters [$master getName]
                break
            }
        }
    }
    return [lsort -unique $masters]
}

# give the worst path to each output as {output input arrival_ns}, worst first
proc worst_paths {corner} {
    set rows {}
    set paths [find_timing_paths -unconstrained -from [all_inputs] -to [all_outputs] -corner $corner \
        -path_delay max -group_path_count 1000 -endpoint_path_count 1]
    foreach path_end $paths {
        set pins [[$path_end path] pins]
        lappend rows [list [get_full_name [$path_end pin]] [get_full_name [lindex $pins end]] \
            [format %.4f [expr {[$path_end data_arrival_time] * 1e9}]]]
    }
    return [worst_first $rows]
}

proc main {} {
    set out [setting RB_BLOCK_OUT build/block]
    set database [file join $out final.odb]
    set layers {Metal1 Metal2 Metal3 Metal4 Metal5}

    # take the datasheets' comparison point, which lies on the Liberty indices
    set input_slew 0.0966
    set output_load 0.0234

    # drop the figures of an earlier run
    foreach name {timing.txt timing.results} {
        if {[file exists [file join $out $name]]} {
            file delete [file join $out $name]
        }
    }

    # check the kit, then the flow's results
    pdk_root
    set results [file join $out flow.results]
    set flow [read_results $results status]
    if {[dict get $flow status] ne "routed"} {
        set reason [expr {[dict exists $flow reason] ? ": [dict get $flow reason]" : ""}]
        stop "the flow did not route $out (status [dict get $flow status]$reason)"
    }
    need_results $results $flow {platform platform_file top}
    set platform [read_platform [dict get $flow platform_file]]
    set top [dict get $flow top]
    set libraries [dict get $platform libraries]
    set corners [dict keys $libraries]
    set rc_file [file join [pdk_root] ihp-sg13g2 libs.tech librelane config.tcl]
    foreach path [list $database {*}[dict values $libraries]] {
        if {![file readable $path]} {
            stop "cannot read $path"
        }
    }
    set layer_rc [kit_layer_rc $rc_file $layers]

    # read the routed block and the Liberty of each corner
    puts "timing: reading $database, $top on [dict get $platform name]"
    if {[catch {read_db $database} message]} {
        stop "$database could not be read: $message"
    }
    define_corners {*}$corners
    set names {}
    foreach corner $corners {
        set library [dict get $libraries $corner]
        puts "timing: reading $library"
        set before [lmap lib [get_libs -quiet *] {get_name $lib}]
        if {[catch {read_liberty -corner $corner $library} message]} {
            stop "$library could not be read: $message"
        }
        set added [lmap lib [get_libs -quiet *] {
            expr {[get_name $lib] in $before ? [continue] : [get_name $lib]}
        }]
        if {[llength $added] != 1} {
            stop "$library adds [llength $added] libraries to those already read, and it must add one"
        }
        dict set names $corner [lindex $added 0]
    }

    # check that every driving cell has arcs at every corner
    foreach corner $corners {
        foreach master [driving_masters] {
            if {[llength [get_lib_cells -quiet [dict get $names $corner]/$master]] == 0} {
                stop "[dict get $libraries $corner] has no cell $master"
            }
        }
    }

    # set the boundary
    set_input_transition $input_slew [all_inputs]
    set_load $output_load [all_outputs]

    # estimate parasitics from a fresh global route with the kit's RC fit
    foreach layer $layers {
        set_layer_rc -layer $layer -resistance [dict get $layer_rc $layer res] \
            -capacitance [dict get $layer_rc $layer cap]
    }
    set_routing_layers -signal Metal1-Metal5
    global_route
    estimate_parasitics -global_routing
    puts "timing: parasitics from global routing, layer RC from $rc_file"

    # report the worst path of each corner
    set figures [dict create platform [dict get $platform name] top $top]
    set handle [open [file join $out timing.txt] w]
    puts $handle "# $top input to output delays, written by block/timing.tcl"
    puts $handle "# input slew $input_slew ns, output load $output_load pF, parasitics from global routing"
    foreach corner $corners {
        set rows [worst_paths $corner]
        if {[llength $rows] == 0} {
            close $handle
            stop "no path from an input to an output at $corner"
        }
        lassign [lindex $rows 0] output input delay
        puts "timing: $corner worst $delay ns from $input to $output"
        set key [string tolower $corner]
        dict set figures ${key}_delay_ns $delay
        dict set figures ${key}_from $input
        dict set figures ${key}_to $output
        foreach row $rows {
            puts $handle "$corner [join $row { }]"
        }
    }

    # Sum the leakage of every instance, and of the logic alone, which
    # leaves out the spares and every cell without an output.
    set counts [master_counts]
    set instances [tcl::mathop::+ {*}[dict values $counts]]
    dict set figures instances $instances
    set logic_counts {}
    set drivers [driving_masters]
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        if {$master in $drivers && ![string match spare_* [$inst getName]]} {
            dict incr logic_counts $master
        }
    }
    foreach corner $corners {
        set leakages [liberty_leakages [dict get $libraries $corner]]
        set total [leakage_total $counts $leakages]
        set logic [leakage_total $logic_counts $leakages]
        set key [string tolower $corner]
        dict set figures ${key}_leakage_nw [format %.3f $total]
        dict set figures ${key}_logic_leakage_nw [format %.3f $logic]
        set line [format "%s leakage %.3f nW over %d instances, %.3f nW in the logic" $corner $total \
            $instances $logic]
        puts "timing: $line"
        puts $handle $line
    }
    close $handle
    write_results [file join $out timing.results] block/timing.tcl $figures
    puts "timing: wrote [file join $out timing.txt] and timing.results"
}

# report any error as the last timing line
run_main "timing: "
