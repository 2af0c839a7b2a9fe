# ngspice run helpers

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/char/ngspice.tcl
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_ngspice.[pid]]

# kit lookup, with PDK_ROOT put back after each test
set saved_pdk_root [array get env PDK_ROOT]
proc restore_pdk_root {} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved_pdk_root
}

test pdk_root_unset {without PDK_ROOT the kit lookup fails} -setup {
    unset -nocomplain env(PDK_ROOT)
} -body {
    ngs::pdk_root
} -cleanup {
    restore_pdk_root
} -returnCodes error -result {ngspice: PDK_ROOT is not set to a folder that holds ihp-sg13g2}

test pdk_root_no_kit {a PDK_ROOT folder without ihp-sg13g2 fails the kit lookup} -setup {
    file mkdir $scratch/nokit
    set env(PDK_ROOT) $scratch/nokit
} -body {
    ngs::pdk_root
} -cleanup {
    restore_pdk_root
} -returnCodes error -result {ngspice: PDK_ROOT is not set to a folder that holds ihp-sg13g2}

test pdk_root_kit {a PDK_ROOT that holds the kit is given back} -body {
    expr {[ngs::pdk_root] eq $env(PDK_ROOT)}
} -result 1

test figures_found {both figures are read from a log} -body {
    ngs::figures "x\nhi_drop_mv = 17.8\nlo_rise_mv = 9.41\n" {hi_drop_mv lo_rise_mv} log
} -result {hi_drop_mv 17.8 lo_rise_mv 9.41}

test figures_missing {a figure that was not printed fails} -body {
    ngs::figures "hi_drop_mv = 17.8\n" {hi_drop_mv lo_rise_mv} log
} -returnCodes error -result {ngspice: log: lo_rise_mv was not printed}

test figures_garbled {a figure that is not a number fails} -body {
    ngs::figures "hi_drop_mv = nan\nlo_rise_mv = 9.4\n" {hi_drop_mv lo_rise_mv} log
} -returnCodes error -result {ngspice: log: hi_drop_mv = nan is not a number}

test figures_measure {a .measure result is read with its trigger and target points after it} -body {
    ngs::figures "rise_delay          =  1.343947e-10 targ=  9.186895e-09 trig=  9.052500e-09\n" {rise_delay} log
} -result {rise_delay 1.343947e-10}

test figures_measure_garbled {a .measure result that is not a number fails} -body {
    ngs::figures "rise_delay          =  failed targ=  9.186895e-09 trig=  9.052500e-09\n" {rise_delay} log
} -returnCodes error -result {ngspice: log: rise_delay = failed is not a number}

test figures_twice {a figure printed twice fails} -body {
    ngs::figures "hi_drop_mv = 1\nhi_drop_mv = 2\n" {hi_drop_mv} log
} -returnCodes error -result {ngspice: log: hi_drop_mv printed twice}

test log_error {an error line in the log fails} -body {
    ngs::check_log "Circuit: x\nError: unknown subckt: xhi hi vdd vss nokit_tiehi\n" log
} -returnCodes error -match glob -result {ngspice: log: Error: unknown subckt*}

test log_measure_failed {a failed measure fails} -body {
    ngs::check_log "meas tran tpd ... \nError: measure  tpd  (trig) failed!\n" log
} -returnCodes error -match glob -result {ngspice: log: Error: measure*}

test log_timestep {a run stopped with timestep too small fails} -body {
    ngs::check_log "doAnalyses: TRAN:  Timestep too small; time = 7.4e-09, timestep = 0\n" log
} -returnCodes error -match glob -result {ngspice: log: doAnalyses: TRAN:  Timestep too small*}

test corner_unknown {a corner that the library does not have fails} -body {
    ngs::corner nokit_1p20V_25C
} -returnCodes error -match glob -result {ngspice: unknown corner nokit_1p20V_25C*}

test corner_slow_header {the slow corner loads the ss models at 125 C and 1.08 V} -body {
    set header [ngs::header slow_1p08V_125C]
    list [string match {*cornerMOSlv.lib mos_ss*} $header] [string match {*.temp 125*} $header] [string match {*vdd=1.08*} $header]
} -result {1 1 1}

test header_supply_given {a supply given to the header replaces the corner's own, and the rest stays} -body {
    set header [ngs::header slow_1p08V_125C 1.2]
    list [regexp -all {\.param vdd=} $header] [string match {*.param vdd=1.2} $header] \
        [string match {*cornerMOSlv.lib mos_ss*} $header] [string match {*.temp 125*} $header]
} -result {1 1 1 1}

test header_supply_garbled {a supply that is not a voltage above zero fails} -body {
    lmap vdd {1.2V 0 -1.2} {
        catch {ngs::header typ_1p20V_25C $vdd} message
        set message
    }
} -result {{ngspice: supply '1.2V' is not a voltage above zero} {ngspice: supply '0' is not a voltage above zero} {ngspice: supply '-1.2' is not a voltage above zero}}

test body_strips_title {the title line and .end are dropped} -body {
    ngs::body "* title\nv1 a 0 1\n.end\n"
} -result {v1 a 0 1}

test run_real {a small deck runs and prints its figure} -body {
    set log [ngs::run $scratch/ok "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half_mv = v(b) * 1000\necho \"half_mv = \$&half_mv\"\n.endc\n.end"]
    ngs::figures $log half_mv run
} -result {half_mv 600}

test run_garbled {a garbled deck fails} -body {
    ngs::run $scratch/bad "* broken\nv1 a 0 1.2\nx1 a b nokit_cell\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice: *}

file delete -force $scratch
cleanupTests
