# LEF post-pass tests

package require tcltest 2
namespace import ::tcltest::*

# locate the project
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post_script [file join $root layout lef_post.tcl]
set site_lef [file join $root tech rb_site.lef]
source $post_script

# scratch space for the command line's output
if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) rowbase_lef_post.[pid]]
} else {
    set scratch [file join /tmp rowbase_lef_post.[pid]]
}
file mkdir $scratch
set out_lef [file join $scratch rowbase.lef]

proc case {name} {
    return [file join $::here cases $name]
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# run the command line, giving exit status, stdout and stderr
proc post_cli {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::post_script {*}$args 2> $errors} stdout options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $stdout
        }
        set status [lindex $code 2]
    }
    return [list $status $stdout [string trim [slurp $errors]]]
}

# run a failing input through the procs and the command line
proc post_error {site_path cell_paths} {
    if {![catch {lefpost::build $site_path $cell_paths} message]} {
        set message "(procs passed)"
    }
    file delete $::out_lef
    lassign [post_cli $site_path $::out_lef {*}$cell_paths] status stdout stderr
    if {$stderr ne $message} {
        return [list procs $message command $status $stderr]
    }
    return [list $status $message]
}

# one cell in the library's form
proc post_macro {path} {
    set site [lefpost::parse_site [slurp $::site_lef]]
    return [lefpost::format_macro [lefpost::parse_macro [slurp $path] $path] $site]
}

proc pin_block {macro pin} {
    set start [string first "\n  PIN $pin\n" $macro]
    set end [string first "\n  END $pin\n" $macro $start]
    if {$start < 0 || $end < 0} {
        return ""
    }
    return [string range $macro $start $end]
}

proc class_line {macro} {
    regexp {(?n)^\s*CLASS .*$} $macro line
    return [string trim $line]
}

# real Magic output, three sites
set inv_lef [case inv_three_sites.lef]

test inv_cli {the real three-site inverter passes the command line} -body {
    file delete $out_lef
    lassign [post_cli $site_lef $out_lef $inv_lef] status stdout stderr
    list $status $stderr $stdout [expr {[slurp $out_lef] eq [lefpost::build $site_lef [list $inv_lef]]}]
} -result [list 0 {} "lef_post: wrote $out_lef (1 cells)" 1]

test inv_parse {Magic's inverter parses to its size and four pins} -body {
    set macro [lefpost::parse_macro [slurp $inv_lef] $inv_lef]
    list [dict get $macro name] [dict get $macro width] [dict get $macro height] [dict keys [dict get $macro pins]]
} -result {rb_inv_1 1.440 3.150 {A Y VDD VSS}}

test inv_class {the inverter is CLASS CORE} -body {
    class_line [post_macro $inv_lef]
} -result {CLASS CORE ;}

test inv_symmetry {SYMMETRY X Y comes before SITE rb_site} -body {
    set macro [post_macro $inv_lef]
    set symmetry [string first "\n  SYMMETRY X Y ;\n" $macro]
    set site [string first "\n  SITE rb_site ;\n" $macro]
    list [expr {$symmetry >= 0}] [expr {$site >= 0}] [expr {$symmetry < $site}]
} -result {1 1 1}

test inv_gate_area {input A carries ANTENNAGATEAREA on Metal1} -body {
    pin_block [post_macro $inv_lef] A
} -match regexp -result {DIRECTION INPUT ;.*\n\s*ANTENNAGATEAREA 0\.241800 LAYER Metal1 ;\n}

test inv_diff_area {output Y carries ANTENNADIFFAREA} -body {
    pin_block [post_macro $inv_lef] Y
} -match regexp -result {DIRECTION OUTPUT ;.*\n\s*ANTENNADIFFAREA 0\.632400 LAYER Metal1 ;\n}

test inv_no_gatpoly {GatPoly in Magic's pin A is left out of every PIN} -body {
    set macro [post_macro $inv_lef]
    set found {}
    foreach pin {A Y VDD VSS} {
        lappend found $pin [string match *GatPoly* [pin_block $macro $pin]]
    }
    list [string match *GatPoly* [slurp $inv_lef]] [string match *GatPoly* $macro] $found
} -result {1 0 {A 0 Y 0 VDD 0 VSS 0}}

test inv_abutment {VDD and VSS are SHAPE ABUTMENT, signals are not} -body {
    set macro [post_macro $inv_lef]
    set found {}
    foreach pin {A Y VDD VSS} {
        lappend found $pin [string match "*SHAPE ABUTMENT ;*" [pin_block $macro $pin]]
    }
    set found
} -result {A 0 Y 0 VDD 1 VSS 1}

# classes
test class_tap {rb_tap is CORE WELLTAP} -body {
    class_line [post_macro [case class_tap.lef]]
} -result {CLASS CORE WELLTAP ;}

test class_fill {rb_fill_1 is CORE SPACER} -body {
    class_line [post_macro [case class_fill.lef]]
} -result {CLASS CORE SPACER ;}

test class_logic {a logic cell is plain CORE} -body {
    class_line [post_macro [case class_logic.lef]]
} -result {CLASS CORE ;}

test class_library {the three classes come through the command line} -body {
    file delete $out_lef
    set cells [list [case class_tap.lef] [case class_fill.lef] [case class_logic.lef]]
    lassign [post_cli $site_lef $out_lef {*}$cells] status stdout stderr
    set classes {}
    foreach {line name class} [regexp -all -inline {MACRO (\S+)\n\s*CLASS ([A-Z ]+) ;} [slurp $out_lef]] {
        lappend classes $name $class
    }
    list $status $stderr $classes
} -result {0 {} {rb_fill_1 {CORE SPACER} rb_buf_1 CORE rb_tap {CORE WELLTAP}}}

# missing Magic LEF
test cell_missing {a Magic LEF that does not exist cannot be read} -body {
    post_error $site_lef [list [case no_such_cell.lef]]
} -result [list 1 "lef_post: cannot read [case no_such_cell.lef]"]

# garbled Magic LEF
test garbled_no_macro {a Magic LEF with no MACRO fails} -body {
    post_error $site_lef [list [case no_macro.lef]]
} -result [list 1 "lef_post: [case no_macro.lef]: expected one MACRO, found 0"]

test garbled_no_end {a MACRO without its END fails} -body {
    post_error $site_lef [list [case macro_no_end.lef]]
} -result [list 1 "lef_post: [case macro_no_end.lef]: MACRO rb_inv_1 has no END"]

test garbled_size {a SIZE that is not a number fails} -body {
    post_error $site_lef [list [case size_not_number.lef]]
} -result [list 1 "lef_post: [case size_not_number.lef]: MACRO rb_inv_1 has no readable SIZE"]

test garbled_cut_in_pin {a file cut off inside a PIN fails} -body {
    post_error $site_lef [list [case cut_in_pin.lef]]
} -result [list 1 "lef_post: [case cut_in_pin.lef]: MACRO rb_inv_1 has no END"]

test garbled_pin_no_end {a PIN without its END fails} -body {
    post_error $site_lef [list [case pin_no_end.lef]]
} -result [list 1 "lef_post: [case pin_no_end.lef]: MACRO rb_inv_1 ends inside a PIN or OBS"]

test garbled_no_output {a failing run leaves no output LEF} -body {
    file delete $out_lef
    lassign [post_cli $site_lef $out_lef [case macro_no_end.lef]] status
    list $status [file exists $out_lef]
} -result {1 0}

# width and height
test width_1p20 {a 1.20 um cell is not a whole number of sites} -body {
    post_error $site_lef [list [case width_1p20.lef]]
} -result {1 {lef_post: rb_inv_1: width 1.200 is not a whole number of 0.48 um sites}}

test width_1p435 {one grid step under three sites fails} -body {
    post_error $site_lef [list [case width_1p435.lef]]
} -result {1 {lef_post: rb_inv_1: width 1.435 is not a whole number of 0.48 um sites}}

test width_1p445 {one grid step over three sites fails} -body {
    post_error $site_lef [list [case width_1p445.lef]]
} -result {1 {lef_post: rb_inv_1: width 1.445 is not a whole number of 0.48 um sites}}

test width_1p440 {exactly three sites passes} -body {
    file delete $out_lef
    lassign [post_cli $site_lef $out_lef [case width_1p440.lef]] status stdout stderr
    list $status $stderr [regexp -inline {MACRO rb_inv_1\n.*?SIZE \S+ BY \S+ ;} [slurp $out_lef]]
} -match glob -result {0 {} {{MACRO rb_inv_1*SIZE 1.440 BY 3.150 ;}}}

test width_off_grid {a width off the 0.005 um grid fails} -body {
    post_error $site_lef [list [case width_1p4425.lef]]
} -result {1 {lef_post: rb_inv_1: size 1.4425 x 3.150 is off the 0.005 um grid}}

test width_zero {a cell of zero width fails} -body {
    post_error $site_lef [list [case width_zero.lef]]
} -match glob -result {1 {lef_post: rb_inv_1: *width*}}

test height_3p20 {a 3.20 um high cell fails} -body {
    post_error $site_lef [list [case height_3p20.lef]]
} -result {1 {lef_post: rb_inv_1: height 3.200 is not the site height 3.15}}

test height_3p145 {one grid step under the site height fails} -body {
    post_error $site_lef [list [case height_3p145.lef]]
} -result {1 {lef_post: rb_inv_1: height 3.145 is not the site height 3.15}}

test height_3p155 {one grid step over the site height fails} -body {
    post_error $site_lef [list [case height_3p155.lef]]
} -result {1 {lef_post: rb_inv_1: height 3.155 is not the site height 3.15}}

# antenna data
test input_no_gate_area {an input pin without ANTENNAGATEAREA fails} -body {
    post_error $site_lef [list [case input_no_gate_area.lef]]
} -result {1 {lef_post: input pin A has no ANTENNAGATEAREA}}

test antenna_cell_input {an antenna cell's input passes with diffusion area alone} -body {
    set macro [post_macro [case antenna_cell.lef]]
    list [class_line $macro] [regexp -- {ANTENNADIFFAREA 0.310000 LAYER Metal1} $macro] [regexp -- {ANTENNAGATEAREA} $macro]
} -result {{CLASS CORE ANTENNACELL ;} 1 0}

test output_no_diff_area {an output pin without ANTENNADIFFAREA fails} -body {
    post_error $site_lef [list [case output_no_diff_area.lef]]
} -result {1 {lef_post: output pin Y has no ANTENNADIFFAREA}}

# site LEF
test site_parse {the project site LEF gives rb_site, 0.48 by 3.15} -body {
    set site [lefpost::parse_site [slurp $site_lef]]
    list [dict get $site name] [dict get $site width] [dict get $site height]
} -result {rb_site 0.48 3.15}

test site_missing {a site LEF that does not exist cannot be read} -body {
    post_error [case no_such_site.lef] [list $inv_lef]
} -result [list 1 "lef_post: cannot read [case no_such_site.lef]"]

test site_swapped {a cell LEF given as the site LEF fails} -body {
    post_error $inv_lef [list $site_lef]
} -result {1 {lef_post: no SITE block in the site LEF}}

test site_no_end {a SITE block without END fails} -body {
    post_error [case site_no_end.lef] [list $inv_lef]
} -result {1 {lef_post: no SITE block in the site LEF}}

test site_no_size {a SITE block without SIZE fails} -body {
    post_error [case site_no_size.lef] [list $inv_lef]
} -result {1 {lef_post: site rb_site has no SIZE}}

test site_size_parse {parse_site rejects a SIZE that is not a number} -body {
    catch {lefpost::parse_site [slurp [case site_size_garbled.lef]]} message
} -result 1

test site_size_garbled {a site SIZE that is not a number fails with a lef_post message} -body {
    post_error [case site_size_garbled.lef] [list $inv_lef]
} -match glob -result {1 {lef_post: *}}

# command line usage
test cli_too_few {fewer than three arguments exit 2 with the usage} -body {
    set results {}
    foreach arguments [list {} [list $site_lef] [list $site_lef $out_lef]] {
        lassign [post_cli {*}$arguments] status stdout stderr
        lappend results $status [string match "usage: *" $stderr]
    }
    set results
} -result {2 1 2 1 2 1}

file delete -force $scratch
cleanupTests
