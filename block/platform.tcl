# rowbase platform files and design settings

# give RB_TOP, which must be the name of a Verilog module
proc design_top {} {
    set top [setting RB_TOP rb_block]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $top]} {
        stop "RB_TOP is '$top', and it must be the name of a Verilog module"
    }
    return $top
}

# give RB_RTL, a list of one file or more
proc design_rtl {} {
    set rtl [setting RB_RTL block/rtl/comparator_parity.v]
    if {[llength $rtl] == 0} {
        stop "RB_RTL names no file"
    }
    return $rtl
}

# Keys of a platform file. The optional ones may be empty, for a library
# without taps, spares or antenna cells.
set platform_keys {
    tech_lef cell_lef libraries sat_models sim_models site tracks rail_width tap tap_distance fillers decap
    row_cells tie_high tie_low spares antenna clock_buffers dont_use
}
set platform_optional {tap tap_distance spares antenna}

# give the path of a platform, named as a file or by its name in block/platform
proc platform_path {name} {
    if {[string match *.tcl $name] || [string first / $name] >= 0} {
        return $name
    }
    set path [file join $::root block platform $name.tcl]
    if {![file exists $path]} {
        set known [lmap file [lsort [glob -nocomplain -directory [file dirname $path] *.tcl]] {file rootname [file tail $file]}]
        stop "no platform named $name in block/platform (there are [join $known {, }])"
    }
    return $path
}

# Keys of one path, of a list of paths, and of corner and path pairs. A path
# can hold a space, so a one-path value is never split, and a list is split
# before the folders are put in.
set platform_paths {tech_lef cell_lef tracks}
set platform_path_lists {sat_models sim_models}
set platform_corner_paths {libraries}

# give a path of a platform file from the project root, whatever the working folder
proc platform_file {path} {
    return [expr {[file pathtype $path] eq "relative" ? [file join $::root $path] : $path}]
}

# Put the values of ${PDK_ROOT} and ${FLOW_HOME} into a platform value.
# read_platform has checked that FLOW_HOME is set for a value that holds it.
proc platform_value {value} {
    if {[string first {${PDK_ROOT}} $value] >= 0} {
        set value [string map [list {${PDK_ROOT}} [pdk_root]] $value]
    }
    return [string map [list {${FLOW_HOME}} [setting FLOW_HOME ""]] $value]
}

# Read a platform file in a safe interpreter and give its settings as a
# dict, with its name and path added and every relative path taken from the
# project root. Stop on a file that does not run, a missing, unknown or empty
# key, or a value of the wrong form. Keys lists the keys that the caller
# reads, every key when it is empty. A key that names the installed flow
# needs FLOW_HOME only when the caller reads it, and is kept as written
# otherwise, so that synthesis and the proof run without the flow.
proc read_platform {name {keys {}}} {
    if {[llength $keys] == 0} {
        set keys $::platform_keys
    }
    set path [platform_path $name]
    if {![file readable $path]} {
        stop "cannot read the platform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # run the file on its own
    set child [interp create -safe]
    set preset [$child eval {info vars}]
    set failed [catch {$child eval $text} message]
    set names [lsort [lmap variable [$child eval {info vars}] {
        expr {$variable in $preset ? [continue] : $variable}
    }]]
    set values {}
    foreach variable $names {
        if {[$child eval [list array exists $variable]]} {
            interp delete $child
            stop "the platform file $path sets $variable as an array"
        }
        dict set values $variable [$child eval [list set $variable]]
    }
    interp delete $child
    if {$failed} {
        stop "the platform file $path does not run: $message"
    }

    # check the keys
    foreach key $names {
        if {$key ni $::platform_keys} {
            stop "the platform file $path sets $key, which is no platform key"
        }
    }
    set platform [dict create name [file rootname [file tail $path]] path $path]
    foreach key $::platform_keys {
        if {![dict exists $values $key]} {
            stop "the platform file $path has no $key"
        }
        set value [string trim [dict get $values $key]]
        if {$value eq "" && $key ni $::platform_optional} {
            stop "the platform file $path gives $key no value"
        }
        if {[string first {${FLOW_HOME}} $value] >= 0 && [setting FLOW_HOME ""] eq ""} {
            if {$key in $keys} {
                stop "FLOW_HOME is not set, and $key of the platform file $path names the installed flow"
            }
            dict set platform $key $value
            continue
        }
        if {$key in $::platform_paths} {
            set value [platform_file [platform_value $value]]
        } elseif {$key in $::platform_path_lists} {
            set value [lmap file $value {platform_file [platform_value $file]}]
        } elseif {$key in $::platform_corner_paths} {
            set value [concat {*}[lmap {corner file} $value {list $corner [platform_file [platform_value $file]]}]]
        } else {
            set value [platform_value $value]
        }
        dict set platform $key $value
    }

    # check the values
    dict with platform {}
    foreach {key value} [list tie_high $tie_high tie_low $tie_low] {
        if {[llength $value] != 2} {
            stop "the platform file $path gives $key as '$value', and it must be a cell and its output pin"
        }
    }
    if {[llength $libraries] % 2 || ![dict exists $libraries typ_1p20V_25C]} {
        stop "the platform file $path must give libraries as corner and file pairs, typ_1p20V_25C among them"
    }
    if {[llength $spares] % 2} {
        stop "the platform file $path must give spares as pairs of a cell and its tie cell"
    }
    if {![string is double -strict $rail_width] || $rail_width <= 0} {
        stop "the platform file $path gives rail_width as '$rail_width', and it must be a width in um"
    }
    if {($tap eq "") != ($tap_distance eq "")} {
        stop "the platform file $path must give both tap and tap_distance, or neither"
    }
    if {$tap ne "" && (![string is double -strict $tap_distance] || $tap_distance <= 0)} {
        stop "the platform file $path gives tap_distance as '$tap_distance', and it must be a distance in um"
    }
    return $platform
}
