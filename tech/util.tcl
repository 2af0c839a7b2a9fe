# rowbase OpenROAD helpers

# give an environment variable's value, or the default when it is unset or empty
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Raise an error with a code of its own. Each script catches it at its top
# level and reports the message in its own form with a non-zero status.
proc stop {message} {
    return -code error -errorcode {ROWBASE STOP} $message
}

# tell a stop from any other error
proc stopped {options} {
    return [expr {[dict get $options -errorcode] eq {ROWBASE STOP}}]
}

# run main and give its result; any error prints as one last line that
# begins with prefix, and exits 1
proc run_main {prefix} {
    if {[catch main result options]} {
        if {[stopped $options]} {
            puts "$prefix$result"
        } else {
            puts "${prefix}Tcl error: $result"
        }
        exit 1
    }
    return $result
}

# give PDK_ROOT, which must hold the kit
proc pdk_root {} {
    set pdk_root [setting PDK_ROOT ""]
    if {$pdk_root eq "" || ![file isdirectory [file join $pdk_root ihp-sg13g2]]} {
        stop "PDK_ROOT is not set to a folder that holds ihp-sg13g2"
    }
    return $pdk_root
}

# give the kit's tech LEF
proc kit_tech_lef {} {
    return [file join [pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}
