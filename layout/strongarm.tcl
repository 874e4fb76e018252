drc off
cellname rename (UNNAMED) strongarm
source [file join [file dirname [info script]] primitives.tcl]

# SIZES
# As in the schematic: total width, length (um) and fingers
set sizes {
    MT    {10.0 0.15 2}
    MIp   {8.0  0.2  4}    MIn   {8.0  0.2  4}
    MLp   {4.0  0.2  2}    MLn   {4.0  0.2  2}
    MKp   {1.5  0.15 1}    MKn   {1.5  0.15 1}
    MRop  {2.0  0.15 1}    MRon  {2.0  0.15 1}
    MRxp  {1.5  0.15 1}    MRxn  {1.5  0.15 1}
    MNBp  {1.68 0.15 1}    MNBn  {1.68 0.15 1}
    MPBp  {3.36 0.15 1}    MPBn  {3.36 0.15 1}
    MNCp  {1.2  0.15 1}    MNCn  {1.2  0.15 1}
    MPCp  {2.5  0.15 1}    MPCn  {2.5  0.15 1}
    MUq   {4.0  0.15 2}    MUqb  {4.0  0.15 2}
    MDq   {2.0  0.15 1}    MDqb  {2.0  0.15 1}
    MNHq  {0.42 0.15 1}    MNHqb {0.42 0.15 1}
    MPHq  {0.42 0.15 1}    MPHqb {0.42 0.15 1}
}

# RULES (um)
set ring_side 0.6
set ring_rail 0.41
set clearance 0.3            ;# diffusion to ring
set gate_clearance 0.1       ;# gate track to ring
set unit_gap 0.4
set axis_gap 0.6
set track 0.4                ;# m2 track height
set track_pitch 0.55
set column_width 0.4         ;# m3
set column_space 0.3
set well_gap 0.15            ;# p-tap ring to the nwell
set well_overlap 0.18        ;# nwell beyond its n-tap ring
set reach 0.75               ;# ends of a crossing either side of the axis

# MIRROR
# Each net and device with its image across the axis. The left half holds the p side.
set partners {
    in_p in_n x_p x_n o_p o_n r_p r_n u_p u_n qb q
    MIp MIn MLp MLn MKp MKn MRop MRon MRxp MRxn MNBp MNBn MPBp MPBn MNCp MNCn MPCp MPCn
    MUq MUqb MDq MDqb MNHq MNHqb MPHq MPHqb
}

proc partner {name} {
    global partners
    set index [lsearch -exact $partners $name]
    if {$index < 0} { return $name }
    return [lindex $partners [expr {$index ^ 1}]]
}

dict for {name size} $sizes {
    if {[dict get $sizes [partner $name]] ne $size} {
        error "$name and [partner $name] differ in size"
    }
}

# HALVES
# Every shape of the left half is painted with its image across the axis, so that the right half
# is its mirror image with each net replaced by its partner. Shapes on the axis are painted once.
proc both_box {layer x1 y1 x2 y2 {sides {1 -1}}} {
    foreach side $sides {
        paint_box $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
    }
}

proc both_via {level x y {sides {1 -1}}} {
    set half [lindex {0 0.13 0.15 0.16} $level]
    foreach side $sides {
        set centre [expr {$side * $x}]
        via$level [expr {$centre - $half}] [expr {$y - $half}] [expr {$centre + $half}] [expr {$y + $half}]
    }
}

# UNITS
# A unit is {device drain gate source} or {dummy device}, resolved to
# {w l fingers drain gate source} with w a finger's width. The matched pairs have half their
# fingers in each half, so that they are interdigitated.
set split_devices {MIp MIn MLp MLn}
set bare_devices {MRop MRon MRxp MRxn MNHq MNHqb MPHq MPHqb}   ;# resets and keepers
proc finger_pitch {l fingers} {
    return [expr {$l < 0.16 && $fingers > 1 ? 0.48 : $l + 0.29}]
}

proc unit_width {unit} {
    lassign $unit w l fingers
    return [expr {$fingers * [finger_pitch $l $fingers] + 0.29}]
}

proc resolved {unit supply} {
    global sizes split_devices
    if {[lindex $unit 0] eq "dummy"} {
        lassign [dict get $sizes [lindex $unit 1]] width l nf
        return [list [expr {$width / $nf}] $l 1 $supply $supply $supply dummy]
    }
    lassign $unit device drain gate source
    lassign [dict get $sizes $device] width l nf
    set split [expr {$device in $split_devices ? 2 : 1}]
    if {$nf % $split} {
        error "$device has $nf fingers, which cannot be split over $split units"
    }
    return [list [expr {$width / $nf}] $l [expr {$nf / $split}] $drain $gate $source $device]
}

# Centres of the units of the left half, placed from the axis out; {gap um} widens the next gap
proc placed_units {centre units supply} {
    global unit_gap axis_gap
    set placed {}
    set cursor [expr {$axis_gap / 2}]
    if {[llength $centre]} {
        set unit [resolved $centre $supply]
        lappend placed [list $unit 0.0 1]
        set cursor [expr {[unit_width $unit] / 2 + $unit_gap}]
    }
    foreach item $units {
        if {[lindex $item 0] eq "gap"} {
            set cursor [expr {$cursor + [lindex $item 1]}]
            continue
        }
        set unit [resolved $item $supply]
        set width [unit_width $unit]
        lappend placed [list $unit [expr {-$cursor - $width / 2}] 0]
        set cursor [expr {$cursor + $width + $unit_gap}]
    }
    return [list $placed [expr {$cursor - $unit_gap}]]
}

# ROWS
# Name, type, side of the gates, centre unit, units of the left half from the axis out (the
# drain is the outer stripe), then the nets of each m2 band: sources and drains from the gate
# side of the diffusion inwards, gates from the gate bars outwards. The pfets face the latch
# nfets, so that the nets between them cross only the two tap strips and the gate tracks.
set rows {
    {pair n up {MT vss clk tail}
        {{MIp tail in_p x_p} {MIn tail in_n x_n} {dummy MIn}}
        {{tail} {} {x_p} {x_n}} {{clk} {} {in_p} {in_n}}}
    {latch n up {}
        {{gap 0.76} {MLp x_p o_n o_p} {MLn x_n o_p o_n} {dummy MLn} {gap 0.335}
         {MNBp r_p o_p vss} {gap 0.4} {MNCp u_p r_p vss} {gap 0.4} {MDqb qb r_p vss} {gap 0.92}
         {MNHqb vss qb q} {gap 0.8}}
        {{o_p r_p u_p qb} {q} {o_n} {x_n} {x_p}} {{o_p o_n r_p qb}}}
    {pfet p down {}
        {{MKp o_p o_n vdd} {dummy MKp} {MRop vdd clk o_p} {MRxp x_p clk vdd} {gap 0.115}
         {MPBp r_p o_p vdd} {gap 0.4} {MPCp u_p r_p vdd} {gap 0.4} {MUq vdd u_p q} {gap 0.4}
         {MPHqb vdd qb q} {gap 0.8}}
        {{o_p r_p u_p q} {x_p}} {{o_n clk o_p r_p u_p qb}}}
}

# COLUMNS
# m3 columns of the left half: net, x and the tracks of that net that it joins. Columns stand in
# the gaps between devices, or on a gate above the diffusion.
set columns {
    o_p -2.63   {latch:sd latch:gate pfet:sd}
    o_p -5.3    {latch:gate pfet:gate}
    o_n -1.45   {latch:sd latch:gate}
    x_n -3.1    {pair:sd latch:sd}
    x_p -4.5    {pair:sd latch:sd pfet:sd}
    clk -3.8    {pair:gate pfet:gate}
    r_p -6.065  {latch:sd latch:gate pfet:sd pfet:gate}
    u_p -7.595  {latch:sd pfet:sd pfet:gate}
    q   -9.645  {latch:sd pfet:sd top:gate}
    qb  -11.375 {latch:sd latch:gate pfet:gate top:gate}
}

# CROSSINGS
# A net of the left half meets its partner's image at the axis, where the two tracks cross
# over: the first net on m2 and its partner on m3, or on m1 and m2. The o nets cross twice with
# the layers swapped. The inputs cross on m1 and m2, because an input on m3 would see the x
# nets' m3 crossing below it and no longer match its partner.
set crossings {
    pair:gate in_p pair:gate in_n metal1
    pair:sd x_p pair:sd x_n metal3
    latch:sd o_p latch:gate o_n metal3
    pfet:gate o_n pfet:sd o_p metal3
    top:gate q top:gate qb metal3
}

set crossing_ends {}
foreach {first net_a second net_b layer} $crossings {
    if {[partner $net_a] ne $net_b} {
        error "$net_a crosses $net_b, which is not its partner"
    }
    dict set crossing_ends $first:$net_a 1
    dict set crossing_ends $second:$net_b 1
}

# TRACKS
# One m2 track a net and kind in the left half, from its contacts to its column and, where it
# crosses, to the axis. The tail and the clock of the pair row have one track across both halves.
set spanning_tracks {pair:sd:tail pair:gate:clk}

proc track_span {row kind net xs} {
    global columns crossing_ends reach spanning_tracks
    set spanning [expr {"$row:$kind:$net" in $spanning_tracks}]
    foreach {name x joins} $columns {
        if {$name eq $net && "$row:$kind" in $joins} { lappend xs $x }
    }
    if {[dict exists $crossing_ends $row:$kind:$net]} { lappend xs [expr {-$reach}] }
    if {$spanning} {
        set far [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        return [list [expr {-$far - 0.2}] [expr {$far + 0.2}]]
    }
    set span [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    if {[lindex $span 1] > -0.1} {
        error "the $kind track of $net in $row reaches its own image"
    }
    return $span
}

# Bands are checked rather than packed: tracks that share one keep 0.2 um apart.
proc band_tracks {row kind bands contacts} {
    set placed {}
    foreach band $bands {
        set spans {}
        foreach net $band {
            if {![dict exists $contacts $net]} {
                error "$net has no $kind contact in $row"
            }
            set span [track_span $row $kind $net [dict get $contacts $net]]
            foreach {other left right} $spans {
                if {[lindex $span 0] < $right + 0.2 && $left < [lindex $span 1] + 0.2} {
                    error "the $kind tracks of $net and $other in $row meet"
                }
            }
            lappend spans $net {*}$span
        }
        lappend placed $spans
    }
    return $placed
}

set track_y {}
proc paint_track {row kind net left right bottom top} {
    global track_y columns crossing_ends reach
    set sides [expr {$left < 0 && $right > 0 ? 1 : {1 -1}}]
    both_box metal2 $left $bottom $right $top $sides
    set middle [expr {($bottom + $top) / 2}]
    dict set track_y $row:$kind:$net $middle
    foreach {name x joins} $columns {
        if {$name eq $net && "$row:$kind" in $joins} { both_via 2 $x $middle }
    }
}

# A horizontal side of a ring, narrower than tap_strip allows, so that the nets between the
# latch and the pfets cross less.
proc rail_strip {x1 y1 x2 y2 kind} {
    paint_box ${kind}sd $x1 $y1 $x2 $y2
    paint_box ${kind}sc [expr {$x1 + 0.165}] [expr {$y1 + 0.12}] [expr {$x2 - 0.165}] [expr {$y2 - 0.12}]
    paint_box locali [expr {$x1 + 0.085}] [expr {$y1 + 0.04}] [expr {$x2 - 0.085}] [expr {$y2 - 0.04}]
    paint_box mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.12}] [expr {$x2 - 0.165}] [expr {$y2 - 0.12}]
    paint_box metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.06}] [expr {$x2 - 0.085}] [expr {$y2 - 0.06}]
}

# TRANSISTOR ROW
# Units are placed about the axis with their diffusion edges on one line on the gate side. Source
# and drain tracks lie in bands from that edge inwards, which may reach past a short device,
# whose stripes are then extended; gate tracks lie in bands outwards of the bars. Supply stripes
# run to the rail on the other side. The row's ring touches y0; returns the top of the ring,
# where the next row starts.
proc transistor_row {row type face y0 placed sd_bands gate_bands} {
    global ring_side ring_rail clearance gate_clearance track track_pitch half_width bare_devices
    if {$type eq "n"} {
        set supply vss
        set kind sky130_fd_pr__nfet_01v8
        set origin 0.155
        set head 0.0
    } else {
        set supply vdd
        set kind sky130_fd_pr__pfet_01v8
        set origin 0.18
        set head 0.045
    }
    set d [expr {$face eq "up" ? 1 : -1}]
    set contacts [expr {$face eq "up" ? "topc 1 botc 0" : "topc 0 botc 1"}]

    # Contacts
    set sd {}
    set gates {}
    set tallest 0
    foreach one $placed {
        lassign $one unit centre
        lassign $unit w l nf drain gate source
        set tallest [expr {max($tallest, $w)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            if {$net ne $supply} {
                dict lappend sd $net [expr {$centre + ($k - $nf / 2.0) * [finger_pitch $l $nf]}]
            }
        }
        if {$gate ne $supply} { dict lappend gates $gate $centre }
    }
    set sd_tracks [band_tracks $row sd $sd_bands $sd]
    set gate_tracks [band_tracks $row gate $gate_bands $gates]

    # Heights
    # The edge is the diffusion's side towards the gates; offsets from it grow towards the gates.
    set stack [expr {[llength $sd_bands] * $track_pitch - $track_pitch + $track + 0.15}]
    set body [expr {max($tallest, $stack)}]
    set gate_room [expr {0.56 + $track_pitch * ([llength $gate_bands] - 1)}]
    set ring_top [expr {$y0 + $ring_rail + $clearance + $body + $gate_room + $gate_clearance}]
    set edge [expr {$d > 0 ? $y0 + $ring_rail + $clearance + $body : $y0 + $ring_rail + $gate_clearance + $gate_room}]
    set rail [expr {$d > 0 ? $y0 + $ring_rail - 0.1 : $ring_top + 0.1}]
    set band_of {}
    set offset -0.15
    foreach spans $sd_tracks {
        foreach {net left right} $spans {
            set y1 [expr {$edge + $d * $offset}]
            set y2 [expr {$edge + $d * ($offset - $track)}]
            dict set band_of $net [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
            paint_track $row sd $net $left $right [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
        }
        set offset [expr {$offset - $track_pitch}]
    }
    set offset 0.36
    foreach spans $gate_tracks {
        foreach {net left right} $spans {
            set middle [expr {$edge + $d * $offset}]
            dict set band_of gate:$net [list [expr {$middle - $track / 2}] [expr {$middle + $track / 2}]]
            paint_track $row gate $net $left $right [expr {$middle - $track / 2}] [expr {$middle + $track / 2}]
        }
        set offset [expr {$offset + $track_pitch}]
    }

    foreach one $placed {
        lassign $one unit centre on_axis
        lassign $unit w l nf drain gate source device
        set sides [expr {$on_axis ? 1 : {1 -1}}]
        set pitch [finger_pitch $l $nf]
        set dummy [expr {$device eq "dummy"}]
        set bare [expr {$dummy || $device in $bare_devices}]
        set cell [device $kind w $w l $l nf $nf m 1 guard 0 {*}$contacts min_allc 0 viasrc 0 viadrn 0]
        foreach side $sides {
            place $cell [expr {$side * $centre}] [expr {$edge - $d * ($w / 2.0 - $origin)}]
        }
        set far [expr {$edge - $d * $w}]
        set first [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$centre + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        set pad [expr {$l < 0.2 || $nf == 1 ? 0.145 : 0.23}]
        set bar_left [expr {$first - $pad}]
        set bar_right [expr {$last + $pad}]
        if {$dummy} {
            set bar_right [expr {max($bar_right, $centre + (1 - $nf / 2.0) * $pitch + 0.115)}]
        }

        # Gate bar
        # Heads closer than the poly spacing are merged into one bar on poly and li.
        if {$nf > 1 && $pitch < 0.54} {
            both_box poly [expr {$first - 0.165}] [expr {$edge + $d * ($head + 0.11)}] [expr {$last + 0.165}] [expr {$edge + $d * ($head + 0.44)}] $sides
            both_box locali [expr {$first - 0.165}] [expr {$edge + $d * ($head + 0.19)}] [expr {$last + 0.165}] [expr {$edge + $d * ($head + 0.36)}] $sides
        }
        both_box metal1 $bar_left [expr {$edge + $d * 0.16}] $bar_right [expr {$edge + $d * 0.56}] $sides

        # Stripes
        # Sources and drains carry metal along their length, except on dummies and on devices
        # that conduct only while the slicer resets or holds, whose stripes are bare li with metal
        # only at their track or next to the rail.
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$centre + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set low [expr {min($edge, $far)}]
            set high [expr {max($edge, $far)}]
            if {$net eq $supply && $bare} {
                set inside [expr {max(0.29, min(0.46, $w / 2))}]
                both_box viali [expr {$x - 0.085}] [expr {$far + $d * 0.06}] [expr {$x + 0.085}] [expr {$far + $d * ($inside - 0.06)}] $sides
                both_box metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] [expr {$far + $d * $inside}] $sides
                if {$dummy && $k == 1} {
                    both_box viali [expr {$x - 0.085}] [expr {$edge - $d * 0.06}] [expr {$x + 0.085}] [expr {$edge - $d * 0.23}] $sides
                    both_box metal1 [expr {$x - 0.115}] [expr {$edge - $d * 0.29}] [expr {$x + 0.115}] [expr {$edge + $d * 0.17}] $sides
                }
                continue
            }
            if {$net eq $supply} {
                both_box viali [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}] $sides
                both_box metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] [expr {$edge - $d * 0.01}] $sides
                continue
            }
            lassign [dict get $band_of $net] bottom top
            set middle [expr {($bottom + $top) / 2}]
            if {$bare} {
                if {$d * ($far - ($middle - $d * 0.085)) > 0} {
                    both_box locali [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$far + $d * 0.01}] $sides
                }
                both_box viali [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}] $sides
            } else {
                both_box viali [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}] $sides
                both_box metal1 [expr {$x - 0.115}] [expr {$low + 0.01}] [expr {$x + 0.115}] [expr {$high - 0.01}] $sides
                set reach_end [expr {$d > 0 ? $bottom + 0.04 : $top - 0.04}]
                if {$d * ($far - $reach_end) > 0} {
                    both_box metal1 [expr {$x - 0.115}] $reach_end [expr {$x + 0.115}] [expr {$far + $d * 0.01}] $sides
                }
            }
            both_via 1 $x $middle $sides
        }

        # Gate to its track
        if {!$dummy} {
            lassign [dict get $band_of gate:$gate] bottom top
            set middle [expr {($bottom + $top) / 2}]
            if {$d * ($middle - $edge) > 0.4} {
                both_box metal1 [expr {$centre - 0.16}] [expr {$edge + $d * 0.5}] [expr {$centre + 0.16}] [expr {$middle + $d * 0.16}] $sides
            }
            both_via 1 $centre $middle $sides
        }
    }

    # Ring
    set tap [expr {$type eq "n" ? "p" : "n"}]
    set x1 [expr {-$half_width}]
    set x2 $half_width
    set y2 [expr {$ring_top + $ring_rail}]
    rail_strip $x1 $y0 $x2 [expr {$y0 + $ring_rail}] $tap
    rail_strip $x1 $ring_top $x2 $y2 $tap
    tap_strip $x1 $y0 [expr {$x1 + $ring_side}] $y2 $tap
    tap_strip [expr {$x2 - $ring_side}] $y0 $x2 $y2 $tap
    return $ring_top
}

# PLACEMENT
set widest 0
set row_placed {}
foreach row $rows {
    lassign $row name type face centre units
    lassign [placed_units $centre $units [expr {$type eq "n" ? "vss" : "vdd"}]] placed extent
    dict set row_placed $name $placed
    set widest [expr {max($widest, $extent)}]
}
set half_width [expr {$widest + $clearance + $ring_side}]

set y 0.0
set pfet_bottom {}
foreach row $rows {
    lassign $row name type face centre units sd_bands gate_bands
    if {$type eq "p" && $pfet_bottom eq ""} {
        set y [expr {$y + $ring_rail + $well_gap + $well_overlap}]
        set pfet_bottom $y
    }
    set y [transistor_row $name $type $face $y [dict get $row_placed $name] $sd_bands $gate_bands]
}
set pfet_top [expr {$y + $ring_rail}]
paint_box nwell [expr {-$half_width - $well_overlap}] [expr {$pfet_bottom - $well_overlap}] [expr {$half_width + $well_overlap}] [expr {$pfet_top + $well_overlap}]

# Output tracks above the pfet ring, where the outputs cross at the axis. Three free bands between
# them keep their coupling low.
set top_contacts {}
foreach {net x joins} $columns {
    if {"top:gate" in $joins} { dict lappend top_contacts $net $x }
}
set middle [expr {$pfet_top + 0.2 + $clearance + $track / 2}]
foreach net {q qb} {
    lassign [track_span top gate $net [dict get $top_contacts $net]] left right
    paint_track top gate $net $left $right [expr {$middle - $track / 2}] [expr {$middle + $track / 2}]
    set middle [expr {$middle + 4 * $track_pitch}]
}

# Columns
# Columns of different nets keep the m3 spacing wherever they overlap in height.
set painted {}
foreach {net x joins} $columns {
    set ys [lmap join $joins {dict get $track_y $join:$net}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - $column_width / 2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $column_width / 2}]
    foreach {other other_x other_low other_high} $painted {
        if {abs($x - $other_x) < $column_width + $column_space - 0.001 && $low < $other_high + $column_space && $other_low < $high + $column_space} {
            error "the columns of $net and $other meet"
        }
    }
    lappend painted $net $x $low $high
    both_box metal3 [expr {$x - $column_width / 2}] $low [expr {$x + $column_width / 2}] $high
    dict set column_span $net [list $x $low $high]
}

# Crossings
foreach {first net_a second net_b layer} $crossings {
    set y_a [dict get $track_y $first:$net_a]
    set y_b [dict get $track_y $second:$net_b]
    set low [expr {min($y_a, $y_b) - $track / 2}]
    set high [expr {max($y_a, $y_b) + $track / 2}]
    if {$layer eq "metal1"} {
        set paths [list metal1 $y_a $y_b metal2 $y_b $y_a]
    } else {
        set paths [list metal2 $y_a $y_b $layer $y_b $y_a]
    }
    foreach {path y_in y_out} $paths {
        paint_box $path [expr {-$reach - 0.2}] [expr {$y_in - $track / 2}] 0.2 [expr {$y_in + $track / 2}]
        paint_box $path -0.2 $low 0.2 $high
        paint_box $path -0.2 [expr {$y_out - $track / 2}] [expr {$reach + 0.2}] [expr {$y_out + $track / 2}]
    }
    if {$layer eq "metal1"} {
        both_via 1 [expr {-$reach}] $y_a 1
        both_via 1 $reach $y_b 1
    } else {
        both_via 2 [expr {-$reach}] $y_b 1
        both_via 2 $reach $y_a 1
    }
}

# LABELS
set port_index 1
proc point_label {name layer x y {port 0}} {
    global port_index
    set x [snapped $x]
    set y [snapped $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        port make $port_index
        incr port_index
    }
}

proc column_label {net side {port 0}} {
    global column_span
    lassign [dict get $column_span [expr {$side eq "left" ? $net : [partner $net]}]] x low high
    set x [expr {$side eq "left" ? $x : -$x}]
    point_label $net metal3 $x [expr {($low + $high) / 2}] $port
}

# Ports in the schematic's order
point_label in_p metal2 -1.2 [dict get $track_y pair:gate:in_p] 1
point_label in_n metal2 1.2 [dict get $track_y pair:gate:in_p] 1
point_label clk metal2 0.0 [dict get $track_y pair:gate:clk] 1
column_label q left 1
column_label qb left 1
point_label vdd metal1 0.0 [expr {$pfet_top - $ring_rail / 2}] 1
point_label vss metal1 0.0 [expr {$ring_rail / 2}] 1

# Inner nets, for probes
point_label tail metal2 0.0 [dict get $track_y pair:sd:tail]
foreach net {x_p o_p r_p u_p} {
    column_label $net left
    column_label [partner $net] right
}

# OUTPUT
select top cell
file mkdir build/layout/strongarm
gds write build/layout/strongarm.gds
cd build/layout/strongarm
writeall force
quit -noprompt
