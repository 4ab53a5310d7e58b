# Resistor arrays

# Set the array grid
# Every unit is one rppd instance in one orientation on this grid. The
# replica's ring is open at its top and the interpolator's at its bottom, so
# the interpolator placed on top continues the replica's rows at one pitch.
set resistor_width 2.0
set resistor_length 14.84
set resistor_column_pitch 2.48
set resistor_row_pitch 16.22
set resistor_columns 34
set resistor_head_y 7.70
set resistor_ring_x 1.75
set resistor_ring_y 8.60

# Draw the unit cell
proc resistor_draw_unit {} {
    global resistor_width resistor_length
    cellname create resistor_unit
    load resistor_unit
    set parameters [dict merge [sg13g2::rppd_defaults] \
        [list w $resistor_width l $resistor_length bar 0 guard 0 vias 0 doports 0]]
    sg13g2::rppd_draw $parameters
    save resistor_unit
}

# Paint a rectangle in microns
proc resistor_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on metal
proc resistor_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a via1 on a head
proc resistor_via {x y} {
    resistor_paint m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    resistor_paint m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    resistor_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Return a column or row centre
proc resistor_column_x {column} {
    global resistor_column_pitch
    return [expr {$column * $resistor_column_pitch}]
}
proc resistor_row_y {row} {
    global resistor_row_pitch
    return [expr {$row * $resistor_row_pitch}]
}

# Place one row of units
proc resistor_place_row {row} {
    global resistor_columns
    for {set column 0} {$column < $resistor_columns} {incr column} {
        getcell resistor_unit child 0 0 parent [resistor_column_x $column]um [resistor_row_y $row]um
    }
}

# Join two neighbouring heads on metal1
proc resistor_join_heads {column y} {
    set x1 [expr {[resistor_column_x $column] + 0.94}]
    set x2 [expr {[resistor_column_x [expr {$column + 1}]] - 0.94}]
    resistor_paint m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# Tie every head of a row to the side rings
proc resistor_tie_row {row} {
    global resistor_columns resistor_head_y resistor_ring_x
    foreach side {1 -1} {
        set y [expr {[resistor_row_y $row] + $side * $resistor_head_y}]
        resistor_paint m1 [expr {-$resistor_ring_x}] [expr {$y - 0.08}] -0.94 [expr {$y + 0.08}]
        for {set column 0} {$column < $resistor_columns - 1} {incr column} {
            resistor_join_heads $column $y
        }
        set right [resistor_column_x [expr {$resistor_columns - 1}]]
        resistor_paint m1 [expr {$right + 0.94}] [expr {$y - 0.08}] [expr {$right + $resistor_ring_x}] [expr {$y + 0.08}]
    }
}

# Wire an active row as a serpentine
# The row enters at the top head of column 1 and leaves at the top head of
# column 32. Its end dummies are tied to the side rings.
proc resistor_wire_row {row} {
    global resistor_columns resistor_head_y resistor_ring_x
    set top [expr {[resistor_row_y $row] + $resistor_head_y}]
    set bottom [expr {[resistor_row_y $row] - $resistor_head_y}]
    set last [expr {$resistor_columns - 2}]
    for {set column 1} {$column < $last} {incr column 2} {
        resistor_join_heads $column $bottom
    }
    for {set column 2} {$column < $last - 1} {incr column 2} {
        resistor_join_heads $column $top
    }

    # Tie the end dummies
    set right [resistor_column_x [expr {$resistor_columns - 1}]]
    foreach y [list $top $bottom] {
        resistor_paint m1 [expr {-$resistor_ring_x}] [expr {$y - 0.08}] -0.94 [expr {$y + 0.08}]
        resistor_paint m1 [expr {$right + 0.94}] [expr {$y - 0.08}] [expr {$right + $resistor_ring_x}] [expr {$y + 0.08}]
    }

    # Bring both ends onto metal2 over the end dummies
    foreach column [list 1 $last] outer [list 0 [expr {$resistor_columns - 1}]] {
        set x [expr {[resistor_column_x $column] + ($outer == 0 ? -0.5 : 0.5)}]
        resistor_via $x $top
        set x1 [expr {min($x, [resistor_column_x $outer])}]
        set x2 [expr {max($x, [resistor_column_x $outer])}]
        resistor_paint m2 [expr {$x1 - 0.15}] [expr {$top - 0.15}] [expr {$x2 + 0.15}] [expr {$top + 0.15}]
    }
}

# Return the metal2 end of a row over a dummy column
proc resistor_row_end {row side} {
    global resistor_columns resistor_head_y
    set column [expr {$side == "left" ? 0 : $resistor_columns - 1}]
    return [list [resistor_column_x $column] [expr {[resistor_row_y $row] + $resistor_head_y}]]
}

# Join two row ends on metal2
proc resistor_join_rows {upper lower side} {
    lassign [resistor_row_end $upper $side] x y1
    lassign [resistor_row_end $lower $side] x y2
    resistor_paint m2 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

# Draw a p+ substrate stripe with contacts
# Contacts stop short of a vertical stripe's ends, clear of the corners.
proc resistor_tie_stripe {x1 y1 x2 y2} {
    resistor_paint psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        resistor_paint psc [expr {$x1 + 0.07}] [expr {$y1 + 0.6}] [expr {$x2 - 0.07}] [expr {$y2 - 0.6}]
        resistor_paint m1 [expr {$x1 + 0.07}] $y1 [expr {$x2 - 0.07}] $y2
    } else {
        resistor_paint psc [expr {$x1 + 0.24}] [expr {$y1 + 0.07}] [expr {$x2 - 0.24}] [expr {$y2 - 0.07}]
        resistor_paint m1 $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
    }
}

# Draw the substrate ring on three sides
# open is the side left for the neighbouring array (top or bottom).
proc resistor_tie_ring {first last open} {
    global resistor_columns resistor_ring_x resistor_ring_y resistor_row_pitch
    set left [expr {-$resistor_ring_x}]
    set right [expr {[resistor_column_x [expr {$resistor_columns - 1}]] + $resistor_ring_x}]
    if {$open == "top"} {
        set y1 [expr {[resistor_row_y $first] - $resistor_ring_y}]
        set y2 [expr {[resistor_row_y $last] + $resistor_row_pitch / 2.0}]
        resistor_tie_stripe [expr {$left - 0.15}] [expr {$y1 - 0.15}] [expr {$right + 0.15}] [expr {$y1 + 0.15}]
        set edge $y1
    } else {
        set y1 [expr {[resistor_row_y $first] - $resistor_row_pitch / 2.0}]
        set y2 [expr {[resistor_row_y $last] + $resistor_ring_y}]
        resistor_tie_stripe [expr {$left - 0.15}] [expr {$y2 - 0.15}] [expr {$right + 0.15}] [expr {$y2 + 0.15}]
        set edge $y2
    }
    resistor_tie_stripe [expr {$left - 0.15}] [expr {$y1 - 0.15}] [expr {$left + 0.15}] [expr {$y2 + 0.15}]
    resistor_tie_stripe [expr {$right - 0.15}] [expr {$y1 - 0.15}] [expr {$right + 0.15}] [expr {$y2 + 0.15}]
    resistor_label vss m1 [expr {$left - 0.08}] [expr {$edge - 0.08}] [expr {$left + 0.08}] [expr {$edge + 0.08}]
}

# Draw the interpolator
# One active row between two dummy rows. Tap k joins units k-1 and k, so
# odd taps sit on bottom straps and even taps on top straps.
proc resistor_draw_interp {} {
    global resistor_columns resistor_head_y
    cellname create interp
    load interp
    for {set row 0} {$row < 3} {incr row} {
        resistor_place_row $row
    }
    resistor_tie_row 0
    resistor_tie_row 2
    resistor_wire_row 1

    # Label the taps
    set top [expr {[resistor_row_y 1] + $resistor_head_y}]
    set bottom [expr {[resistor_row_y 1] - $resistor_head_y}]
    for {set tap 1} {$tap < $resistor_columns - 2} {incr tap} {
        set y [expr {$tap % 2 ? $bottom : $top}]
        set x1 [expr {[resistor_column_x $tap] + 0.94}]
        set x2 [expr {[resistor_column_x [expr {$tap + 1}]] - 0.94}]
        resistor_label t$tap m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    }
    lassign [resistor_row_end 1 left] x y
    resistor_label t0 m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lassign [resistor_row_end 1 right] x y
    resistor_label t32 m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]

    resistor_tie_ring 0 2 bottom
    save interp
}

# Draw the replica
# 32 active rows between two dummy rows. The top row starts at x on the
# left, and the rows alternate direction down to vrefn on the left of row 1.
proc resistor_draw_replica {} {
    global resistor_columns resistor_ring_y
    cellname create replica
    load replica
    for {set row 0} {$row < 34} {incr row} {
        resistor_place_row $row
    }
    resistor_tie_row 0
    resistor_tie_row 33
    for {set row 1} {$row <= 32} {incr row} {
        resistor_wire_row $row
    }

    # Join the rows down the dummy resistor_columns
    for {set row 32} {$row > 1} {incr row -1} {
        set side [expr {(32 - $row) % 2 ? "left" : "right"}]
        resistor_join_rows $row [expr {$row - 1}] $side
    }

    # Bring vrefn out at the bottom edge
    lassign [resistor_row_end 1 left] x y
    set edge [expr {[resistor_row_y 0] - $resistor_ring_y - 0.15}]
    resistor_paint m2 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $y
    resistor_label vrefn m2 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 0.3}]
    lassign [resistor_row_end 32 left] x y
    resistor_label x m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]

    resistor_tie_ring 0 33 top
    save replica
}

# Place the interpolator on the replica
# The picture cell shows the two arrays as one grid, with the interpolator's
# dummy row one row pitch above the replica's.
proc resistor_draw_picture {} {
    cellname create tintap_core_resistors
    load tintap_core_resistors
    getcell replica child 0 0 parent 0um 0um
    getcell interp child 0 0 parent 0um [resistor_row_y 34]um
    save tintap_core_resistors
}

# Write one cell as GDS
# Magic drops the unit's pSD from the second GDS it writes in a session, and
# LVS then finds no resistor. Reloading the saved unit before each write
# keeps it.
proc resistor_write {name} {
    flush resistor_unit
    load $name
    gds write $name
}

# Draw and write the cells
resistor_draw_unit
resistor_draw_interp
resistor_write interp
resistor_draw_replica
resistor_write replica
resistor_draw_picture
resistor_write tintap_core_resistors
