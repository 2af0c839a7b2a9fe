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

# Write a copy of block/platform/rowbase.tcl to path with the text old
# replaced by new, which may be empty. Give the path.
proc platform_rewrite {root path old new} {
    set handle [open [file join $root block platform rowbase.tcl] r]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "block/platform/rowbase.tcl has no '$old'"
    }
    set handle [open $path w]
    puts -nonewline $handle "# rowbase platform with '[string trim $old]' rewritten (test case)\n[string map [list $old $new] $text]"
    close $handle
    return $path
}

# write a copy of block/platform/rowbase.tcl without its decap key; give the path
proc platform_without_decap {root path} {
    return [platform_rewrite $root $path "set decap rb_decap_4\n" ""]
}
