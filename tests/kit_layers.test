# kit layer reader

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit_layers]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_kit_layers.[pid]]
source [file join $root tests kit_folder.tcl]
file delete -force $scratch
file mkdir $scratch/nokit

# Run the reader on the names given and give its status and output. Python
# runs with -B, so no bytecode is written into tech/.
proc read_layers {args} {
    global python root
    set status [catch {exec $python -B [file join $root tech kit_layers.py] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the reader did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output "" output
    puts "kit_layers: ran on $args, status $status"
    return [list $status $output]
}

# run the reader on a made-up table in a stand-in kit
proc read_case {case args} {
    set folder [kit_folder [file join $::scratch $case] [file join $::cases $case.lyp]]
    with_pdk_root $folder {
        set result [read_layers {*}$args]
    }
    return $result
}

set message {kit_layers: PDK_ROOT is not set to a folder that holds ihp-sg13g2}

# the kit's own table

test kit_numbers {the kit's table gives Activ 1/0, Metal1 pin 8/2, Metal1 text 8/25 and NWell 31/0} -body {
    read_layers Activ.drawing Metal1.pin Metal1.text NWell.drawing
} -result {0 {Activ.drawing 1/0
Metal1.pin 8/2
Metal1.text 8/25
NWell.drawing 31/0}}

test kit_metals {the kit's table gives the drawing, pin and text layers of Metal2 and TopMetal2} -body {
    read_layers Metal2.drawing Metal2.pin Metal2.text TopMetal2.drawing TopMetal2.pin TopMetal2.text
} -result {0 {Metal2.drawing 10/0
Metal2.pin 10/2
Metal2.text 10/25
TopMetal2.drawing 134/0
TopMetal2.pin 134/2
TopMetal2.text 134/25}}

# made-up tables

test table_numbers {the numbers come from the table, a source with a layout index included} -body {
    read_case layers Activ.drawing Metal1.pin Metal1.text NWell.drawing
} -result {0 {Activ.drawing 101/0
Metal1.pin 108/2
Metal1.text 108/25
NWell.drawing 131/0}}

test name_missing {a name that the table lacks fails and is named} -body {
    read_case layers Activ.drawing Cont.drawing
} -result [list 1 "Activ.drawing 101/0\nkit_layers: the kit's layer file [kit_layer_file $scratch/layers] has no layer Cont.drawing"]

test name_exact {a layer name without its purpose matches no entry that begins with it} -body {
    read_case layers Metal1
} -result [list 1 "kit_layers: the kit's layer file [kit_layer_file $scratch/layers] has no layer Metal1"]

test source_garbled {a source that is no layer and datatype fails} -body {
    read_case garbled_source Metal1.pin
} -result [list 1 "kit_layers: the kit's layer file [kit_layer_file $scratch/garbled_source] gives Metal1.pin the source '108/pin', not LAYER/DATATYPE"]

test source_missing {an entry without a source fails} -body {
    read_case garbled_source Metal1.text
} -result [list 1 "kit_layers: the kit's layer file [kit_layer_file $scratch/garbled_source] gives Metal1.text the source '', not LAYER/DATATYPE"]

test source_twice {a name given two sources fails} -body {
    read_case two_sources Metal1.pin
} -result [list 1 "kit_layers: the kit's layer file [kit_layer_file $scratch/two_sources] gives Metal1.pin more than one source: 108/2 108/3"]

test table_cut {a table cut short fails} -body {
    read_case cut Activ.drawing
} -result [list 1 "kit_layers: cannot read the kit's layer file [kit_layer_file $scratch/cut]: unclosed token: line 14, column 17"]

test table_missing {a kit without its layer table fails} -body {
    set folder [kit_folder $scratch/no_table ""]
    with_pdk_root $folder {
        read_layers Activ.drawing
    }
} -result [list 1 "kit_layers: cannot read the kit's layer file [kit_layer_file $scratch/no_table]: No such file or directory"]

test no_name {a run without a name fails} -body {
    read_layers
} -result {1 {kit_layers: usage: kit_layers.py NAME...}}

# PDK_ROOT

test pdk_root_unset {an unset PDK_ROOT gives the common message} -body {
    with_pdk_root unset {
        read_layers Activ.drawing
    }
} -result [list 1 $message]

test pdk_root_empty {an empty PDK_ROOT gives the common message} -body {
    with_pdk_root "" {
        read_layers Activ.drawing
    }
} -result [list 1 $message]

test pdk_root_without_kit {a PDK_ROOT without ihp-sg13g2 gives the common message} -body {
    with_pdk_root $scratch/nokit {
        read_layers Activ.drawing
    }
} -result [list 1 $message]

file delete -force $scratch
cleanupTests
