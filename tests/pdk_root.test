# the kit message of every script

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rowbase_pdk_root.[pid]]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set message "PDK_ROOT is not set to a folder that holds ihp-sg13g2"

# Run a command in folder with PDK_ROOT unset, then with PDK_ROOT on a folder
# without the kit, and other settings given; give the exit status and the
# last line of output of each run
proc without_kit {folder settings args} {
    set runs {}
    foreach pdk_root [list "" $::scratch/nokit] {
        set command [list env -u PDK_ROOT]
        if {$pdk_root ne ""} {
            lappend command PDK_ROOT=$pdk_root
        }
        foreach {name value} $settings {
            lappend command $name=$value
        }
        set here [pwd]
        cd $folder
        set status [catch {exec {*}$command {*}$args 2>@1} output options]
        cd $here
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
        }
        # drop the line that exec adds for a non-zero status
        set lines [split [string trim $output] \n]
        if {$status && [lindex $lines end] eq "child process exited abnormally"} {
            set lines [lrange $lines 0 end-1]
        }
        set script [lindex $args [lsearch -regexp $args {\.(tcl|py)$}]]
        puts "pdk_root.test: $script, PDK_ROOT [expr {$pdk_root eq "" ? "unset" : "without the kit"}], status $status:\
            [lindex $lines end]"
        lappend runs [list $status [lindex $lines end]]
    }
    return $runs
}

# the same result for both runs
proc twice {status line} {
    return [lrepeat 2 [list $status $line]]
}

file delete -force $scratch
file mkdir $scratch/nokit $scratch/out $scratch/build

# Magic runs from a folder of its own, because a layout script writes to
# build/ under the working folder once the start-up file lets it run.
file mkdir $scratch/magic
foreach folder {layout tech} {
    file link -symbolic $scratch/magic/$folder $root/$folder
}

# block

test synth {the mapping stops on the kit} -body {
    without_kit $root [list RB_PLATFORM rowbase RB_MAPPED $scratch/out/mapped.v] yosys -q -c block/synth.tcl
} -result [twice 1 "synth: $message"]

test prove {the proof stops on the kit} -body {
    without_kit $root [list RB_PLATFORM rowbase RB_MAPPED $scratch/out/mapped.v RB_PROVE_OUT $scratch/out/prove] \
        [info nameofexecutable] block/prove.tcl
} -result [twice 1 "prove: $message"]

test flow {the flow stops on the kit} -body {
    without_kit $root [list RB_PLATFORM rowbase RB_BLOCK_OUT $scratch/out/flow] openroad -no_init -exit block/flow.tcl
} -result [twice 1 "flow: $message"]

test sweep {the sweep stops on the kit} -body {
    without_kit $root [list RB_PLATFORM rowbase RB_SWEEP_OUT $scratch/out/sweep RB_SWEEP_JOBS 1] \
        [info nameofexecutable] block/sweep.tcl
} -result [twice 1 "sweep: $message"]

test timing {timing stops on the kit before it reads the flow's results} -body {
    file mkdir $scratch/out/timing
    without_kit $root [list RB_BLOCK_OUT $scratch/out/timing] openroad -no_init -exit block/timing.tcl
} -result [twice 1 "timing: $message"]

test merge_gds {the GDS merge stops on the kit} -body {
    without_kit $root {} $python block/merge_gds.py --def $scratch/none.def --lef $scratch/none.lef \
        --gds-dir $scratch --out $scratch/out/merged.gds
} -result [twice 1 "merge_gds: $message"]

# checks

test pin_access {the pin access check stops on the kit} -body {
    without_kit $root [list RB_PIN_ACCESS_OUT $scratch/out/pin_access.txt] openroad -no_init -exit checks/pin_access.tcl
} -result [twice 1 "pin_access: FAIL $message"]

test readiness {the readiness check stops on the kit} -body {
    without_kit $root [list RB_BLOCK_OUT $scratch/out/readiness RB_CELLS rb_inv_1] \
        openroad -no_init -exit checks/readiness.tcl
} -result [twice 1 "readiness: $message"]

test antenna_areas {the antenna area check stops on the kit} -body {
    without_kit $root {} $python checks/antenna_areas.py --lef $root/lef/rowbase.lef --gds-dir $scratch --cells rb_inv_1
} -result [twice 1 "antenna_areas: FAIL $message"]

test readiness_layout {the tie distance script stops on the kit} -body {
    without_kit $root {} $python checks/readiness_layout.py --gds $scratch/none.gds --top rb_block --core 0 0 1 1
} -result [twice 1 "readiness_layout: $message"]

test kit_layers {the kit layer reader stops on the kit} -body {
    without_kit $root {} $python tech/kit_layers.py Metal1.drawing
} -result [twice 1 "kit_layers: $message"]

# characterisation and benches

test char {characterisation stops on the kit} -body {
    without_kit $root [list RB_BUILD $scratch/build] [info nameofexecutable] char/char.tcl typ_1p20V_25C rb_inv_1
} -result [twice 1 "ngspice: $message"]

test datasheet {the datasheets stop on the kit} -body {
    without_kit $root [list RB_BUILD $scratch/build] [info nameofexecutable] char/datasheet.tcl \
        $scratch/out/datasheets rb_inv_1
} -result [twice 1 "ngspice: $message"]

test grid_study {the grid study stops on the kit} -body {
    without_kit $root [list RB_BUILD $scratch/build] [info nameofexecutable] char/grid_study.tcl rb_inv_1
} -result [twice 1 "ngspice: $message"]

test kit_tie_level {the tie level bench stops on the kit} -body {
    without_kit $root {} [info nameofexecutable] benches/kit_tie_level.tcl $scratch/build/extracted $scratch/out/tie_level
} -result [twice 1 "kit_tie_level: ngspice: $message"]

# The power-up bench reads the extracted netlists of its own tree, so it
# runs from a copy without a build, where a late kit check would show.
test tie_power_up {the tie power-up bench stops on the kit} -body {
    foreach path {benches/tie_power_up.tcl benches/tie_power_up.sp char/ngspice.tcl} {
        file mkdir [file dirname $scratch/tree/$path]
        file copy -force $root/$path $scratch/tree/$path
    }
    without_kit $scratch/tree {} [info nameofexecutable] benches/tie_power_up.tcl $scratch/out/tie_power_up
} -result [twice 1 "tie_power_up: ngspice: $message"]

# layout

test magic {Magic stops in its start-up file, before the layout script writes a cell} -body {
    set runs [without_kit $scratch/magic {} magic -dnull -noconsole -rcfile tech/rowbase.magicrc layout/cells/rb_inv_1.tcl]
    list {*}$runs [file exists $scratch/magic/build]
} -result [list {*}[twice 1 "rowbase: $message"] 0]

file delete -force $scratch
cleanupTests
