# platform files for tests

# Write a copy of block/platform/rowbase.tcl to path with the set line of
# each key in changes {key value ...} given the new value. Give the path.
proc platform_copy {root path changes} {
    set handle [open [file join $root block platform rowbase.tcl] r]
    set text [read $handle]
    close $handle
    foreach {key value} $changes {
        set pattern [string map [list KEY $key] {(?w)^set KEY (\{[^\}]*\}|[^\n]*)$}]
        if {![regexp -indices $pattern $text span]} {
            error "block/platform/rowbase.tcl has no set line for $key"
        }
        lassign $span first last
        set text [string replace $text $first $last [list set $key $value]]
    }
    set handle [open $path w]
    puts -nonewline $handle "# rowbase platform with [join [dict keys $changes] {, }] changed (test case)\n$text"
    close $handle
    return $path
}
