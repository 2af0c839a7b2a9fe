# GDS merge

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/merge_gds
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_merge_gds.[pid]]
source [file join $root tests kit_folder.tcl]

# Copy the DEF cases under .def names here, because the ignore list hides *.def in the tree.
file delete -force $scratch
file mkdir $scratch/gds $scratch/misnamed $scratch/nokit
foreach path [glob $cases/*.def.in] {
    file copy $path $scratch/[file rootname [file tail $path]]
}

# draw the test cell, and a GDS whose only cell has another name
exec $python $cases/make_cell_gds.py $scratch/gds/tiny_inv.gds tiny_inv
exec $python $cases/make_cell_gds.py $scratch/misnamed/tiny_inv.gds tiny_nand

# run the merge; a failure returns its last merge_gds line as the error
proc merge {def out args} {
    global python root cases scratch
    set command [list $python $root/block/merge_gds.py --def $def --lef $cases/tiny.lef --out $out {*}$args]
    if {[catch {exec {*}$command 2>@1} log options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -code error $log
        }
        return -code error [lindex [lsearch -all -inline -glob [split $log \n] "merge_gds:*"] end]
    }
    return $log
}

# Give the pin names that the merge reads from a DEF, or its message. Python
# runs with -B, so the import writes no bytecode into block/.
proc pins_of {def} {
    global python root
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import merge_gds
try:
    print(" ".join(merge_gds.def_pins(sys.argv[2])))
except merge_gds.MergeError as error:
    print(f"merge_gds: {error}")
}
    exec $python -B -c $script $root/block $def
}

proc summary {gds} {
    global python cases
    exec $python $cases/summary.py $gds
}

# every file in a folder, hidden ones too
proc files_in {folder} {
    set names [glob -nocomplain -tails -directory $folder {{.,}*}]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

test good_merge {the merge holds the design top, the cell's own layout, routing and labelled pins} -body {
    merge $scratch/two_inv.def $scratch/good/out.gds --gds-dir $scratch/gds
    summary $scratch/good/out.gds
} -result {tops tiny_block
layers VIA_Via1_YY 10/0 19/0 8/0
layers tiny_block 10/0 10/2 10/25 189/4
layers tiny_inv 1/0 189/4 5/0 8/0 8/2 8/25
instances VIA_Via1_YY 2
instances tiny_inv 2
label a 10/25
label y 10/25}

test good_progress {the merge reports what it read and merged, and where it wrote} -body {
    merge $scratch/two_inv.def $scratch/progress/out.gds --gds-dir $scratch/gds
} -match glob -result {*design tiny_block, 2 instances of 1 cell*tiny_inv: 2 instances from *tiny_inv.gds*2 pins*wrote */progress/out.gds*}

test top_renamed {--top names the top cell} -body {
    merge $scratch/two_inv.def $scratch/renamed/out.gds --gds-dir $scratch/gds --top rb_test
    lindex [split [summary $scratch/renamed/out.gds] \n] 0
} -result {tops rb_test}

test def_missing {a missing DEF fails} -body {
    merge $scratch/absent.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */absent.def does not exist}

test lef_missing {a missing LEF fails} -body {
    merge $scratch/two_inv.def $scratch/missing/out.gds --gds-dir $scratch/gds --lef $scratch/absent.lef
} -returnCodes error -match glob -result {merge_gds: LEF */absent.lef does not exist}

test gds_missing {a placed cell without a GDS fails and is named} -body {
    merge $scratch/inv_and_buf.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: no GDS for cell tiny_buf (*/tiny_buf.gds does not exist)}

test gds_misnamed {a GDS without the cell of its name fails} -body {
    merge $scratch/two_inv.def $scratch/missing/out.gds --gds-dir $scratch/misnamed
} -returnCodes error -match glob -result {merge_gds: */misnamed/tiny_inv.gds holds no cell named tiny_inv}

test def_truncated {a DEF cut off in its components fails} -body {
    merge $scratch/truncated.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: cannot read DEF */truncated.def: Unexpected end of file*}

test def_not_def {a file that is not DEF fails} -body {
    merge $scratch/not_def.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */not_def.def names no design}

test def_no_pins {a DEF without a PINS section fails, because its pins cannot be checked} -body {
    merge $scratch/no_pins.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */no_pins.def has no PINS section, so its pins cannot be checked}

test def_pins_count_high {a PINS count above the pins listed fails} -body {
    merge $scratch/pins_count_high.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */pins_count_high.def gives PINS 3 but lists 2 pins}

test def_pins_count_low {a PINS count below the pins listed fails} -body {
    merge $scratch/pins_count_low.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */pins_count_low.def gives PINS 1 but lists 2 pins}

test def_pins_zero {a DEF whose PINS section lists no pin fails, because nothing can be checked} -body {
    merge $scratch/pins_zero.def $scratch/missing/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: DEF */pins_zero.def lists no pins, so no pin label can be checked}

# KLayout refuses these DEFs before the pins are read, so the reader is called on its own.

test pins_read {the pin reader gives the listed pins} -body {
    pins_of $scratch/two_inv.def
} -result {a y}

test pins_unnamed {a PINS entry without a pin name fails} -body {
    pins_of $scratch/pins_unnamed.def
} -match glob -result {merge_gds: DEF */pins_unnamed.def has a PINS entry without a pin name: + NET a + DIRECTION INPUT + USE SIGNAL}

test pins_no_end {a PINS section without END PINS fails} -body {
    pins_of $scratch/pins_no_end.def
} -match glob -result {merge_gds: DEF */pins_no_end.def has no END PINS}

test out_unwritable {an output folder that cannot be made fails} -setup {
    close [open $scratch/plain_file w]
} -body {
    merge $scratch/two_inv.def $scratch/plain_file/out.gds --gds-dir $scratch/gds
} -returnCodes error -match glob -result {merge_gds: cannot write to */plain_file*}

test failure_leaves_nothing {a failed merge leaves no output, partial or stale} -setup {
    file mkdir $scratch/stale
    close [open $scratch/stale/out.gds w]
} -body {
    catch {merge $scratch/inv_and_buf.def $scratch/stale/out.gds --gds-dir $scratch/gds}
    catch {merge $scratch/truncated.def $scratch/stale/other.gds --gds-dir $scratch/gds}
    catch {merge $scratch/two_inv.def $scratch/stale/third.gds --gds-dir $scratch/misnamed}
    catch {merge $scratch/no_pins.def $scratch/stale/fourth.gds --gds-dir $scratch/gds}
    files_in $scratch/stale
} -result {}

# the kit's layer table

# Write a copy of the kit's layer table with one source changed, in a
# stand-in kit with the kit's own map, and give its folder.
proc moved_layer_kit {name from to} {
    global scratch
    set handle [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp] r]
    set text [read $handle]
    close $handle
    set entry "<name>$name</name>\n    <source>$from</source>"
    if {[string first $entry $text] < 0} {
        error "the kit's layer table has no entry $name $from"
    }
    set path $scratch/moved_$name.lyp
    set handle [open $path w]
    puts -nonewline $handle [string map [list $entry "<name>$name</name>\n    <source>$to</source>"] $text]
    close $handle
    return [kit_folder $scratch/kit_$name $path 1]
}

set kit_message {merge_gds: PDK_ROOT is not set to a folder that holds ihp-sg13g2}

test no_kit {an unset or empty PDK_ROOT, or one without ihp-sg13g2, gives the common message} -body {
    lmap value [list unset "" $scratch/nokit] {
        with_pdk_root $value {
            catch {merge $scratch/two_inv.def $scratch/no_kit/out.gds --gds-dir $scratch/gds} result
        }
        set result
    }
} -result [list $kit_message $kit_message $kit_message]

test kit_layer_missing {a layer table without a layer that the merge reads fails and names it} -body {
    set folder [kit_folder $scratch/short_table [file join $root tests cases kit_layers layers.lyp] 1]
    with_pdk_root $folder {
        merge $scratch/two_inv.def $scratch/missing/out.gds --gds-dir $scratch/gds
    }
} -returnCodes error -result "merge_gds: the kit's layer file [kit_layer_file $scratch/short_table] has no layer Metal2.drawing"

test kit_table_layers {the pin check takes each metal's pin, text and drawing layers from the kit's table} -body {
    lmap {name from to} {Metal2.pin 10/2 10/3 Metal2.text 10/25 10/26 Metal2.drawing 10/0 10/5} {
        with_pdk_root [moved_layer_kit $name $from $to] {
            catch {merge $scratch/two_inv.def $scratch/missing/out.gds --gds-dir $scratch/gds} result
        }
        set result
    }
} -result {{merge_gds: pin a on Metal2 has no pin shape on Metal2.pin (10/3)}\
    {merge_gds: pin a has no label on a metal text layer}\
    {merge_gds: pin shape of a on Metal2.pin (10/2) is not covered by Metal2.drawing (10/5)}}

test kit_table_copy {a stand-in kit with an unchanged copy of the kit's table merges} -body {
    with_pdk_root [moved_layer_kit Metal2.pin 10/2 10/2] {
        merge $scratch/two_inv.def $scratch/copy/out.gds --gds-dir $scratch/gds
    }
    lindex [split [summary $scratch/copy/out.gds] \n] 2
} -result {layers tiny_block 10/0 10/2 10/25 189/4}

file delete -force $scratch
cleanupTests
