# rowbase readiness items

namespace eval readiness {}
set readiness::density_script [file join [file dirname [file normalize [info script]]] readiness_density.py]

# LU.a and LU.b allow 20 um from P+ or N+ Activ to its tie (SG13G2 Layout Rules, section 7.2.2)
set readiness::tie_limit 20.0

# Give "instance/pin reason" for every input that is tied straight to a rail.
# Each pin is {instance/pin net sigtype special drivers}, where net is empty
# for an unconnected pin and drivers counts the output pins and block inputs
# on the net.
proc readiness::rail_inputs {pins} {
    set failures {}
    foreach pin $pins {
        if {[llength $pin] != 5} {
            error "an input record has [llength $pin] fields, and it must have 5: $pin"
        }
        lassign $pin name net sigtype special drivers
        if {$net eq ""} {
            lappend failures "$name is on no net"
        } elseif {$sigtype in {POWER GROUND}} {
            lappend failures "$name is on the $sigtype net $net"
        } elseif {$special} {
            lappend failures "$name is on the special net $net"
        } elseif {$drivers == 0} {
            lappend failures "$name is on $net, which nothing drives"
        }
    }
    return $failures
}

# Read the layout script's strip lines into {kind box worst x y ties} rows.
# Every line must be read and the closing count must match.
proc readiness::read_strips {text} {
    set rows {}
    set closed 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {[regexp {^strip (nwell|substrate) (\S+) (\S+) (\S+) (\S+) worst (\S+) at (\S+) (\S+) ties (\d+)$} \
                $line -> kind x0 y0 x1 y1 worst x y ties]} {
            foreach value [list $x0 $y0 $x1 $y1 $x $y] {
                if {![string is double -strict $value]} {
                    error "unread strip line: $line"
                }
            }
            if {$worst ne "inf" && ![string is double -strict $worst]} {
                error "unread strip line: $line"
            }
            lappend rows [list $kind [list $x0 $y0 $x1 $y1] $worst $x $y $ties]
        } elseif {[regexp {^readiness_layout: (\d+) strips measured$} $line -> count]} {
            if {$count != [llength $rows]} {
                error "the layout script counted $count strips and gave [llength $rows]"
            }
            set closed 1
        } elseif {[string match "readiness_layout: *" $line]} {
            error "the layout script stopped: [string range $line 18 end]"
        } elseif {$line ne ""} {
            error "unread line from the layout script: $line"
        }
    }
    if {!$closed} {
        error "the layout script gave no strip count"
    }
    if {[llength $rows] == 0} {
        error "the layout script measured no strip"
    }
    return $rows
}

# give the strip row with the largest distance to its tie
proc readiness::worst_strip {rows} {
    set worst {}
    foreach row $rows {
        set distance [lindex $row 2]
        if {$worst eq "" || [readiness::farther $distance [lindex $worst 2]]} {
            set worst $row
        }
    }
    return $worst
}

# tell whether the first distance is larger, where inf is larger than any number
proc readiness::farther {first second} {
    if {$second eq "inf"} {
        return 0
    }
    return [expr {$first eq "inf" || $first > $second}]
}

# give the strip rows over the tie limit
proc readiness::wide_strips {rows limit} {
    set wide {}
    foreach row $rows {
        if {[readiness::farther [lindex $row 2] $limit]} {
            lappend wide $row
        }
    }
    return $wide
}

# give the cells of the library that the block lacks; counts is {cell count}
proc readiness::missing_cells {cells counts} {
    set missing {}
    foreach cell $cells {
        if {![dict exists $counts $cell] || [dict get $counts $cell] == 0} {
            lappend missing $cell
        }
    }
    return $missing
}

# Read the block flow's unreachable pin list, a pin and its reason a line
# after the header comment.
proc readiness::read_unreachable {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {![string match "# unreachable pins of *" [lindex $lines 0]]} {
        error "$path does not begin with the flow's header"
    }
    set pins {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\S+/\S+) (.+)$} $line -> pin reason]} {
            error "$path has an unread line: $line"
        }
        lappend pins [list $pin $reason]
    }
    return $pins
}

# Read OpenROAD's antenna report into {net pin} pairs, one for each pin with
# a VIOLATED ratio. The report lists every gate pin of a violating net, clean
# ones too, and each pin's layers with their ratios. It carries no count or
# closing line, so a cut is caught by its block structure where it can be, and
# otherwise by check_antennas's own counts of violating nets and pins.
proc readiness::read_antenna {text nets pins} {
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "the antenna report is cut inside a line"
    }
    set violations {}
    set net ""
    set net_count 0
    set state start
    foreach line [split [string range $text 0 end-1] \n] {
        if {[regexp {^Net:\s+(\S+)\s*$} $line -> name]} {
            set kind net
        } elseif {[regexp {^\s+Pin:\s+(\S+) \(\S+\)\s*$} $line -> name]} {
            set kind pin
        } elseif {[regexp {^\s+Layer:\s+(\S+)\s*$} $line -> name]} {
            set kind layer
        } elseif {[regexp {^\s+(?:Partial|Cumulative) area ratio:\s+(\S+)\s*$} $line -> value]
                && [string is double -strict $value]} {
            set kind ratio
        } elseif {[regexp {^\s+Required ratio:\s+(\S+) \([A-Za-z ]+\)\s*(\(VIOLATED\))?\s*$} $line -> value flag]
                && [string is double -strict $value]} {
            set kind required
        } elseif {[string trim $line] eq ""} {
            set kind blank
        } else {
            error "the antenna report has an unread line: $line"
        }

        # follow the blocks: net, pin, layer, ratio and required pairs, and
        # a blank line after each layer and after each pin
        switch -- $state,$kind {
            start,net - pin_end,net {
                if {$state eq "pin_end" && !$net_violated} {
                    error "the antenna report lists net $net without a violated pin"
                }
                set net $name
                set net_violated 0
                incr net_count
                set state net
            }
            net,pin - pin_end,pin {
                set pin $name
                set pin_violated 0
                set state pin
            }
            pin,layer - layer_end,layer {
                set state layer
            }
            layer,ratio - ratios,ratio {
                set state ratio
            }
            ratio,required {
                if {$flag ne ""} {
                    set pin_violated 1
                }
                set state ratios
            }
            ratios,blank {
                set state layer_end
            }
            layer_end,blank {
                if {$pin_violated} {
                    lappend violations [list $net $pin]
                    set net_violated 1
                }
                set state pin_end
            }
            start,pin {
                error "the antenna report gives pin $name before any net"
            }
            default {
                error "the antenna report has a line out of place after net $net: $line"
            }
        }
    }

    # close the last net and check the counts
    if {$state ni {start pin_end}} {
        error "the antenna report is cut short in net $net"
    }
    if {$state eq "pin_end" && !$net_violated} {
        error "the antenna report lists net $net without a violated pin"
    }
    if {$net_count != $nets || [llength $violations] != $pins} {
        error "the antenna report holds [readiness::plural [llength $violations] {violating pin}] on\
            [readiness::plural $net_count net], and check_antennas counted [readiness::plural $pins pin] on\
            [readiness::plural $nets net]"
    }
    return $violations
}

# give check_antennas's counts of violating nets and pins from its messages
proc readiness::antenna_counts {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations?\.$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations?\.$} $log]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "check_antennas did not print its net and pin counts (ANT-0002 and ANT-0001) once each"
    }
    return [list [lindex $nets 1] [lindex $pins 1]]
}

# Run check_antennas in OpenROAD on the loaded block and give its {net pin}
# violations. Each signal net is also asked for on its own, and the script
# stops when those nets differ from the report's.
proc readiness::antenna_violations {report} {
    # Hand tee the command as a built list, because tee expands its words
    # without substitution and a braced $report would name a file "$report".
    file delete $report
    if {[catch {tee -variable log [list check_antennas -report_file $report]} message]} {
        error "check_antennas failed: $message"
    }
    if {![file readable $report]} {
        error "check_antennas wrote no report"
    }
    set handle [open $report r]
    set text [read $handle]
    close $handle
    lassign [readiness::antenna_counts $log] nets pins
    set violations [readiness::read_antenna $text $nets $pins]

    # ask for each signal net
    set flagged {}
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
            continue
        }
        if {[ant::check_net_violation [$net getName]]} {
            lappend flagged [$net getName]
        }
    }
    set reported [lsort -unique [lmap violation $violations {lindex $violation 0}]]
    if {[lsort $flagged] ne $reported} {
        error "check_antennas flags nets {[lsort $flagged]}, and its report was read as {$reported}"
    }
    return $violations
}

# give the rows of the antenna table
proc readiness::antenna_rows {violations} {
    if {[llength $violations] == 0} {
        return [list "| none | none |"]
    }
    return [lmap violation $violations {format "| %s | %s |" {*}$violation}]
}

# Read the density script's lines of one kind (rule or marker) and check its
# closing count. A rule line gives the name, a marker line {rule ratio limit}.
proc readiness::read_density {text kind} {
    set rows {}
    set closed 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$kind eq "rule" && [regexp {^rule (\S+)$} $line -> rule]} {
            lappend rows $rule
        } elseif {$kind eq "marker" && [regexp {^marker (\S+) (\S+) (\S+)$} $line -> rule ratio limit]
                && [string is double -strict $ratio] && [string is double -strict $limit]} {
            lappend rows [list $rule $ratio $limit]
        } elseif {[regexp {^readiness_density: (\d+) (?:rules in the deck|markers read)$} $line -> count]} {
            if {$count != [llength $rows]} {
                error "the density script counted $count and gave [llength $rows]"
            }
            set closed 1
        } elseif {[string match "readiness_density: *" $line]} {
            error "the density script stopped: [string range $line 19 end]"
        } elseif {$line ne ""} {
            error "unread line from the density script: $line"
        }
    }
    if {!$closed} {
        error "the density script gave no count"
    }
    return $rows
}

# give the rules that the deck's log says it executed, sorted
proc readiness::ran_rules {log} {
    return [lsort -unique [lmap {match rule} [regexp -all -inline -line {Executing rule (\S+)$} $log] {set rule}]]
}

# fail unless every rule of the deck ran and every rule that ran is in the deck
proc readiness::check_density_rules {deck ran} {
    set missing {}
    foreach rule $deck {
        if {$rule ni $ran} {
            lappend missing $rule
        }
    }
    if {[llength $missing] != 0} {
        error "the kit's density deck did not run [join $missing {, }]"
    }
    foreach rule $ran {
        if {$rule ni $deck} {
            error "the density log names $rule, which the deck does not hold"
        }
    }
}

# Fail unless the markers' rules are exactly those that run_drc.py names as
# violated in its log, and unless a failed run named at least one.
proc readiness::check_density_verdict {figures log status} {
    if {[regexp -line {Violated rules are : \{(.*)\}\s*$} $log -> names]} {
        set verdict [lsort -unique [lmap {match rule} [regexp -all -inline {'([^']+)'} $names] {set rule}]]
    } elseif {[string match "*DRC Check Passed*" $log]} {
        set verdict {}
    } else {
        error "run_drc.py gave no verdict"
    }
    set flagged [lsort -unique [lmap figure $figures {lindex $figure 0}]]
    if {$flagged ne $verdict} {
        error "the density report has markers of {$flagged}, and run_drc.py names {$verdict} as violated"
    }
    if {$status && [llength $verdict] == 0} {
        error "run_drc.py failed without a violated rule"
    }
}

# give the rules that ran without a marker
proc readiness::density_clear {rules figures} {
    set flagged [lmap figure $figures {lindex $figure 0}]
    set clear {}
    foreach rule $rules {
        if {$rule ni $flagged} {
            lappend clear $rule
        }
    }
    return $clear
}

# Run the kit's density deck (run_drc.py --density_only) on a GDS in folder,
# and give the rules that ran and a {rule ratio limit} row for each marker.
# Every rule of the deck must run, and the markers must match the rules that
# run_drc.py names as violated.
proc readiness::density_figures {python runner gds top folder} {
    set deck [file join [file dirname $runner] rule_decks density.drc]
    set script $::readiness::density_script
    foreach path [list $runner $deck $gds] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    catch {exec $python $script rules $deck} output
    set deck_rules [readiness::read_density $output rule]

    # run the deck
    file delete -force $folder
    file mkdir $folder
    set run_log [file join $folder run.log]
    set status [catch {exec $python $runner --path=$gds --topcell=$top --run_dir=$folder --density_only \
        --density_thr=1 >& $run_log}]
    set logs [glob -nocomplain -directory $folder *density*.log]
    set databases [glob -nocomplain -directory $folder *density*.lyrdb]
    if {[llength $databases] != 1 || [llength $logs] != 1} {
        error "the kit's density run wrote no report (see $run_log)"
    }

    # check that every rule ran
    set handle [open [lindex $logs 0] r]
    set ran [readiness::ran_rules [read $handle]]
    close $handle
    readiness::check_density_rules $deck_rules $ran

    # read the markers and hold them to the run's verdict
    catch {exec $python $script markers [lindex $databases 0]} output
    set figures [readiness::read_density $output marker]
    set handle [open $run_log r]
    set log [read $handle]
    close $handle
    readiness::check_density_verdict $figures $log $status
    return [list $ran $figures]
}

# give "1 word" or "N words"
proc readiness::plural {count word} {
    return [expr {$count == 1 ? "$count $word" : "$count ${word}s"}]
}
