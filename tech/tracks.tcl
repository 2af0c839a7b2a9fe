# rowbase routing tracks

# Make the Metal1 to Metal5 tracks of the row template. The horizontal phase
# is taken from the lowest R0 row and the vertical one from the leftmost row
# start, not from the die, because a core may start at any multiple of the row
# height and a die-based phase would then put every pin half a pitch off its
# track. One grid serves every row only when the rows agree on both phases, so
# a row that does not is refused.
proc rowbase_tracks {} {
    # set the template grid, in um from an R0 cell's bottom and left edges
    set pitch_y 0.42
    set offset_y 0.21
    set pitch_x 0.48
    set offset_x 0.24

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

    # find the lowest R0 row and the leftmost row start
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

    # take the phases from the die origin, in DBU
    set grid_y [expr {round($pitch_y * $dbu)}]
    set grid_x [expr {round($pitch_x * $dbu)}]
    set start_y [expr {round($offset_y * $dbu)}]
    set start_x [expr {round($offset_x * $dbu)}]
    set phase_y [expr {($lowest + $start_y - [$die yMin]) % $grid_y}]
    set phase_x [expr {($left + $start_x - [$die xMin]) % $grid_x}]

    # check every row against both phases, counting down from the top of an MX row
    foreach row $rows {
        lassign [$row getOrigin] x y
        set orient [$row getOrient]
        if {$orient eq "R0"} {
            set track_y [expr {$y + $start_y}]
        } elseif {$orient eq "MX"} {
            set track_y [expr {$y + [[$row getSite] getHeight] - $start_y}]
        } else {
            error "tracks: row [$row getName] is $orient, and only R0 and MX rows are supported"
        }
        if {($track_y - [$die yMin]) % $grid_y != $phase_y} {
            error "tracks: row [$row getName] ($orient at y [expr {double($y) / $dbu}] um)\
                is off the horizontal tracks of the lowest R0 row"
        }
        if {($x + $start_x - [$die xMin]) % $grid_x != $phase_x} {
            error "tracks: row [$row getName] (at x [expr {double($x) / $dbu}] um)\
                is off the vertical tracks of the leftmost row"
        }
    }

    # make the tracks
    set phase_y_um [expr {double($phase_y) / $dbu}]
    set phase_x_um [expr {double($phase_x) / $dbu}]
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset $phase_x_um -x_pitch $pitch_x -y_offset $phase_y_um -y_pitch $pitch_y
    }
    puts "tracks: Metal1 to Metal5, x offset $phase_x_um um, y offset $phase_y_um um from the die origin"
}

rowbase_tracks
