# rowbase ngspice runs

namespace eval ngs {
    variable corners {
        typ_1p20V_25C   {process tt vdd 1.2 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
    }
}

proc ngs::fail {message} {
    return -code error "ngspice: $message"
}

proc ngs::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        fail "PDK_ROOT is not set to a folder that holds ihp-sg13g2"
    }
    return $::env(PDK_ROOT)
}

proc ngs::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "unknown corner $name (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# write the model and condition lines of a corner
# A vdd that is given replaces the corner's own supply.
proc ngs::header {name {vdd ""}} {
    set corner [corner $name]
    set process [dict get $corner process]
    if {$vdd eq ""} {
        set vdd [dict get $corner vdd]
    } elseif {![string is double -strict $vdd] || $vdd <= 0} {
        fail "supply '$vdd' is not a voltage above zero"
    }
    set models [pdk_root]/ihp-sg13g2/libs.tech/ngspice/models
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd"] "\n"]
}

# strip a deck's title line and .end
# The body can then go under another title.
proc ngs::body {text} {
    set lines [split [string trimright $text] "\n"]
    set lines [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $lines end]]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }
    return [join $lines "\n"]
}

proc ngs::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# copy the kit's .spiceinit into a run folder
# It gets num_threads=1, because ngspice's OpenMP default is two threads
# whatever OMP_NUM_THREADS says. Two spinning threads on two shared cores made
# a 0.4 s run take 25 s.
proc ngs::spiceinit {folder} {
    file mkdir $folder
    set text [read_file [pdk_root]/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    set handle [open $folder/.spiceinit w]
    puts $handle [string trimright $text]
    puts $handle "set num_threads=1"
    close $handle
}

# run a deck in its own folder
# It returns the log.
proc ngs::run {folder deck} {
    spiceinit $folder
    set handle [open $folder/run.sp w]
    puts $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [read_file $folder/run.log]
    if {$status} {
        fail "$folder: ngspice failed ($message)"
    }
    check_log $log $folder
    return $log
}

# fail a log that holds an error line
proc ngs::check_log {log source} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp -nocase {could not find|no such|failed!|timestep too small|simulation\(s\) aborted} $line]} {
            fail "$source: [string trim $line]"
        }
    }
}

# read figures from a log
# A figure is printed as "name = number", or as a .measure result whose number
# is followed by its points (targ= and trig=). Each asked name must be printed
# once, as a number.
proc ngs::figures {log names source} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+[a-z]+=\s*\S+)*\s*$} $line -> name value]} {
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    fail "$source: $name printed twice"
                }
                if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
                    fail "$source: $name = $value is not a number"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$source: $name was not printed"
        }
    }
    return $found
}
