# Mirror layout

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
    set trunks [lsort $trunks]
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
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $rx)}] [expr {max($high, $rx)}]]
            } else {
                dict set spans $net [list $rx $rx]
            }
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
                if {[dict exists $trunk_span $net]} {
                    lassign [dict get $trunk_span $net] a b
                    dict set trunk_span $net [list [expr {min($a, $ty)}] [expr {max($b, $ty)}]]
                } else {
                    dict set trunk_span $net [list $ty $ty]
                }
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
