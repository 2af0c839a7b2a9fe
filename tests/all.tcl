# rowbase unit tests

package require tcltest 2

# report each test as it passes
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 -verbose {body pass error}
tcltest::configure {*}$argv

exit [expr {[tcltest::runAllTests] ? 1 : 0}]
