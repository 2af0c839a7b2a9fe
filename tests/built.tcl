# build files that tests read

# Fail unless path is built and no older than its sources, as the Makefile in
# folder sees them; make -q exits 1 for a stale target and 2 for an unknown one.
proc require_built {folder path target} {
    if {![file exists [file join $folder $path]]} {
        error "$path is missing; run make $target"
    }
    # a file with no rule counts as up to date in make -q, so ask for its recipe first
    catch {exec make -n -B -C $folder $path 2>@1} recipe
    if {[regexp {Nothing to be done|No rule to make} $recipe]} {
        error "make could not judge $path: it has no rule"
    }
    set status [catch {exec make -q -C $folder $path 2>@1} output options]
    if {!$status} {
        return [file join $folder $path]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 1} {
        error "$path is older than its sources; run make $target"
    }
    error "make could not judge $path: [string trim $output]"
}

set built_reported {}

# A build file for a test: from RB_BUILD when that is set, else through
# require_built. A file under RB_BUILD is taken as it is, because make can't
# judge its age, and a progress line says so.
proc built_file {folder path target} {
    if {![info exists ::env(RB_BUILD)] || $::env(RB_BUILD) eq ""} {
        return [require_built $folder $path $target]
    }
    if {![string match build/* $path]} {
        error "$path is not under build/"
    }
    set file [file join $::env(RB_BUILD) [string range $path 6 end]]
    if {![file exists $file]} {
        error "$file is missing (RB_BUILD is set)"
    }
    if {![dict exists $::built_reported $file]} {
        puts "built: $file from RB_BUILD, its age not judged"
        dict set ::built_reported $file 1
    }
    return $file
}
