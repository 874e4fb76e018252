drc off
cellname rename (UNNAMED) amp_chain
source [file join [file dirname [info script]] primitives.tcl]

# RULES AND SIZES (um)
set ring_side 0.6            ;# vertical sides of a tap ring
set ring_rail 1.0            ;# horizontal sides, which carry the vss rails
set clearance 0.6            ;# device to ring
set unit_gap 0.4
set track_gap 0.3
set column_gap 0.6
set finger_pitch(0.15) 0.48
set finger_pitch(0.5) 0.79
set resistor_pitch 1.89

# RINGS
# A ring on vss; both horizontal sides carry an m2 rail, which is led to the channel
proc tap_ring {side x1 y1 x2 y2} {
    global ring_side ring_rail
    tap_strip $x1 $y1 $x2 [expr {$y1 + $ring_rail}]
    tap_strip $x1 [expr {$y2 - $ring_rail}] $x2 $y2
    tap_strip $x1 $y1 [expr {$x1 + $ring_side}] $y2
    tap_strip [expr {$x2 - $ring_side}] $y1 $x2 $y2
    foreach bottom [list $y1 [expr {$y2 - $ring_rail}]] {
        set top [expr {$bottom + $ring_rail}]
        paint_box metal2 $x1 $bottom $x2 $top
        paint_box via1 [expr {$x1 + 0.4}] [expr {$bottom + 0.2}] [expr {$x2 - 0.4}] [expr {$top - 0.2}]
        add_track vss $side $x1 $x2 $bottom $top
    }
}

# TRACKS
# Every m2 track runs to the channel, where its net has an m3 column.
set tracks {}
proc add_track {net side x1 x2 bottom top} {
    global tracks
    set edge [expr {$side eq "left" ? max($x1, $x2) : min($x1, $x2)}]
    lappend tracks [list $net $side $edge $bottom $top]
}

# DEVICES
proc nfet {w l nf} {
    return [device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 min_allc 0]
}

proc unit_width {unit} {
    global finger_pitch
    lassign $unit w l nf
    return [expr {$nf * $finger_pitch($l) + 0.29}]
}

# One m2 track a net from its farthest contact, past the row's ring, to the channel
proc channel_tracks {side reach bands x1 x2 overhang} {
    dict for {key xs} $reach {
        lassign [dict get $bands $key] bottom top
        set net [lindex [split $key :] end]
        set far [expr {$side eq "left" ? [tcl::mathfunc::min {*}$xs] - $overhang : [tcl::mathfunc::max {*}$xs] + $overhang}]
        set near [expr {$side eq "left" ? $x2 : $x1}]
        paint_box metal2 $far $bottom $near $top
        add_track $net $side $far $near $bottom $top
    }
}

# TRANSISTOR ROW
# units: {w l nf drain gate source}, left to right; a unit with all three on vss is a dummy.
# gates: gate nets, one track each above the gate bars. channels: {net width} tracks over
# the diffusion, from the top down. The row is placed beside the channel, on its given side,
# with its ring touching anchor. Returns the top of the ring, where the next row starts.
proc transistor_row {side anchor y0 units gates channels} {
    global ring_side ring_rail clearance unit_gap track_gap finger_pitch
    set inner [expr {-$unit_gap}]
    set tallest 0
    foreach unit $units {
        set inner [expr {$inner + [unit_width $unit] + $unit_gap}]
        set tallest [expr {max($tallest, [lindex $unit 0])}]
    }
    set width [expr {$inner + 2 * ($clearance + $ring_side)}]
    set x1 [expr {$side eq "left" ? $anchor - $width : $anchor}]
    set x2 [expr {$x1 + $width}]
    set diff_top [expr {$y0 + $ring_rail + $clearance + $tallest}]
    set ring_top [expr {$diff_top + 0.56 + 0.7 * ([llength $gates] - 1) + 0.5}]
    set y2 [expr {$ring_top + $ring_rail}]
    set rail_top [expr {$y0 + $ring_rail - 0.1}]

    # Track bands
    set bands {}
    set top [expr {$diff_top - 0.15}]
    foreach channel $channels {
        lassign $channel net width
        dict set bands $net [list [expr {$top - $width}] $top]
        set top [expr {$top - $width - $track_gap}]
    }
    set index 0
    foreach net $gates {
        set middle [expr {$diff_top + 0.36 + 0.7 * $index}]
        dict set bands gate:$net [list [expr {$middle - 0.2}] [expr {$middle + 0.2}]]
        incr index
    }
    set reach {}

    set cursor [expr {$x1 + $ring_side + $clearance}]
    foreach unit $units {
        lassign $unit w l nf drain gate source
        set pitch $finger_pitch($l)
        set centre [expr {$cursor + [unit_width $unit] / 2.0}]
        set cursor [expr {$cursor + [unit_width $unit] + $unit_gap}]
        place [nfet $w $l $nf] $centre [expr {$diff_top - $w / 2.0 + 0.155}]
        set diff_bottom [expr {$diff_top - $w}]
        set first [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$centre + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        set pad [expr {$l < 0.2 ? 0.145 : 0.23}]
        set bar_left [expr {$first - $pad}]
        set bar_right [expr {$last + $pad}]
        set dummy [expr {$drain eq "vss" && $gate eq "vss" && $source eq "vss"}]
        if {$dummy || $drain eq $gate} {
            set bar_left [expr {min($bar_left, $centre - $nf / 2.0 * $pitch - 0.115)}]
            set bar_right [expr {max($bar_right, $centre + $nf / 2.0 * $pitch + 0.115)}]
        }

        # Gate bar
        # The short gates have their contact heads closer than the poly and li spacing, so the
        # heads are merged into one bar on poly, li and metal1.
        if {$l < 0.2} {
            paint_box poly [expr {$first - 0.165}] [expr {$diff_top + 0.11}] [expr {$last + 0.165}] [expr {$diff_top + 0.44}]
            paint_box locali [expr {$first - 0.165}] [expr {$diff_top + 0.19}] [expr {$last + 0.165}] [expr {$diff_top + 0.36}]
        }
        paint_box metal1 $bar_left [expr {$diff_top + 0.16}] $bar_right [expr {$diff_top + 0.56}]

        # Stripes
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$centre + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            if {$net eq "vss"} {
                paint_box metal1 [expr {$x - 0.115}] $rail_top [expr {$x + 0.115}] [expr {$diff_bottom + 0.01}]
            } elseif {$net ne $gate} {
                lassign [dict get $bands $net] bottom top
                via1 [expr {$x - 0.13}] [expr {$bottom + 0.07}] [expr {$x + 0.13}] [expr {$top - 0.07}]
                dict lappend reach $net $x
            }
            if {($dummy && $k == 1) || ($dummy && $nf == 1 && $k == 0) || (!$dummy && $net eq $gate)} {
                paint_box metal1 [expr {$x - 0.115}] [expr {$diff_top - 0.01}] [expr {$x + 0.115}] [expr {$diff_top + 0.17}]
            }
        }

        # Gate to its track
        if {!$dummy} {
            lassign [dict get $bands gate:$gate] bottom top
            if {$top > $diff_top + 0.6} {
                paint_box metal1 [expr {$centre - 0.16}] [expr {$diff_top + 0.5}] [expr {$centre + 0.16}] [expr {$top - 0.04}]
            }
            via1 [expr {$centre - 0.13}] [expr {$bottom + 0.07}] [expr {$centre + 0.13}] [expr {$top - 0.07}]
            dict lappend reach gate:$gate $centre
        }
    }

    # Tracks to the channel
    channel_tracks $side $reach $bands $x1 $x2 0.3

    tap_ring $side $x1 $y0 $x2 $y2
    return $ring_top
}

# RESISTOR ROW
# segments: {top bottom} nets of each segment, left to right, or D for a dummy tied to vss.
# The segments are one generated array of res_high_po_1p41; each head is wired here.
proc resistor_row {side anchor y0 length segments} {
    global ring_side ring_rail clearance resistor_pitch
    set count [llength $segments]
    set cell [device sky130_fd_pr__res_high_po_1p41 l $length nx $count guard 0]
    set half_width [expr {($count - 1) / 2.0 * $resistor_pitch + 0.905}]
    set half_height [expr {$length / 2.0 + 2.28}]
    set width [expr {2 * ($half_width + $clearance + $ring_side)}]
    set x1 [expr {$side eq "left" ? $anchor - $width : $anchor}]
    set x2 [expr {$x1 + $width}]
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {$y0 + $ring_rail + $clearance + $half_height}]
    set ring_top [expr {$centre_y + $half_height + $clearance}]
    set y2 [expr {$ring_top + $ring_rail}]
    place $cell $centre_x $centre_y
    set head_outer [expr {$length / 2.0 + 2.05}]

    # Track bands: one wide band over the top heads, one or two over the bottom heads
    set top_nets {}
    set bottom_nets {}
    foreach segment $segments {
        if {$segment eq "D"} { continue }
        lassign $segment top bottom
        if {$top ni $top_nets} { lappend top_nets $top }
        if {$bottom ni $bottom_nets} { lappend bottom_nets $bottom }
    }
    set bands {}
    set inner [expr {$length / 2.0 + 0.05}]
    set outer [expr {$length / 2.0 + 2.35}]
    dict set bands top:[lindex $top_nets 0] [list [expr {$centre_y + $inner}] [expr {$centre_y + $outer}]]
    if {[llength $bottom_nets] == 1} {
        dict set bands bottom:[lindex $bottom_nets 0] [list [expr {$centre_y - $outer}] [expr {$centre_y - $inner}]]
    } else {
        dict set bands bottom:[lindex $bottom_nets 0] [list [expr {$centre_y - $outer}] [expr {$centre_y - $outer + 1.0}]]
        dict set bands bottom:[lindex $bottom_nets 1] [list [expr {$centre_y - $inner - 1.0}] [expr {$centre_y - $inner}]]
    }
    set reach {}

    set index 0
    foreach segment $segments {
        set x [expr {$centre_x + ($index - ($count - 1) / 2.0) * $resistor_pitch}]
        incr index
        if {$segment eq "D"} {
            paint_box metal1 [expr {$x - 0.655}] [expr {$y0 + $ring_rail - 0.1}] [expr {$x + 0.655}] [expr {$centre_y - $head_outer + 0.01}]
            paint_box metal1 [expr {$x - 0.655}] [expr {$centre_y + $head_outer - 0.01}] [expr {$x + 0.655}] [expr {$ring_top + 0.1}]
            continue
        }
        lassign $segment top bottom
        foreach key [list top:$top bottom:$bottom] {
            lassign [dict get $bands $key] low high
            via1 [expr {$x - 0.5}] [expr {$low + 0.07}] [expr {$x + 0.5}] [expr {$high - 0.07}]
            dict lappend reach $key $x
        }
    }

    channel_tracks $side $reach $bands $x1 $x2 0.6

    tap_ring $side $x1 $y0 $x2 $y2
    return $ring_top
}

# MIM CAPACITOR
# Placed right of the channel. The top plate (first terminal) is led out on metal4 towards the
# channel and down to m2; the bottom plate on metal3 is led down to m2 below the capacitor.
proc mim_row {anchor y0 size top_net bottom_net} {
    set side right
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half [expr {$size / 2.0 + 0.07}]
    set centre_x [expr {$anchor + $half + 6.0}]
    set centre_y [expr {$y0 + $half + 4.0}]
    place $cell $centre_x $centre_y
    set near $anchor

    # Bottom plate
    set plate_bottom [expr {$centre_y - $size / 2.0 - 0.2}]
    paint_box metal3 [expr {$centre_x - 4.0}] [expr {$y0 + 1.0}] [expr {$centre_x + 4.0}] [expr {$plate_bottom + 0.5}]
    paint_box metal2 [expr {$centre_x + 4.0}] [expr {$y0 + 1.2}] $near [expr {$y0 + 2.0}]
    via2 [expr {$centre_x - 3.7}] [expr {$y0 + 1.25}] [expr {$centre_x + 3.7}] [expr {$y0 + 1.95}]
    add_track $bottom_net $side [expr {$centre_x + 4.0}] $near [expr {$y0 + 1.2}] [expr {$y0 + 2.0}]

    # Top plate
    set plate_left [expr {$centre_x - $size / 2.0 + 0.5}]
    set lead [expr {$centre_x - $size / 2.0 - 4.0}]
    paint_box metal4 $lead [expr {$centre_y - 2.0}] $plate_left [expr {$centre_y + 2.0}]
    via3 [expr {$lead + 0.3}] [expr {$centre_y - 1.7}] [expr {$lead + 1.7}] [expr {$centre_y + 1.7}]
    via2 [expr {$lead + 0.3}] [expr {$centre_y - 0.3}] [expr {$lead + 1.7}] [expr {$centre_y + 0.3}]
    paint_box metal2 [expr {$lead + 1.75}] [expr {$centre_y - 0.4}] $near [expr {$centre_y + 0.4}]
    add_track $top_net $side $lead $near [expr {$centre_y - 0.4}] [expr {$centre_y + 0.4}]
    return [expr {$centre_y + $half + 1.0}]
}

# CHANNEL
# One m3 column a net, between the two stacks of rows. Supplies have a column on each side,
# joined by straps below and above the rows.
# The two nets of a differential pair are kept apart, since the capacitance between them loads
# each side twice over. A neighbour is of the same phase where it can be.
set columns {
    vss:left 3.0 vdd:left 2.0 ibias_ctle 0.5 in_p 0.5 ibias_inj 0.5 in_n 0.5 ctl_p 0.5 inj_source_p 0.5
    ctl_n 0.5 inj_source_n 0.5 source_n 1.2 ctle_n 1.2 - 1.4 ctle_p 1.2 source_p 1.2
    out_p 1.2 tail 2.0 out_n 1.2 load_top 2.0 ibias_lim 0.5 vdd:right 2.0 vss:right 3.0
}
set channel_left 0.0
set x [expr {$channel_left + $column_gap}]
foreach {key width} $columns {
    set column($key) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $column_gap}]
}
set channel_right $x

proc column_of {net side} {
    global column
    if {$net in {vss vdd}} { return $column($net:$side) }
    return $column($net)
}

# LEFT STACK: CTLE AND INJECTOR
set dummy_tail {4 0.5 2 vss vss vss}
set y 0.0
set a {4 0.5 8 source_p ibias_ctle vss}
set b {4 0.5 8 source_n ibias_ctle vss}
set diode {4 0.5 1 ibias_ctle ibias_ctle vss}
set spare {4 0.5 1 vss vss vss}
# The middle row takes its drain tracks in the other order, to even out their coupling to the
# gate track.
set y [transistor_row left $channel_left $y [list $dummy_tail $a $b $spare $b $a $dummy_tail] \
    {ibias_ctle} {{source_p 0.6} {source_n 0.6}}]
set y [transistor_row left $channel_left $y [list $dummy_tail $b $a $diode $a $b $dummy_tail] \
    {ibias_ctle} {{source_n 0.6} {source_p 0.6}}]
set y [transistor_row left $channel_left $y [list $dummy_tail $a $b $spare $b $a $dummy_tail] \
    {ibias_ctle} {{source_p 0.6} {source_n 0.6}}]
set rs {source_p source_n}
set y [resistor_row left $channel_left $y 5.74 [list D $rs $rs $rs $rs D]]
set dummy_pair {5 0.15 2 vss vss vss}
set a {5 0.15 2 ctle_n in_p source_p}
set b {5 0.15 2 ctle_p in_n source_n}
set y [transistor_row left $channel_left $y [list $dummy_pair $a $b $b $a $dummy_pair] \
    {in_p in_n} {{ctle_n 0.95} {ctle_p 0.95} {source_p 0.95} {source_n 0.95}}]
set a {vdd ctle_p}
set b {vdd ctle_n}
set y [resistor_row left $channel_left $y 4.53 [list D $a $b $b $a $a $b $b $a D]]
set a {4 0.5 1 ctle_p ctl_p inj_source_p}
set b {4 0.5 1 ctle_n ctl_n inj_source_n}
set y [transistor_row left $channel_left $y [list $dummy_tail $a $b $b $a $dummy_tail] \
    {ctl_p ctl_n} {{ctle_p 0.4} {ctle_n 0.4} {inj_source_p 0.4} {inj_source_n 0.4}}]
set a {3.75 0.5 2 inj_source_p ibias_inj vss}
set b {3.75 0.5 2 inj_source_n ibias_inj vss}
set dummy_injector {3.75 0.5 2 vss vss vss}
set y [transistor_row left $channel_left $y [list $dummy_injector $a $b {4 0.5 1 ibias_inj ibias_inj vss} $b $a $dummy_injector] \
    {ibias_inj} {{inj_source_p 0.4} {inj_source_n 0.4}}]
set degeneration {inj_source_p inj_source_n}
set y [resistor_row left $channel_left $y 7.47 [list D $degeneration $degeneration D]]
set left_top [expr {$y + $ring_rail}]

# RIGHT STACK: CS AND LIMITER
# Cs sits beside the ctle tails and Rs, and the limiter pair beside the ctle loads.
# The limiter rows start 1 um above Cs, so that the limiter's gate tracks enter the channel
# clear of the ctle pair's drain tracks.
set y [expr {[mim_row $channel_right 0.0 25 source_p source_n] + 1.0}]
set unit {4 0.5 8 tail ibias_lim vss}
set short {4 0.5 6 tail ibias_lim vss}
set diode {4 0.5 1 ibias_lim ibias_lim vss}
set y [transistor_row right $channel_right $y [list $dummy_tail $unit $unit $spare $unit $unit $dummy_tail] \
    {ibias_lim} {{tail 1.2}}]
set y [transistor_row right $channel_right $y [list $dummy_tail $unit $unit $diode $unit $unit $dummy_tail] \
    {ibias_lim} {{tail 1.2}}]
set y [transistor_row right $channel_right $y [list $dummy_tail $unit $unit $spare $unit $short $dummy_tail] \
    {ibias_lim} {{tail 1.2}}]
set a {5 0.15 4 out_n ctle_p tail}
set b {5 0.15 4 out_p ctle_n tail}
set y [transistor_row right $channel_right $y [list $dummy_pair $a $b $b $a $dummy_pair] \
    {ctle_p ctle_n} {{out_n 0.8} {out_p 0.8} {tail 2.0}}]
set a {load_top out_p}
set b {load_top out_n}
set y [resistor_row right $channel_right $y 4.87 [list D $a $b $b $a $a $b $b $a D]]
set load {vdd load_top}
set y [resistor_row right $channel_right $y 4.70 [list D {*}[lrepeat 16 $load] D]]
set y [expr {$y + $ring_rail}]
set right_top $y

# Tracks of the two stacks must not meet where they enter the channel.
foreach one $tracks {
    lassign $one net side edge bottom top
    if {$side ne "left"} { continue }
    set reach [lindex [column_of $net left] 1]
    foreach other $tracks {
        lassign $other other_net other_side other_edge other_bottom other_top
        if {$other_side ne "right" || $other_net eq $net} { continue }
        set other_reach [lindex [column_of $other_net right] 0]
        if {$reach + 0.3 > $other_reach && $top + 0.3 > $other_bottom && $other_top + 0.3 > $bottom} {
            error "the tracks of $net and $other_net meet in the channel near y = $bottom"
        }
    }
}

# Columns and their vias
foreach one $tracks {
    lassign $one net side edge bottom top
    lassign [column_of $net $side] x1 x2
    set key [expr {$net in {vss vdd} ? "$net:$side" : $net}]
    paint_box metal2 $edge $bottom [expr {$side eq "left" ? $x2 : $x1}] $top
    via2 [expr {$x1 + 0.05}] [expr {$bottom + 0.05}] [expr {$x2 - 0.05}] [expr {$top - 0.05}]
    lappend span($key) $bottom $top
}

# Supply straps
set strap_bottom [expr {max($left_top, $right_top) + 1.0}]
foreach {net bottom top} [list vss -2.0 $ring_rail vdd $strap_bottom [expr {$strap_bottom + 3.0}]] {
    paint_box metal2 [lindex $column($net:left) 0] $bottom [lindex $column($net:right) 1] $top
    foreach side {left right} {
        lassign $column($net:$side) x1 x2
        via2 [expr {$x1 + 0.05}] [expr {$bottom + 0.05}] [expr {$x2 - 0.05}] [expr {$top - 0.05}]
        lappend span($net:$side) $bottom $top
    }
}

foreach {key width} $columns {
    if {$key eq "-"} { continue }
    lassign $column($key) x1 x2
    set low [tcl::mathfunc::min {*}$span($key)]
    set high [tcl::mathfunc::max {*}$span($key) [expr {$low + 1.2}]]
    paint_box metal3 $x1 $low $x2 $high
    set top_of($key) $high
}

# PORTS
set index 1
foreach port {in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n ibias_ctle ibias_lim ibias_inj vdd vss} {
    set key [expr {$port in {vss vdd} ? "$port:left" : $port}]
    lassign $column($key) x1 x2
    set x [snapped [expr {($x1 + $x2) / 2.0}]]
    set y [snapped [expr {$top_of($key) - 0.3}]]
    box ${x}um ${y}um ${x}um ${y}um
    label $port c metal3
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/amp_chain.gds
cd build/layout
writeall force
quit -noprompt
