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
