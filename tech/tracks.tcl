# rowbase routing tracks

# Make the Metal1 to Metal5 tracks of the row template. The horizontal phase
# is taken from the lowest R0 row and the vertical one from the core's left
# edge, not from the die, because a core may start at any multiple of 3.15 um
# and a die-based phase would then put every pin 0.21 um off its track.
proc rowbase_tracks {} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "tracks: no block loaded"
    }
    set dbu [$block getDefUnits]
    set die [$block getDieArea]
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        error "tracks: the block has no rows; make the floorplan first"
    }

    # lowest R0 row and leftmost row start
    set lowest ""
    set left ""
    foreach row $rows {
        lassign [$row getOrigin] x y
        if {$left eq "" || $x < $left} {
            set left $x
        }
        if {[$row getOrient] eq "R0" && ($lowest eq "" || $y < $lowest)} {
            set lowest $y
        }
    }
    if {$lowest eq ""} {
        error "tracks: the block has no R0 row"
    }

    # offsets from the die origin, in um
    set pitch_y [expr {round(0.42 * $dbu)}]
    set pitch_x [expr {round(0.48 * $dbu)}]
    set offset_y [expr {($lowest + round(0.21 * $dbu) - [$die yMin]) % $pitch_y}]
    set offset_x [expr {($left + round(0.24 * $dbu) - [$die xMin]) % $pitch_x}]
    set offset_y_um [expr {double($offset_y) / $dbu}]
    set offset_x_um [expr {double($offset_x) / $dbu}]

    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset $offset_x_um -x_pitch 0.48 -y_offset $offset_y_um -y_pitch 0.42
    }
    puts "tracks: Metal1 to Metal5, x offset $offset_x_um um, y offset $offset_y_um um from the die origin"
}

rowbase_tracks
