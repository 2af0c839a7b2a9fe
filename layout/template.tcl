# rowbase row template

namespace eval rb {
    # row and grid, in um
    variable height 3.15
    variable site 0.48
    variable rail_half 0.13
    variable track_y0 0.21
    variable track_dy 0.42
    variable track_x0 0.24
    variable track_dx 0.48

    # well and select edges
    variable nwell_y 1.39
    variable nwell_over 0.24
    variable psd_y 1.39

    # device rows
    variable nmos_y0 0.27
    variable nmos_y1_max 1.08
    variable pmos_y0_min 1.70
    variable pmos_y1 2.88

    # contact array
    variable cut 0.16
    variable cut_space 0.18

    variable cell ""
    variable width 0
    variable ports {}
    variable psd_boxes {}
}

# convert um to Magic internal units (200 to the um with this tech)
# Magic commands are called unqualified: Magic looks its commands up by the
# name as typed, so ::box fails where box works.
proc rb::iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rb::at {x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

# start a cell of a whole number of sites; the caller loads the cell first,
# because Magic's box fails inside the same top-level command as the load
proc rb::begin {name sites} {
    variable cell $name
    variable width [expr {$sites * $::rb::site}]
    variable ports {}
    variable psd_boxes {}
    puts "rowbase: drawing $name ($sites sites)"
    if {[cellname list self] ne $name} {
        error "rowbase: load $name before rb::begin"
    }
    drc off
    snap internal
    units internal
    property FIXED_BBOX "0 0 [iu $width] [iu $::rb::height]"
}

proc rb::paint_rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# port label on metal; the order of calls is the port order
proc rb::pin {name layer x1 y1 x2 y2 {direction ""} {use signal}} {
    variable ports
    at $x1 $y1 $x2 $y2
    label $name c $layer
    if {$name ni $ports} {
        lappend ports $name
    }
    set index [expr {[lsearch $ports $name] + 1}]
    port $name make $index
    if {$direction ne ""} {
        port $name class $direction
    }
    port $name use $use
}

# rails centred on the bottom and top edges
proc rb::rails {} {
    variable width
    variable height
    variable rail_half
    paint_rect m1 0 [expr {-$rail_half}] $width $rail_half
    paint_rect m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
}

proc rb::rail_pins {} {
    variable width
    variable height
    variable rail_half
    pin VDD m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] inout power
    pin VSS m1 0 [expr {-$rail_half}] $width $rail_half inout ground
}

# NWell from the template edge past the top and both sides
proc rb::nwell {} {
    variable width
    variable height
    variable nwell_y
    variable nwell_over
    paint_rect nwell [expr {-$nwell_over}] $nwell_y [expr {$width + $nwell_over}] [expr {$height + $nwell_over}]
}

# pSD band as a mask hint, which the kit's GDS output ORs into pSD
proc rb::psd_add {x1 y1 x2 y2} {
    variable psd_boxes
    lappend psd_boxes [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc rb::psd_band {} {
    variable width
    variable height
    variable psd_y
    psd_add 0 $psd_y $width $height
}

# contact column of n cuts from (x, y), as one drawn contact
proc rb::contacts {type x y n} {
    variable cut
    variable cut_space
    set top [expr {$y + $n * $cut + ($n - 1) * $cut_space}]
    paint_rect $type $x $y [expr {$x + $cut}] $top
    return $top
}

# write the cell to build/mag and build/gds
proc rb::finish {build} {
    variable cell
    variable psd_boxes
    # MASKHINTS_PSD takes its coordinates as separate words, not one string
    if {[llength $psd_boxes] > 0} {
        property MASKHINTS_PSD {*}$psd_boxes
    }
    select top cell
    file mkdir $build/mag $build/gds

    # save from inside the folder, because save with a path renames the cell
    set here [pwd]
    cd $build/mag
    save $cell
    cd $here
    gds write $build/gds/$cell.gds
    puts "rowbase: wrote $build/mag/$cell.mag and $build/gds/$cell.gds"
}
