# the block's list of unreachable pins

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_unreachable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_block_unreachable.[pid]]
source [file join $root tests built.tcl]
source [file join $root tests def.tcl]
source [file join $root tests platform_copy.tcl]

file delete -force $scratch
file mkdir $scratch

# give the pins of a list as {instance pin reason}; comment lines start with #
proc read_unreachable {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set pins {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^([^/\s]+)/(\S+) (\S.*)$} $line -> inst pin reason]} {
            error "$path line $number is not instance/pin and reason: $line"
        }
        lappend pins [list $inst $pin $reason]
    }
    return $pins
}

# reading
test list_empty {a list with comments only holds no pin} -body {
    read_unreachable [file join $cases empty.txt]
} -result {}

test list_two {each line gives an instance, a pin and a reason} -body {
    read_unreachable [file join $cases two_pins.txt]
} -result {{spare_rb_inv_1 A {no access point on net spare_rb_inv_1_tie}} {_105_ B {no access point on net _017_}}}

test list_missing {a missing list fails} -body {
    read_unreachable [file join $scratch none.txt]
} -returnCodes error -match glob -result {cannot read */none.txt}

test list_garbled {a line without instance/pin fails} -body {
    read_unreachable [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 2 is not instance/pin and reason: spare_rb_inv_1 A no access point}

test list_no_reason {a pin without its reason fails} -body {
    read_unreachable [file join $cases no_reason.txt]
} -returnCodes error -match glob -result {*no_reason.txt line 2 is not instance/pin and reason: _105_/B}

# Run the flow at 30% on the committed LEF with a case macro added, through a
# copy of the rowbase platform, and give
# its status, its last flow line and the list it wrote. The core at 70% is
# too narrow for the Metal4 straps.
proc flow_with {name} {
    set handle [open [file join $::root lef rowbase.lef] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $::cases $name.lef] r]
    set macro [read $handle]
    close $handle
    set lef [file join $::scratch $name.lef]
    set handle [open $lef w]
    puts -nonewline $handle [regsub {END LIBRARY\s*$} $text "$macro\nEND LIBRARY\n"]
    close $handle

    set platform [platform_copy $::root [file join $::scratch $name.tcl] [list cell_lef $lef]]
    set out [file join $::scratch $name]
    set command [list env RB_PLATFORM=$platform RB_NETLIST=[file join $::cases $name.v] RB_BLOCK_OUT=$out \
        RB_UTILISATION=30 openroad -no_init -exit block/flow.tcl]
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set lines [lsearch -all -inline -regexp [split $output \n] {^flow: }]
    puts "block_unreachable: $name: [lindex $lines end]"
    return [list $status [lindex $lines end] [read_unreachable [file join $out unreachable_pins.txt]]]
}

# blocks with a pin that pin access can't reach
test blocked_pin {a pin under a Metal2 obstruction is listed before the flow stops} -body {
    flow_with blocked_pin
} -result {1 {flow: pin access stopped detailed_route with DRT-0073 ([ERROR DRT-0073] No access point for gate/A (rb_test_blocked).)} {{gate A {no access point on net in0 (DRT-0073)}}}}

test clashing_pins {pins whose access points combine into no pattern are listed before the flow stops} -body {
    flow_with clashing_pins
} -result {1 {flow: pin access stopped detailed_route with DRT-0085 ([ERROR DRT-0085] Valid access pattern combination not found for)} {{gate A {no access pattern for its instance on net in0 (DRT-0087)}} {gate B {no access pattern for its instance on net in1 (DRT-0087)}} {gate Y {no access pattern for its instance on net out0 (DRT-0087)}}}}

# Give the terminals that router messages name, read against one linked
# inverter, or the stop's message.
proc router_messages {lines} {
    set command [list env RB_ROOT=$::root RB_MESSAGES=[join $lines \n] \
        openroad -no_init -exit [file join $::cases router_messages.tcl]]
    catch {exec {*}$command 2>@1} output
    return [lindex [lsearch -all -inline -regexp [split $output \n] {^messages: }] end]
}

# router messages
test messages_both {both messages are read, with their reasons, each terminal once a reason} -body {
    router_messages {
        {[ERROR DRT-0073] No access point for gate/A (rb_inv_1).}
        {[WARNING DRT-0087] No valid pattern for unique instance gate, master is rb_inv_1.}
        {[ERROR DRT-0073] No access point for gate/A (rb_inv_1).}
    }
} -result {messages: {gate A {no access pattern for its instance on net in0 (DRT-0087)}} {gate A {no access point on net in0 (DRT-0073)}} {gate Y {no access pattern for its instance on net out0 (DRT-0087)}}}

test messages_unknown_terminal {a terminal that the block lacks stops the list} -body {
    router_messages {{[ERROR DRT-0073] No access point for gate/Z (rb_inv_1).}}
} -result {messages: the router names gate/Z, which is not in the block}

test messages_unknown_instance {an instance that the block lacks stops the list} -body {
    router_messages {{[WARNING DRT-0087] No valid pattern for unique instance other, master is rb_inv_1.}}
} -result {messages: the router names other, which is not in the block}

# the built block
test block_list {the flow's list has its header and names placed instances only} -body {
    set path [built_file $root build/block/unreachable_pins.txt block]
    set handle [open $path r]
    set header [gets $handle]
    close $handle
    set pins [read_unreachable $path]
    set components [dict get [def_read [built_file $root build/block/final.def block]] components]
    set unknown {}
    foreach pin $pins {
        if {![dict exists $components [lindex $pin 0]]} {
            lappend unknown [lindex $pin 0]
        }
    }
    puts "block: [llength $pins] unreachable pins"
    list $header $unknown
} -result {{# unreachable pins of rb_block, written by block/flow.tcl: instance/pin and reason} {}}

file delete -force $scratch
cleanupTests
