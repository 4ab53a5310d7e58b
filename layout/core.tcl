# Tintap core layout

# Resistor arrays: interp and replica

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

# Label a row end on Metal2
proc resistor_end_label {net row side} {
    lassign [resistor_row_end $row $side] x y
    resistor_label $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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
    resistor_end_label t0 1 left
    resistor_end_label t32 1 right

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
    resistor_end_label x 32 left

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

# Mirrors: pmirror and nmirror with its trim legs

# Unit assignment of the nmirror array, top row first, read as drawn
# Each token is one 8/32 unit: diode (N0), sink (N1), trim4, trim3 and trim2
# legs, half1-2, quarter1-4 and eighth1-8 stacks from VSS up, and dummy.
# Every group is point-symmetric about the centre unit, so its centroid is the
# array's centre.
set mirror_nmos_table {
    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy
    dummy    diode    sink     diode    sink     diode    sink     diode    sink     diode    dummy
    dummy    sink     diode    sink     diode    sink     diode    sink     diode    sink     dummy
    dummy    diode    sink     diode    eighth1  trim4    eighth3  diode    sink     diode    dummy
    dummy    sink     diode    eighth5  quarter1 trim3    quarter3 eighth7  diode    sink     dummy
    dummy    diode    sink     trim4    half1    trim2    half2    trim4    sink     diode    dummy
    dummy    sink     diode    eighth8  quarter4 trim3    quarter2 eighth6  diode    sink     dummy
    dummy    diode    sink     diode    eighth4  trim4    eighth2  diode    sink     diode    dummy
    dummy    sink     diode    sink     diode    sink     diode    sink     diode    sink     dummy
    dummy    diode    sink     diode    sink     diode    sink     diode    sink     diode    dummy
    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy    dummy
}

# Unit order of the pmirror arrays, P0 to P2 as a, b, c
set mirror_pmos_rows {
    {dummy dummy dummy dummy dummy dummy dummy dummy}
    {dummy c b a a b c dummy}
    {dummy a b c c b a dummy}
    {dummy dummy dummy dummy dummy dummy dummy dummy}
}
set mirror_resistor_pattern {a b c c b a}
set mirror_resistor_units 16
set mirror_resistor_length 96.875

# Routing pitches in um
set mirror_line 0.3
set mirror_track_pitch 0.6
set mirror_trunk_pitch 0.8
set mirror_channel_margin 1.0
set mirror_channel_minimum 4.0

# Round to the 5 nm grid
proc mirror_snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint one box, corners in um
proc mirror_box {layer x1 y1 x2 y2} {
    box values [mirror_snap $x1] [mirror_snap $y1] [mirror_snap $x2] [mirror_snap $y2]
    paint $layer
}

# Draw a 0.2 um via centred on a point
proc mirror_via {layer x y} {
    mirror_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Widen the span of one key in a dict of spans to take a value
proc mirror_widen {name key value} {
    upvar $name spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set spans $key [list $value $value]
    }
}

# Draw one device cell and record its pins
# jog moves the D and S risers outward, for devices whose D, G and S sit
# closer than one line pitch.
proc mirror_template {name kind parameters pins {jog 0}} {
    global mirror_templates
    # Create the cell in memory, so that no stale .mag file is read
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    select top cell
    set outline [box values]
    set fixed [property FIXED_BBOX]
    set half [lindex $fixed 2]
    set record [dict create outline $outline half $half pins {}]
    foreach pin $pins {
        findlabel $pin
        set place [box values]
        set x [mirror_snap [lindex $place 0]]
        set y [mirror_snap [lindex $place 1]]
        set riser $x
        # Lift the D and S vias towards the gate side
        if {$pin eq "D" || $pin eq "S"} {
            set width [dict get $parameters w]
            set y [mirror_snap [expr {max(0.0, $width / 2.0 - 0.4)}]]
            if {$pin eq "D"} { set riser [expr {$x - $jog}] } else { set riser [expr {$x + $jog}] }
        }
        dict set record pins $pin [list $x $y $riser]
        # Widen both gate pads to the Metal2 minimum area
        if {$pin eq "G"} {
            mirror_box metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.45}]
            mirror_box metal2 [expr {$x - 0.15}] [expr {-$y - 0.45}] [expr {$x + 0.15}] [expr {-$y}]
        }
    }
    # Drop the generator's labels
    box values {*}$outline
    erase labels
    set mirror_templates($name) $record
}

# Draw rows of devices with one channel of tracks above each row
# rows: list of {style gap instances}; style abut shares the body rings,
# style gap leaves gap um between outlines. An instance is {template nets},
# nets a dict from pin (D G S B, R1 R2 B) to net. Pins below the centre of
# a device in row 0 route into a channel under that row; nets in more than
# one channel, and ports, run on trunks at the left edge.
proc mirror_draw_rows {cell rows ports} {
    global mirror_templates mirror_line mirror_track_pitch mirror_trunk_pitch
    global mirror_channel_margin mirror_channel_minimum
    cellname create $cell
    load $cell
    set half_line [expr {$mirror_line / 2.0}]

    # Place the instances across each row, centred on x = 0
    set placed {}
    set left 0.0
    foreach row $rows {
        lassign $row style gap instances
        set xs {}
        set x 0.0
        set first 1
        foreach instance $instances {
            set record $mirror_templates([lindex $instance 0])
            set outline [dict get $record outline]
            set width [expr {[lindex $outline 2] - [lindex $outline 0]}]
            if {$style eq "abut"} {
                set pitch [expr {2.0 * [dict get $record half]}]
            } else {
                set pitch [expr {$width + $gap}]
            }
            if {!$first} { set x [expr {$x + $pitch / 2.0}] }
            lappend xs $x
            set x [expr {$x + $pitch / 2.0}]
            set first 0
        }
        set shift [expr {-[lindex $xs end] / 2.0}]
        set centres {}
        foreach x $xs { lappend centres [mirror_snap [expr {$x + $shift}]] }
        lappend placed $centres
        set record $mirror_templates([lindex $instances 0 0])
        set edge [expr {[lindex $centres 0] - [dict get $record half] - 2.0}]
        set left [expr {min($left, $edge)}]
    }

    # Collect the risers of every pin, by channel
    # Channel r lies above row r; channel -1 lies under row 0.
    set risers {}
    set row_index 0
    foreach row $rows centres $placed {
        lassign $row style gap instances
        set first 1
        foreach instance $instances x $centres {
            lassign $instance template nets
            set record $mirror_templates($template)
            set pins [dict get $record pins]
            set half [dict get $record half]
            # Add a body ear on the left ring
            if {[dict exists $nets B] && ($first || $style ne "abut")} {
                dict set pins B [list [expr {-$half - 0.95}] 0.0 [expr {-$half - 0.95}] ear]
            }
            set first 0
            dict for {pin place} $pins {
                if {![dict exists $nets $pin]} continue
                lassign $place px py rx kind
                if {$kind eq ""} { set kind $pin }
                set channel $row_index
                if {$py < 0} { set channel -1 }
                if {$channel == -1 && $row_index != 0} {
                    error "mirror: pin $pin of $template points down outside row 0"
                }
                lappend risers [list $channel [dict get $nets $pin] \
                    [expr {$x + $px}] $py [expr {$x + $rx}] $row_index $kind $half]
            }
        }
        incr row_index
    }

    # Give a trunk to every port and every net in more than one channel
    set channels_of [dict create]
    foreach riser $risers {
        lassign $riser channel net
        dict lappend channels_of $net $channel
    }
    set trunks {}
    dict for {net channels} $channels_of {
        if {[llength [lsort -unique $channels]] > 1 || $net in $ports} { lappend trunks $net }
    }
    foreach port $ports {
        if {![dict exists $channels_of $port]} { error "mirror: port $port of $cell has no pin" }
    }
    # Order the ports as listed, so that each gate and its complement lie apart
    # Alphabetical order put centre beside centreb, and their 34 fF of coupling
    # kicked the level shifter output below ground.
    set inner [lsort [lmap net $trunks {expr {$net in $ports ? [continue] : $net}}]]
    set trunks [concat $ports $inner]
    set trunk_x [dict create]
    set k 0
    foreach net $trunks {
        dict set trunk_x $net [mirror_snap [expr {$left - $k * $mirror_trunk_pitch}]]
        incr k
    }

    # Assign tracks in each channel, first fit from the left
    set tracks [dict create]
    set count [dict create]
    set channel_list [lsort -integer -unique [lmap riser $risers {lindex $riser 0}]]
    foreach channel $channel_list {
        set spans [dict create]
        foreach riser $risers {
            lassign $riser c net px py rx
            if {$c != $channel} continue
            mirror_widen spans $net $rx
        }
        dict for {net span} $spans {
            if {[dict exists $trunk_x $net]} {
                dict set spans $net [list [dict get $trunk_x $net] [lindex $span 1]]
            }
        }
        set ordered [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
        set ends {}
        foreach item $ordered {
            lassign $item net low high
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + $mirror_track_pitch <= $low} { set chosen $t; break }
            }
            if {$chosen < 0} { set chosen [llength $ends]; lappend ends $high } else { lset ends $chosen $high }
            dict set tracks $channel $net [list $chosen $low $high]
        }
        dict set count $channel [llength $ends]
    }

    # Stack the channels and rows from the bottom
    set row_y {}
    set channel_y [dict create]
    set y 0.0
    if {[dict exists $count -1]} {
        dict set channel_y -1 [mirror_snap [expr {$mirror_channel_margin + $half_line}]]
        set height [expr {[dict get $count -1] * $mirror_track_pitch + 2.0 * $mirror_channel_margin}]
        set y [expr {max($height, $mirror_channel_minimum)}]
    }
    set row_index 0
    foreach row $rows {
        set low 0.0
        set high 0.0
        foreach instance [lindex $row 2] {
            set outline [dict get $mirror_templates([lindex $instance 0]) outline]
            set low [expr {min($low, [lindex $outline 1])}]
            set high [expr {max($high, [lindex $outline 3])}]
        }
        set centre [mirror_snap [expr {$y - $low}]]
        lappend row_y $centre
        set top [expr {$centre + $high}]
        set height $mirror_channel_minimum
        if {[dict exists $count $row_index]} {
            dict set channel_y $row_index [mirror_snap [expr {$top + $mirror_channel_margin + $half_line}]]
            set height [expr {max($height, [dict get $count $row_index] * $mirror_track_pitch + 2.0 * $mirror_channel_margin)}]
        }
        set y [expr {$top + $height}]
        incr row_index
    }

    # Place the devices
    foreach row $rows centres $placed centre $row_y {
        foreach instance [lindex $row 2] x $centres {
            box values 0 0 0 0
            getcell [lindex $instance 0] child 0 0 parent ${x}um ${centre}um
        }
    }
    select clear

    # Draw the risers, vias and ears
    set trunk_span [dict create]
    foreach riser $risers {
        lassign $riser channel net px py rx row kind half
        set centre [lindex $row_y $row]
        set vy [expr {$centre + $py}]
        lassign [dict get $tracks $channel $net] t
        set ty [expr {[dict get $channel_y $channel] + $t * $mirror_track_pitch}]
        if {$kind eq "ear"} {
            set ring [expr {$px + 0.95}]
            mirror_box metal1 [expr {$px - 0.15}] [expr {$vy - $half_line}] $ring [expr {$vy + $half_line}]
            mirror_via m2c $px $vy
            mirror_box metal2 [expr {$px - $half_line}] [expr {$vy - 0.25}] [expr {$px + $half_line}] [expr {$vy + 0.25}]
        }
        mirror_via m3c $px $vy
        if {$rx != $px} {
            mirror_box metal3 [expr {min($px, $rx) - $half_line}] [expr {$vy - $half_line}] \
                [expr {max($px, $rx) + $half_line}] [expr {$vy + $half_line}]
        }
        mirror_box metal3 [expr {$rx - $half_line}] [expr {min($vy, $ty) - $half_line}] \
            [expr {$rx + $half_line}] [expr {max($vy, $ty) + $half_line}]
        mirror_via m3c $rx $ty
    }

    # Draw the tracks and join them to the trunks
    dict for {channel nets} $tracks {
        dict for {net track} $nets {
            lassign $track t low high
            set ty [expr {[dict get $channel_y $channel] + $t * $mirror_track_pitch}]
            if {$high - $low < 0.3} { set high [expr {$low + 0.3}] }
            mirror_box metal2 [expr {$low - $half_line}] [expr {$ty - $half_line}] \
                [expr {$high + $half_line}] [expr {$ty + $half_line}]
            if {[dict exists $trunk_x $net]} {
                mirror_via m3c $low $ty
                mirror_widen trunk_span $net $ty
            }
        }
    }
    dict for {net span} $trunk_span {
        lassign $span a b
        set x [dict get $trunk_x $net]
        if {$b - $a < 1.0} { set b [expr {$a + 1.0}] }
        mirror_box metal3 [expr {$x - $half_line}] [expr {$a - $half_line}] \
            [expr {$x + $half_line}] [expr {$b + $half_line}]
        # Label the ports on their trunks
        if {$net in $ports} {
            box values [mirror_snap [expr {$x - $half_line}]] [mirror_snap [expr {$b - $half_line}]] \
                [mirror_snap [expr {$x + $half_line}]] [mirror_snap [expr {$b + $half_line}]]
            label $net c metal3
        }
    }
    select top cell
    puts "mirror: $cell drawn, outline [box values]"
}

# Build the pmirror rows
proc mirror_pmirror_rows {} {
    global mirror_pmos_rows mirror_resistor_pattern mirror_resistor_units
    set rows {}

    # Chain the source resistors in series, alternately top and bottom
    set sequence {dummy dummy}
    for {set k 0} {$k < $mirror_resistor_units / 2} {incr k} {
        lappend sequence {*}$mirror_resistor_pattern
    }
    lappend sequence dummy dummy
    set index [dict create a 0 b 0 c 0]
    set source [dict create a s0 b s1 c s2]
    set instances {}
    foreach group $sequence {
        if {$group eq "dummy"} {
            lappend instances [list mirror_resistor [dict create R1 vss R2 vss B vss]]
            continue
        }
        set k [dict get $index $group]
        dict incr index $group
        set below [expr {$k == 0 ? "vdd" : "${group}_$k"}]
        set above [expr {$k + 1 == $mirror_resistor_units ? [dict get $source $group] : "${group}_[expr {$k + 1}]"}]
        # Enter at the bottom on even units, at the top on odd ones
        if {$k % 2 == 0} {
            lappend instances [list mirror_resistor [dict create R2 $below R1 $above B vss]]
        } else {
            lappend instances [list mirror_resistor [dict create R1 $below R2 $above B vss]]
        }
    }
    lappend rows [list abut 0 $instances]

    # Interdigitate P0 to P2, bottom row first
    set drain [dict create a c0 b c1 c c2]
    foreach line [lreverse $mirror_pmos_rows] {
        set instances {}
        foreach group $line {
            if {$group eq "dummy"} {
                lappend instances [list mirror_pmos_unit [dict create D vdd G vdd S vdd B vdd]]
            } else {
                lappend instances [list mirror_pmos_unit \
                    [dict create D [dict get $drain $group] G d0 S [dict get $source $group] B vdd]]
            }
        }
        lappend rows [list abut 0 $instances]
    }

    # Add the cascodes, body to source
    lappend rows [list gap 4.0 [list \
        [list mirror_pmos_cascode [dict create D d0 G vcas S c0 B c0]] \
        [list mirror_pmos_cascode [dict create D o1 G vcas S c1 B c1]] \
        [list mirror_pmos_cascode [dict create D o2 G vcas S c2 B c2]]]]
    return $rows
}

# Build the nmirror rows
proc mirror_nmirror_rows {} {
    global mirror_nmos_table
    set nets [dict create \
        diode {diode vss} sink {sum vss} trim4 {leg4 vss} trim3 {leg3 vss} trim2 {leg2 vss} \
        half1 {half_1 vss} half2 {leghalf half_1} \
        quarter1 {quarter_1 vss} quarter2 {quarter_2 quarter_1} \
        quarter3 {quarter_3 quarter_2} quarter4 {legquarter quarter_3} \
        eighth1 {eighth_1 vss} eighth2 {eighth_2 eighth_1} eighth3 {eighth_3 eighth_2} \
        eighth4 {eighth_4 eighth_3} eighth5 {eighth_5 eighth_4} eighth6 {eighth_6 eighth_5} \
        eighth7 {eighth_7 eighth_6} eighth8 {legeighth eighth_7}]
    set rows {}

    # Add the cascodes, bias and switches
    set instances [list \
        [list mirror_nmos_cascode [dict create D in G ib S diode B vss]] \
        [list mirror_nmos_cascode [dict create D out G ib S sum B vss]] \
        [list mirror_nmos_bias [dict create D ib G ib S vss B vss]]]
    foreach {leg gate gateb} {leg4 trim4 trimb4 leg3 trim3 trimb3 leg2 trim2 trimb2 \
                              leghalf trim1 trimb1 legquarter trim0 trimb0 legeighth centre centreb} {
        lappend instances [list mirror_nmos_switch [dict create D sum G $gate S $leg B vss]]
        lappend instances [list mirror_nmos_switch [dict create D dump G $gateb S $leg B vss]]
    }
    lappend rows [list gap 3.0 $instances]

    # Wire the unit array, bottom row first
    set table [lmap line [split [string trim $mirror_nmos_table] "\n"] {string trim $line}]
    foreach line [lreverse $table] {
        set instances {}
        foreach token $line {
            if {$token eq "dummy"} {
                lappend instances [list mirror_nmos_unit [dict create D vss G vss S vss B vss]]
            } elseif {[dict exists $nets $token]} {
                lassign [dict get $nets $token] drain source
                lappend instances [list mirror_nmos_unit [dict create D $drain G in S $source B vss]]
            } else {
                error "mirror: unknown token $token in the nmirror table"
            }
        }
        lappend rows [list abut 0 $instances]
    }
    return $rows
}

# Draw the device cells once each
mirror_template mirror_resistor rppd [list w 1.0 l $mirror_resistor_length bar 0 guard 1] {R1 R2}
mirror_template mirror_pmos_unit sg13_hv_pmos {w 8.5 l 17.0 nf 1 guard 1} {D G S}
mirror_template mirror_pmos_cascode sg13_hv_pmos {w 20.0 l 4.0 nf 1 guard 1} {D G S}
mirror_template mirror_nmos_unit sg13_hv_nmos {w 8.0 l 32.0 nf 1 guard 1} {D G S}
mirror_template mirror_nmos_cascode sg13_hv_nmos {w 40.0 l 2.0 nf 1 guard 1} {D G S}
mirror_template mirror_nmos_bias sg13_hv_nmos {w 2.0 l 8.0 nf 1 guard 1} {D G S}
mirror_template mirror_nmos_switch sg13_hv_nmos {w 1.0 l 0.6 nf 1 guard 1} {D G S} 0.7

# Draw and write the two cells
mirror_draw_rows pmirror [mirror_pmirror_rows] {vdd d0 o1 o2 vcas vss}
gds write pmirror
mirror_draw_rows nmirror [mirror_nmirror_rows] \
    {vss in out trim0 trim1 trim2 trim3 trim4 centre trimb0 trimb1 trimb2 trimb3 trimb4 centreb dump ib}
gds write nmirror

quit -noprompt
