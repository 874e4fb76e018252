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
set tx_idle 2e-9                    ;# least idle time at the TX common mode before the first bit
set iref_bench 20e-6
set dout_delay_ps 2000.0             ;# dout is read this long after each clk_div4 rising edge

# Ring nets, inside the sampler, read at the snapshot and applied with .ic in the lane
set snapshot_nets {}
foreach stage {0 1 2 3} {
    lappend snapshot_nets ck_p$stage ck_n$stage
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
proc deck_head {title} {
    global header netlist levels
    set text "$title\n.include $header\n.include $netlist\n"
    foreach level $levels {
        append text ".include $level\n"
    }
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
# Bias and sampler alone, with a slow square wave at the slicer inputs so that every
# slicer decides cleanly. The loads on the ring are those of the slice.
proc clock_fixture {band fine stop extra_control} {
    set text [deck_head "nitideye ring and clock path at band $band fine $fine"]
    append text [supplies]
    append text [code_sources band 5 $band]
    append text [code_sources fine 8 $fine]
    append text "vcdr cdr_src 0 dc 0\nrcdr cdr_src cdr_en 1k\n"
    append text "xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac vdd 0 bias\n"
    foreach name {ctle lim int buf inj} {
        append text "xload_$name ib_$name 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    }
    append text "vlp lim_src_p 0 pulse({vdd-0.55} {vdd-0.25} 0.3n 100p 100p 1.6n 3.4n)\n"
    append text "vln lim_src_n 0 pulse({vdd-0.25} {vdd-0.55} 0.3n 100p 100p 1.6n 3.4n)\n"
    append text "rlp lim_src_p lim_p 500\nrln lim_src_n lim_n 500\n"
    append text "xsamp lim_p lim_n [code_nets band 5] [code_nets fine 8] cdr_en [code_nets dout 8]"
    append text " [code_nets eout 8] clk_div4 ib_dac vdd 0 sampler\n"
    append text "* START-UP KICK\n.ic v(xsamp.ck_p0)={vdd} v(xsamp.ck_n0)=0\n"
    append text ".control\nset num_threads=1\ntran 2p $stop\n$extra_control\n.endc\n.end\n"
    return $text
}

proc ring_frequency {band fine} {
    global vdd
    set control ""
    foreach edge {2 5} {
        append control "meas tran t_edge$edge when v(xsamp.ck0)=[expr {$vdd / 2}] rise=$edge\n"
    }
    set log [run_spice ring_b${band}_f$fine [clock_fixture $band $fine 7.5n $control]]
    set values [figures $log]
    need $values {t_edge2 t_edge5} "ring at band $band fine $fine"
    return [expr {3.0 / ([dict get $values t_edge5] - [dict get $values t_edge2])}]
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
set front_bits 48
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
tran 2p $front_stop 0 10p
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
    --from_ps [expr {($front_start + 16 * $ui) * 1e12}] --to_ps [expr {($front_start + $front_bits * $ui) * 1e12}]]]
need $eye {eye_centre_ps eye_height_mv} "front-end eye"
set latency [expr {fmod([dict get $eye eye_centre_ps] * 1e-12 - $front_start + 10.0 * $ui, $ui)}]
set latency [expr {$latency + $ui * round(($bump_to_slicer + $ui / 2.0 - $latency) / $ui)}]

# RING CHARACTERISATION

# Band search: the largest band whose frequency at mid fine code is under the target,
# then the next band up, keeping the nearer.
set low 0
set high 31
array set band_frequency {}
while {$low < $high} {
    set middle [expr {($low + $high + 1) / 2}]
    set band_frequency($middle) [ring_frequency $middle 128]
    if {$band_frequency($middle) <= $ring_target} {
        set low $middle
    } else {
        set high [expr {$middle - 1}]
    }
}
set band $low
if {![info exists band_frequency($band)]} {
    set band_frequency($band) [ring_frequency $band 128]
}
if {$band < 31} {
    set upper [expr {$band + 1}]
    if {![info exists band_frequency($upper)]} {
        set band_frequency($upper) [ring_frequency $upper 128]
    }
    if {abs($band_frequency($upper) - $ring_target) < abs($band_frequency($band) - $ring_target)} {
        set band $upper
    }
}
foreach code [lsort -integer [array names band_frequency]] {
    puts [format "ring sweep: band %2d fine 128 -> %.2f MHz" $code [expr {$band_frequency($code) / 1e6}]]
}

# Fine code: measure the gain over 64 codes, set the computed code, correct once
set frequency_mid $band_frequency($band)
set frequency_up [ring_frequency $band 192]
set fine_gain [expr {($frequency_up - $frequency_mid) / 64.0}]
if {$fine_gain <= 0} {
    fail "fine DAC gain is not positive at band $band"
}
set fine [expr {max(0, min(255, 128 + round(($ring_target - $frequency_mid) / $fine_gain)))}]
set frequency [ring_frequency $band $fine]
set fine [expr {max(0, min(255, $fine + round(($ring_target - $frequency) / $fine_gain)))}]
set frequency [ring_frequency $band $fine]
puts [format "ring sweep: band %2d fine 192 -> %.2f MHz" $band [expr {$frequency_up / 1e6}]]
puts [format "ring sweep: band %2d fine %3d -> %.2f MHz" $band $fine [expr {$frequency / 1e6}]]

# SNAPSHOT AND CLOCK DELAYS
set period [expr {1.0 / $frequency}]
set snap_time 6e-9
set half [expr {$vdd / 2}]
set control ""
foreach net $snapshot_nets {
    append control "meas tran snap_[string map {. _} $net] find v(xsamp.$net) at=$snap_time\n"
}
append control "let tap = v(xsamp.ck_p0) - v(xsamp.ck_n0)\n"
append control "meas tran t_tap when tap=0 rise=1 td=$snap_time\n"
append control "meas tran t_clock when v(xsamp.ck0)=$half rise=1 td=$snap_time\n"
append control "meas tran t_decision when v(xsamp.d0)=$half cross=1 td=$snap_time\n"
set log [run_spice snapshot [clock_fixture $band $fine [expr {$snap_time + 4.0 * $period}] $control]]
set values [figures $log]
need $values [concat [lmap net $snapshot_nets {string cat snap_ [string map {. _} $net]}] t_tap t_clock t_decision] snapshot
set clock_phase [expr {[dict get $values t_clock] - $snap_time}]
set t_clock [dict get $values t_clock]
set t_tap [dict get $values t_tap]
set t_decision [dict get $values t_decision]
set buffer_delay [expr {fmod($t_clock - $t_tap + 10.0 * $period, $period)}]
set decided_clock [expr {$t_clock + floor(($t_decision - $t_clock) / $period) * $period}]
set slicer_delay [expr {$t_decision - $decided_clock}]
set snapshot_ic ".ic"
foreach net $snapshot_nets {
    append snapshot_ic " v(xs.xsamp.$net)=[dict get $values snap_[string map {. _} $net]]"
}


# TX START
# The centre of the first compared bit meets the first data clock after the idle time.
set data_clock [expr {$period / 2.0}]
set first_centre [expr {$clock_phase + $data_clock * ceil(($tx_idle + $preamble_bits * $ui_tx + $latency - $clock_phase) / $data_clock)}]
set tx_start [expr {$first_centre - $preamble_bits * $ui_tx - $latency}]

# LANE
set stop [expr {$tx_start + $total_bits * $ui_tx + $latency}]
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
tran 2p $stop 0 10p
let integrator = v(xs.xfe.int_p) - v(xs.xfe.int_n)
meas tran offset_int find integrator at=0
set wr_singlescale
set wr_vecnames
wrdata $lane_wave v(xs.xfe.lim_p) v(xs.xfe.lim_n) v(xs.xsamp.ck0) v(clk_div4) [join $dout_columns { }] i(vslice)
.endc
.end
"
set values [figures [run_spice lane $text]]
need $values {offset_int} lane

# MEASURES
set from [expr {$first_centre - $ui_tx / 2.0}]
set to [expr {$from + $compared_bits * $ui_tx}]
set words [measure words --wave $lane_wave --clock v(clk_div4) --bits [join $dout_columns ,] \
    --threshold [expr {$vdd / 2}] --delay_ps $dout_delay_ps]
if {![regexp {bits\s*=\s*([01]+)} $words -> received]} {
    fail "no bits came out of dout"
}
set result [figures [measure compare --sent $prbs --received $received --preamble $preamble_bits \
    --align $align_bits --compare $compared_bits]]
need $result {bit_errors bits_compared align_offset} compare
set eye [figures [measure eye --wave $lane_wave --pos v(xs.xfe.lim_p) --neg v(xs.xfe.lim_n) \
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
