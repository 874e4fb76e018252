set root [pwd]
set measure_tool [file join $root build bin nitideye_measure]

# PARAMETERS
set bit_rate 1.5e9
set ui [expr {1.0 / $bit_rate}]
set ppm_fast 300.0
set ui_tx [expr {$ui / (1.0 + $ppm_fast * 1e-6)}]
set ring_target [expr {$bit_rate / 2.0}]
set prbs_seed 0x5b
set preamble_bits 32
set align_bits 16
set compared_bits 127
set flush_bits 25
set total_bits [expr {$preamble_bits + $compared_bits + $flush_bits}]
set tx_swing 0.8                    ;# Vppd into 100 ohm
set tx_edge 100e-12
set tx_idle 1e-9                    ;# least idle time at the TX common mode before the first bit
set iref_bench 20e-6
set dout_delay_ps 2500.0             ;# dout is read this long after each clk_div4 rising edge

# Ring nets, inside the sampler, read at the snapshot and applied with .ic in the lane
# The stage bias nets settle over about five periods, so they are part of the snapshot.
set snapshot_nets {ictl}
foreach stage {0 1 2 3} {
    lappend snapshot_nets ck_p$stage ck_n$stage
    foreach net {vtop vbot pbias} {
        lappend snapshot_nets xring.xstage$stage.$net
    }
}

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run the lane through signoff (make lane)"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
foreach path [list $header $netlist $measure_tool] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
set levels {}
foreach level {spice/amp_chain.spice spice/ring.spice spice/front_end.spice spice/sampler.spice
               spice/rx_slice.spice channel/channel.spice} {
    set path [file join $root $level]
    if {![file exists $path]} {
        fail "missing $path"
    }
    lappend levels $path
}

# CPU TIME OF CHILDREN
# Fields 16 and 17 of /proc/self/stat are the CPU ticks of waited-for children.
proc children_cpu {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] ")"] end]]
    close $handle
    set fields [lsearch -all -inline -not $fields {}]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# NGSPICE
# Every deck of the lane loosens the time-step error tolerance from 7 to 20, which cuts the
# time points by about a fifth. Against the default it moved ck0 edges by up to 19 ps and the
# slicer input by up to 19 mV over 30 ns at tt.
proc deck_head {title} {
    global header netlist levels
    set text "$title\n.include $header\n.include $netlist\n"
    foreach level $levels {
        append text ".include $level\n"
    }
    append text ".options trtol=20\n"
    return $text
}

# Runs one deck and returns its log; any error line, a missing output or a failed
# measure that the caller needs is a failed lane.
proc run_spice {name body} {
    global work
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $name: see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {could not find a valid modelname} $line]} {
            fail "ngspice reported on $name: $line"
        }
        if {[regexp {timestep too small} $line]} {
            fail "ngspice on $name: $line"
        }
    }
    return $text
}

# Reads `name = value` lines of a log or a tool's output into a dict.
proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc need {values names context} {
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$context: measure $name did not run"
        }
    }
}

proc measure {args} {
    global measure_tool
    if {[catch {exec $measure_tool {*}$args 2>@1} output]} {
        fail "nitideye_measure [lindex $args 0] failed: $output"
    }
    return $output
}

proc code_sources {prefix width code} {
    set text ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
        append text "v${prefix}$bit ${prefix}_src$bit 0 dc $level\n"
        append text "r${prefix}$bit ${prefix}_src$bit ${prefix}$bit 1k\n"
    }
    return $text
}

proc code_nets {prefix width} {
    set nets {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets ${prefix}$bit
    }
    return [join $nets " "]
}

# Bench reference current and slice supply, shared by every deck
proc supplies {} {
    global iref_bench
    return "vslice vdd 0 dc {vdd}
vbench vbench 0 dc {vdd}
iiref vbench iref [format %g $iref_bench]
riref vbench iref 10meg
"
}

# CLOCK FIXTURE
# Bias, ring, clock buffers and slicers, which is all that the ring itself sees, with a square
# wave at the slicer inputs so that every slicer decides cleanly.
proc clock_fixture {control} {
    global vdd
    set text [deck_head "nitideye ring search on the clock fixture"]
    append text [supplies]
    append text [code_sources band 5 0]
    append text [code_sources fine 8 128]
    append text "xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac vdd 0 bias\n"
    foreach name {ctle lim int buf inj} {
        append text "xload_$name ib_$name ib_$name 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    }
    append text "vlp lim_src_p 0 pulse({vdd-0.55} {vdd-0.25} 0.3n 100p 100p 0.7n 1.6n)\n"
    append text "vln lim_src_n 0 pulse({vdd-0.25} {vdd-0.55} 0.3n 100p 100p 0.7n 1.6n)\n"
    append text "rlp lim_src_p lim_p 500\nrln lim_src_n lim_n 500\n"
    append text "xring [code_nets band 5] [code_nets fine 8] ictl ck_p3 ck_p2 ck_p1 ck_p0"
    append text " ck_n3 ck_n2 ck_n1 ck_n0 ib_dac iscale vdd 0 ring\n"
    foreach stage {0 1 2 3} clock {ck0 ck45 ck90 ck135} complement {ck180 ck225 ck270 ck315} {
        append text "xck$stage ck_p$stage ck_n$stage $clock $complement vdd 0 clock_buffer\n"
    }
    foreach clock {ck0 ck90 ck180 ck270} name {d0 e0 d1 e1} {
        append text "xslicer_$name lim_p lim_n $clock $name ${name}b vdd 0 strongarm\n"
    }
    append text "* RING START\n.ic v(ck_p0)=$vdd v(ck_n0)=0\n"
    append text ".control\nset num_threads=1\n$control\n.endc\n.end\n"
    return $text
}

set cpu_start [children_cpu]

# PATTERN
set output [measure prbs7 --seed $prbs_seed --bits $total_bits]
if {![regexp {bits\s*=\s*([01]+)} $output -> prbs] || [string length $prbs] != $total_bits} {
    fail "prbs7 gave no pattern of $total_bits bits"
}

# Bench TX: 50 ohm a side, 100 ps edges, idle at the common mode until `start`, then the pads and channel
proc tx_bench {bits bit_time start} {
    global tx_swing tx_edge vdd
    set common [expr {$vdd - 0.4}]
    set amplitude [expr {$tx_swing / 2.0}]
    set points_p [format "0 %.6f" $common]
    set points_n [format "0 %.6f" $common]
    set previous 0.0
    set time $start
    foreach bit [split $bits ""] {
        set level [expr {$bit ? $amplitude : -$amplitude}]
        if {$level != $previous} {
            append points_p [format " %.6e %.6f %.6e %.6f" $time [expr {$common + $previous}] \
                [expr {$time + $tx_edge}] [expr {$common + $level}]]
            append points_n [format " %.6e %.6f %.6e %.6f" $time [expr {$common - $previous}] \
                [expr {$time + $tx_edge}] [expr {$common - $level}]]
            set previous $level
        }
        set time [expr {$time + $bit_time}]
    }
    return "* BENCH TX AND CHANNEL
vtxp tx_src_p 0 pwl($points_p)
vtxn tx_src_n 0 pwl($points_n)
rtxp tx_src_p bump_p 50
rtxn tx_src_n bump_n 50
cpad_tx_p bump_p 0 200f
cpad_tx_n bump_n 0 200f
xch bump_p bump_n pad_p pad_n channel
cpad_rx_p pad_p 0 200f
cpad_rx_n pad_n 0 200f
"
}

# BUMP TO SLICER
# Front end alone at the nominal rate, slicers in reset as its load
set front_bits 32
set front_start 1e-9
set front_stop [expr {$front_start + ($front_bits + 4) * $ui}]
set text [deck_head "nitideye front end through the channel"]
append text [supplies]
append text [tx_bench [string range $prbs 0 [expr {$front_bits - 1}]] $ui $front_start]
append text "xfe pad_p pad_n lim_p lim_n iref ib_dac vdd 0 front_end\n"
append text "xdac_load ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
foreach slicer {0 1 2 3} {
    append text "xslicer$slicer lim_p lim_n 0 q$slicer qb$slicer vdd 0 strongarm\n"
}
set front_wave [file join $work front_end.txt]

# The delay is taken at the first edge after a run of three equal bits, past the first eight bits.
set edge_bit 0
for {set bit 8} {$bit < $front_bits} {incr bit} {
    set level [string index $prbs [expr {$bit - 1}]]
    if {[string range $prbs [expr {$bit - 3}] [expr {$bit - 1}]] eq [string repeat $level 3]
        && [string index $prbs $bit] ne $level} {
        set edge_bit $bit
        break
    }
}
if {$edge_bit == 0} {
    fail "no edge after a run of three in the first $front_bits bits"
}
set edge_time [expr {$front_start + ($edge_bit - 0.5) * $ui}]
append text ".control
set num_threads=1
tran 10p $front_stop 0 20p
let bump = v(bump_p) - v(bump_n)
let slicer = v(lim_p) - v(lim_n)
meas tran t_bump when bump=0 cross=1 td=$edge_time
meas tran t_slicer when slicer=0 cross=1 td=$edge_time
set wr_singlescale
set wr_vecnames
wrdata $front_wave v(lim_p) v(lim_n)
.endc
.end
"
set values [figures [run_spice front_end $text]]
need $values {t_bump t_slicer} "front end"
set bump_to_slicer [expr {[dict get $values t_slicer] - [dict get $values t_bump]}]
set eye [figures [measure eye --wave $front_wave --pos v(lim_p) --neg v(lim_n) --ui_ps [expr {$ui * 1e12}] \
    --from_ps [expr {($front_start + 10 * $ui) * 1e12}] --to_ps [expr {($front_start + $front_bits * $ui) * 1e12}]]]
need $eye {eye_centre_ps eye_height_mv} "front-end eye"
set latency [expr {fmod([dict get $eye eye_centre_ps] * 1e-12 - $front_start + 10.0 * $ui, $ui)}]
set latency [expr {$latency + $ui * round(($bump_to_slicer + $ui / 2.0 - $latency) / $ui)}]

# RING CHARACTERISATION
# One ngspice session on the light fixture, so that the netlist is expanded once. The search
# runs in ngspice's own control language: the band is the largest whose frequency at mid fine
# code lies under the target, unless the next band up is nearer; the fine loop measures its own
# gain over 64 codes, sets the computed code and corrects it once.
proc set_code {prefix width variable} {
    global vdd
    set text "let rest = \$$variable\n"
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        append text "let bit = floor(rest / $weight)\nlet level = bit * $vdd\n"
        append text "alter v${prefix}$bit dc = \$&level\nlet rest = rest - $weight * bit\n"
    }
    return $text
}

# A short run reads the frequency before the stage bias nets have settled, about 1 to 2 %
# high at ss, which is close enough to choose the band. The fine code is set from long runs.
# These use the lane's own largest step (20 ps), because the simulated ring frequency moves by
# about 0.1 % between 10 and 20 ps steps, and the proportional path can pull only about 0.25 %.
proc frequency_run {label long} {
    global vdd
    set half [expr {$vdd / 2}]
    if {$long} {
        lassign {20p 12n 6 9} step stop first last
        if {$label eq "final"} {
            set stop 15n
        }
    } else {
        lassign {25p 6.5n 2 4} step stop first last
    }
    return "[set_code band 5 band][set_code fine 8 fine]tran $step $stop 0 $step
meas tran t_first when v(ck0)=$half rise=$first
meas tran t_last when v(ck0)=$half rise=$last
let frequency = [expr {$last - $first}] / (t_last - t_first)
set frequency = \"\$&frequency\"
echo \"sweep: $label band \$band fine \$fine frequency \$frequency\"
"
}

set snap_time 12e-9
set half [expr {$vdd / 2}]
set control "set target = $ring_target
set fine = 128
set low = 0
set high = 31
set frequency_low = 0
set frequency_high = 0
while \$low < \$high
let middle = floor((\$low + \$high + 1) / 2)
set band = \"\$&middle\"
[frequency_run search 0]if \$frequency <= \$target
set low = \$band
set frequency_low = \$frequency
else
let below = \$band - 1
set high = \"\$&below\"
set frequency_high = \$frequency
end
end
set band = \$low
if \$frequency_low < 1
[frequency_run band 0]set frequency_low = \$frequency
end
if \$band < 31
let nearer = abs(\$frequency_high - \$target) - abs(\$frequency_low - \$target)
if nearer < 0
let above = \$band + 1
set band = \"\$&above\"
end
end
[frequency_run fine 1]set frequency_band = \$frequency
set fine = 192
[frequency_run fine 1]let gain = (\$frequency - \$frequency_band) / 64
set gain = \"\$&gain\"
if \$gain <= 0
echo \"error: fine DAC gain is not positive\"
end
let code = floor(128 + (\$target - \$frequency_band) / \$gain + 0.5)
let code = max(0, min(255, code))
set fine = \"\$&code\"
[frequency_run fine 1]let code = floor(\$fine + (\$target - \$frequency) / \$gain + 0.5)
let code = max(0, min(255, code))
set fine = \"\$&code\"
[frequency_run final 1]echo \"ring_band_code = \$band\"
echo \"ring_fine_code = \$fine\"
echo \"ring_frequency = \$frequency\"
echo \"ring_fine_gain = \$gain\"
"
foreach net $snapshot_nets {
    append control "meas tran snap_[string map {. _} $net] find v($net) at=$snap_time\n"
}
append control "let tap = v(ck_p0) - v(ck_n0)
meas tran t_tap when tap=0 rise=1 td=$snap_time
meas tran t_clock when v(ck0)=$half rise=1 td=$snap_time
meas tran t_decision when v(d0)=$half cross=1 td=$snap_time
"
set log [run_spice ring [clock_fixture $control]]
foreach line [split $log "\n"] {
    if {[string match "sweep:*" $line]} {
        puts [string trim $line]
    }
}
set values [figures $log]
need $values [concat ring_band_code ring_fine_code ring_frequency ring_fine_gain t_tap t_clock t_decision \
    [lmap net $snapshot_nets {string cat snap_ [string map {. _} $net]}]] "ring characterisation"
set band [expr {int([dict get $values ring_band_code])}]
set fine [expr {int([dict get $values ring_fine_code])}]
set frequency [dict get $values ring_frequency]
set fine_gain [dict get $values ring_fine_gain]
set snapshot_ic ".ic"
foreach net $snapshot_nets {
    append snapshot_ic " v(xs.xsamp.$net)=[dict get $values snap_[string map {. _} $net]]"
}

# CLOCK DELAYS
# From the same run, with the buffers loaded by the slicers. The lane starts from the snapshot,
# so its first data clock comes where this run's came after the snapshot time.
set period [expr {1.0 / $frequency}]
set t_clock [dict get $values t_clock]
set t_tap [dict get $values t_tap]
set t_decision [dict get $values t_decision]
set clock_phase [expr {$t_clock - $snap_time}]
set buffer_delay [expr {fmod($t_clock - $t_tap + 10.0 * $period, $period)}]
set decided_clock [expr {$t_clock + floor(($t_decision - $t_clock) / $period) * $period}]
set slicer_delay [expr {$t_decision - $decided_clock}]

# TX START
# The centre of the first compared bit meets the first data clock after the idle time.
set data_clock [expr {$period / 2.0}]
set first_centre [expr {$clock_phase + $data_clock * ceil(($tx_idle + $preamble_bits * $ui_tx + $latency - $clock_phase) / $data_clock)}]
set tx_start [expr {$first_centre - $preamble_bits * $ui_tx - $latency}]

# LANE
# The run ends once the last compared bit has been read at dout: a word period and the retiming
# after it reached the slicer, plus the read delay. The flush bits behind it are still sent.
set last_centre [expr {$first_centre + ($compared_bits - 1) * $ui_tx}]
set stop [expr {min($tx_start + $total_bits * $ui_tx + $latency, $last_centre + 12 * $ui_tx + $dout_delay_ps * 1e-12 + 1e-9)}]
set text [deck_head "nitideye lane at $corner: PRBS7 through pads and channel"]
append text [supplies]
append text [tx_bench $prbs $ui_tx $tx_start]
append text "* CODES\n"
append text [code_sources band 5 $band]
append text [code_sources fine 8 $fine]
append text "vcdr cdr_src 0 dc {vdd}\nrcdr cdr_src cdr_en 1k\n"
append text "* SLICE\n"
append text "xs pad_p pad_n [code_nets band 5] [code_nets fine 8] cdr_en [code_nets dout 8] [code_nets eout 8]"
append text " clk_div4 iref vdd 0 rx_slice\n"
append text "* RING SNAPSHOT\n$snapshot_ic\n"
set lane_wave [file join $work lane.txt]
set dout_columns [lmap bit {0 1 2 3 4 5 6 7} {string cat "v(dout$bit)"}]
append text ".control
set num_threads=1
tran 10p $stop 0 20p
let integrator = v(xs.xfe.int_p) - v(xs.xfe.int_n)
meas tran offset_int find integrator at=0
set wr_singlescale
set wr_vecnames
wrdata $lane_wave v(xs.lim_p) v(xs.lim_n) v(xs.xsamp.ck0) v(clk_div4) [join $dout_columns { }] i(vslice)
.endc
.end
"
set values [figures [run_spice lane $text]]
need $values {offset_int} lane

# MEASURES
set from [expr {$first_centre - $ui_tx / 2.0}]
set to [expr {$from + $compared_bits * $ui_tx}]
set words [measure words --wave $lane_wave --clock v(clk_div4) --bits [join $dout_columns ,] \
    --threshold [expr {$vdd / 2}] --delay_ps $dout_delay_ps --to_ps [expr {$stop * 1e12 - $dout_delay_ps}]]
if {![regexp {bits\s*=\s*([01]+)} $words -> received]} {
    fail "no bits came out of dout"
}
set word_figures [figures $words]
need $word_figures {undecided_bits} words
set result [figures [measure compare --sent $prbs --received $received --preamble $preamble_bits \
    --align $align_bits --compare $compared_bits]]
need $result {bit_errors bits_compared align_offset} compare
set eye [figures [measure eye --wave $lane_wave --pos v(xs.lim_p) --neg v(xs.lim_n) \
    --ui_ps [expr {$ui_tx * 1e12}] --from_ps [expr {$from * 1e12}] --to_ps [expr {$to * 1e12}]]]
need $eye {eye_height_mv eye_width_ui eye_centre_ps} eye
set energy [figures [measure energy --wave $lane_wave --current i(vslice) --vdd $vdd \
    --from_ps [expr {$from * 1e12}] --to_ps [expr {$to * 1e12}] --bit_rate $bit_rate]]
need $energy {power_mw energy_pj_per_bit} energy
set phase [figures [measure phase --wave $lane_wave --clock v(xs.xsamp.ck0) --threshold [expr {$vdd / 2}] \
    --from_ps [expr {$from * 1e12}] --eye_centre_ps [dict get $eye eye_centre_ps] --ui_ps [expr {$ui_tx * 1e12}]]]
need $phase {start_phase_ui} phase

# FIGURES
set cpu [expr {[children_cpu] - $cpu_start}]
puts "ring_band_code = $band"
puts "ring_fine_code = $fine"
puts [format "ring_freq_mhz = %.3f" [expr {$frequency / 1e6}]]
puts [format "ring_fine_step_ppm = %.1f" [expr {$fine_gain / $frequency * 1e6}]]
puts [format "tap_to_decision_ps = %.1f" [expr {($buffer_delay + $slicer_delay) * 1e12}]]
puts [format "bump_to_slicer_ps = %.1f" [expr {$bump_to_slicer * 1e12}]]
puts [format "offset_int_mv = %.3f" [expr {[dict get $values offset_int] * 1e3}]]
puts "align_offset = [dict get $result align_offset]"
puts "undecided_bits = [dict get $word_figures undecided_bits]"
puts "bit_errors = [dict get $result bit_errors]"
puts "bits_compared = [dict get $result bits_compared]"
puts "eye_height_mv = [dict get $eye eye_height_mv]"
puts "eye_width_ui = [dict get $eye eye_width_ui]"
puts "start_phase_ui = [dict get $phase start_phase_ui]"
puts [format "eye_centre_ps = %.2f" [dict get $eye eye_centre_ps]]
puts [format "eye_from_ps = %.2f" [expr {$from * 1e12}]]
puts [format "eye_to_ps = %.2f" [expr {$to * 1e12}]]
puts [format "ui_tx_ps = %.4f" [expr {$ui_tx * 1e12}]]
puts "power_mw = [dict get $energy power_mw]"
puts "energy_pj_per_bit = [dict get $energy energy_pj_per_bit]"
puts [format "cpu_seconds = %.1f" $cpu]
