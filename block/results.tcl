# rowbase result files

# Write results {key value ...} under a header that names the writer, one
# key and its value a line.
proc write_results {path writer results} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle "# [file rootname [file tail $path]] results, written by $writer"
    dict for {key value} $results {
        if {![regexp {^[a-z][a-z0-9_]*$} $key] || [string first \n $value] >= 0} {
            close $handle
            file delete $path.tmp
            error "the result $key '$value' cannot be written on one line"
        }
        puts $handle [string trimright "$key $value"]
    }
    close $handle
    file rename -force $path.tmp $path
}

# Give a result file as a dict. Stop on a missing file, a line that does not
# parse, a key given twice or a key of keys that the file lacks.
proc read_results {path keys} {
    if {![file readable $path]} {
        stop "cannot read the result file $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set results {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)(?: (.*))?$} $line -> key value]} {
            stop "line $number of the result file $path does not parse: '$line'"
        }
        if {[dict exists $results $key]} {
            stop "the result file $path gives $key twice"
        }
        dict set results $key $value
    }
    need_results $path $results $keys
    return $results
}

# stop unless results, read from path, hold every key of keys
proc need_results {path results keys} {
    foreach key $keys {
        if {![dict exists $results $key]} {
            stop "the result file $path has no $key"
        }
    }
}
