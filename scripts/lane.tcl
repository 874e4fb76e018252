set root [pwd]
set measure_tool [file join $root build bin nitideye_measure]
set model_tool [file join $root build bin nitideye_model]
set ami_check_tool [file join $root build bin nitideye_ami_check]
set ami_library [file join $root build ami nitideye_rx.so]
set ami_impulse [file join $root build ami_test impulse.csv]
set python [file join $root build venv bin python]

set mode [lindex $argv 0]
if {$mode ni {model lane}} {
    puts stderr "usage: tclsh scripts/lane.tcl model|lane"
    exit 2
}

# PARAMETERS
set bit_rate 1.5e9
set ui [expr {1.0 / $bit_rate}]
set ring_target [expr {$bit_rate / 2.0}]
set tx_fast 1e-3                    ;# TX bit rate over twice the ring's measured frequency
set late_start_ui 0.15              ;# sampling phase after the eye centre at the first preamble bit
set prbs_seed 0x5b
set preamble_bits 32
set align_bits 16
set compared_bits 127
set flush_bits 25
set total_bits [expr {$preamble_bits + $compared_bits + $flush_bits}]
set tx_swing 0.8                    ;# Vppd into 100 ohm
set tx_edge 100e-12
set idle_time 20e-9                 ;# TX at its common mode and cdr_en low from the lane's start
set idle_periods 10                 ;# ck0 periods timed at the end of the idle time
set iref_bench 20e-6
# On its regulator the ring creeps after the start kick while the damping capacitor charges. In
# windows of eight periods on the calibration's loads at one band it reads within 0.02 % of its
# frequency at 130 ns from 45, 55 and 40 ns on at tt, ss and ff, and the whole slice at ss still
# reads 0.03 % fast at 55 ns. The calibration's band steps start a creep of their own, and with
# 45 ns at tt its held vote steps moved by 0.1 % and the logic locked in another band, so the
# calibration keeps 55 ns at every corner. The snapshot holds the lock codes throughout, and at ff
# the whole slice reads within 0.02 % of its later frequency from 39 ns on, which is the spread of
# its windows with the slicers deciding on the idle line.
set settle_times {tt 55e-9 ss 55e-9 ff 55e-9}
set snapshot_settle_times {tt 55e-9 ss 55e-9 ff 40e-9}
# The ring starts from a level within vring at every corner. At vdd, above vring, the start
# perturbed the regulator's operating point and the ring crept for some 100 ns.
set ring_start_level 1.45
set lock_ppm {300 -300}

# NOISE AND JITTER
set pad_cap 200e-15
set noise_band {1e5 1e10}           ;# Hz, from above the offset loop's corner to the slicer's aperture
set nyquist 750e6
set slicer_noise 1e-3               ;# V rms at the slicer input, stated
set tx_rj 2e-12                     ;# s rms, stated for the bench TX
set tx_dj 30e-12                    ;# s pp dual-Dirac, stated for the bench TX, ISI excluded
set target_ber 1e-12
set jtol_mhz 10
set integrator_offset 3e-3          ;# V, 3 sigma input offset of the offset integrator
set slicer_hysteresis 2e-3          ;# V, the bound of row slicer_hysteresis, stated
set mismatch_table [file join $root doc mismatch.md]

proc fail {message} {
    puts stderr "$::mode: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run the bench through signoff (make lane, make model)"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]

# The run with the proportional path held off is a bench control for the design notes.
set cdr_on 1
if {[info exists env(NITIDEYE_CDR)] && $env(NITIDEYE_CDR) eq "off"} {
    set cdr_on 0
}

set inputs [list $header $netlist $measure_tool $model_tool $python \
    [file join $root scripts plant_fit.py] [file join $root tb lock.py] [file join $root scripts cpu_time.tcl]]
if {$mode eq "model"} {
    lappend inputs $ami_check_tool $ami_library $ami_impulse $mismatch_table \
        [file join $root scripts ring_jitter.tcl] [file join $root scripts ring_jitter.py]
}
foreach path $inputs {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
# A level that the sign-off netlist already defines (the drawn amp_chain) is not included again.
set handle [open $netlist]
set netlist_text [read $handle]
close $handle
set levels {}
foreach level {spice/amp_chain.spice spice/ring.spice spice/front_end.spice spice/sampler.spice
               spice/rx_slice.spice channel/channel.spice} {
    set cell [file rootname [file tail $level]]
    if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist_text]} {
        continue
    }
    set path [file join $root $level]
    if {![file exists $path]} {
        fail "missing $path"
    }
    lappend levels $path
}

# CPU TIME OF CHILDREN
source [file join $root scripts cpu_time.tcl]

set cpu_start [children_cpu]
set cpu_last $cpu_start
set cpu_steps {}
proc cpu_mark {name} {
    global cpu_last cpu_steps
    set now [children_cpu]
    lappend cpu_steps $name [expr {$now - $cpu_last}]
    set cpu_last $now
}

# NGSPICE
# At tt and ss every deck loosens the time-step error tolerance from 7 to 20, which cuts the time
# points by about a fifth. Against the default it moved ck0 edges by up to 19 ps and the slicer
# input by up to 19 mV over 30 ns at tt. At ff the decks keep the default, because there the
# longer steps cost the clock buffers' cross-coupled pair so many more Newton iterations a time
# point that the light fixture ran about a third slower and the slice's decks a tenth slower.
# Every deck of one corner shares the same numerics, which the ring's frequency depends on.
set trtols {tt 20 ss 20 ff 7}
if {![dict exists $settle_times $corner] || ![dict exists $snapshot_settle_times $corner]
        || ![dict exists $trtols $corner]} {
    fail "no settle time or time-step tolerance for corner $corner"
}
set settle_time [dict get $settle_times $corner]
set snapshot_settle [dict get $snapshot_settle_times $corner]
set trtol [dict get $trtols $corner]

# A deck that holds the signal detect starts its operating point with gmin stepping. At ss the
# first plain Newton step from zero overflowed the voltage coefficient of its res_xhigh_po bodies
# (an error line that ngspice recovers from, but that this script refuses).
# Transient decks solve with KLU, which ran the ff lane about a third faster than the default
# sparse solver. A deck that runs .noise passes solver "" because KLU gives wrong noise spectra.
# A run that stops at a time on the 10 ps grid, to which the PWL corners align its time points,
# can end with a time step too small at its last point, so such a stop is moved off the grid.
set grid_offset 5e-12
proc deck_head {title {options ""} {solver " klu"}} {
    global header netlist levels trtol
    set text "$title\n.include $header\n.include $netlist\n"
    foreach level $levels {
        append text ".include $level\n"
    }
    append text ".options trtol=$trtol$solver$options\n"
    return $text
}

# Runs one deck and returns its log; any error line, a missing output or a failed
# measure that the caller needs is a failed bench.
proc run_spice {name body} {
    start_spice $name $body
    return [finish_spice $name]
}

# A deck started here runs beside the script, one thread, until finish_spice waits for it.
proc start_spice {name body} {
    global work spice_runs
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    set spice_runs($name) [open |[list sh -c {exec ngspice -b "$1" > "$2" 2>&1} sh $deck $log]]
}

proc finish_spice {name} {
    global work spice_runs
    set log [file join $work $name.log]
    if {[catch {close $spice_runs($name)} message]} {
        fail "ngspice failed on $name: see $log"
    }
    unset spice_runs($name)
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
    cpu_mark $name
    return $text
}

# Reads `name = value` lines of a log or a tool's output into a dict.
proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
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

proc tool {program args} {
    if {[catch {exec $program {*}$args 2>@1} output]} {
        fail "[file tail $program] [lindex $args 0] failed: $output"
    }
    return $output
}

proc measure {args} {
    global measure_tool
    return [tool $measure_tool {*}$args]
}

# Logic levels that change at the given times with 50 ps edges, as the points of a PWL source.
# The first level holds from time 0.
proc logic_pwl {levels times {edge 50e-12}} {
    set previous [expr {[lindex $levels 0] ? $::vdd : 0}]
    set points "0 $previous"
    foreach level [lrange $levels 1 end] time [lrange $times 1 end] {
        set value [expr {$level ? $::vdd : 0}]
        if {$value != $previous} {
            append points [format " %.4e %g %.4e %g" $time $previous [expr {$time + $edge}] $value]
            set previous $value
        }
    }
    return "pwl($points)"
}

# Code levels, each through 1 kohm of driver resistance. A code given as a list of time and code
# pairs steps at those times, starting from time 0.
proc code_sources {prefix width code} {
    set text ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        if {[llength $code] == 1} {
            set level [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
            append text "v${prefix}$bit ${prefix}_src$bit 0 dc $level\n"
        } else {
            set levels [lmap {time step} $code {expr {($step >> $bit) & 1}}]
            set times [lmap {time step} $code {set time}]
            append text "v${prefix}$bit ${prefix}_src$bit 0 [logic_pwl $levels $times]\n"
        }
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

# Bias outputs that a fixture leaves unused, each into a diode as its block would be
proc bias_loads {names} {
    set text ""
    foreach name $names {
        append text "xload_$name ib_$name ib_$name 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    }
    return $text
}

# Square waves at the slicer inputs, unrelated to the ring, so that every slicer decides cleanly.
# Given a count of periods, they stop after it and hold lim_n above lim_p.
proc slicer_drive {{periods ""}} {
    return "vlp lim_src_p 0 pulse({vdd-0.55} {vdd-0.25} 0.3n 100p 100p 0.7n 1.6n $periods)
vln lim_src_n 0 pulse({vdd-0.25} {vdd-0.55} 0.3n 100p 100p 0.7n 1.6n $periods)
rlp lim_src_p lim_p 500
rln lim_src_n lim_n 500
"
}

# PATTERN
set output [measure prbs7 --seed $prbs_seed --bits $total_bits]
if {![regexp {bits\s*=\s*([01]+)} $output -> prbs] || [string length $prbs] != $total_bits} {
    fail "prbs7 gave no pattern of $total_bits bits"
}

# Bench TX: 50 ohm a side, 100 ps edges, idle at the common mode between segments, then the pads
# and channel. Each segment is {start bit_time bits back_to_idle}.
proc tx_bench {segments} {
    global tx_swing tx_edge vdd
    set common [expr {$vdd - 0.4}]
    set amplitude [expr {$tx_swing / 2.0}]
    set points_p [format "0 %.6f" $common]
    set points_n [format "0 %.6f" $common]
    set previous 0.0
    foreach segment $segments {
        lassign $segment start bit_time bits back_to_idle
        set time $start
        set levels [lmap bit [split $bits ""] {expr {$bit ? $amplitude : -$amplitude}}]
        if {$back_to_idle} {
            lappend levels 0.0
        }
        foreach level $levels {
            if {$level != $previous} {
                append points_p [format " %.6e %.6f %.6e %.6f" $time [expr {$common + $previous}] \
                    [expr {$time + $tx_edge}] [expr {$common + $level}]]
                append points_n [format " %.6e %.6f %.6e %.6f" $time [expr {$common - $previous}] \
                    [expr {$time + $tx_edge}] [expr {$common - $level}]]
                set previous $level
            }
            set time [expr {$time + $bit_time}]
        }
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

# RING ON THE LIGHT FIXTURE
# The band table runs beside the front end's decks, which do not depend on it.
# Bias, ring, clock buffers and slicers, which is all that the ring itself sees. One ngspice
# session holds every point so that the netlist is expanded once. Short runs read the frequency
# before the stage bias nets settle, about 1 to 2 % high at ss, which the settled calibration on the
# lane's loads removes; the relative table is what this fixture is for. Every run uses the lane's
# own largest step (20 ps), because the simulated ring frequency moves by about 0.1 % between
# 10 and 20 ps steps.
# Supplies, codes, the bias block and the square waves at the slicer inputs, which every ring
# fixture shares
proc fixture_supplies {band fine {drive_periods ""}} {
    set text [supplies]
    append text [code_sources band 5 $band]
    append text [code_sources fine 8 $fine]
    append text "xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac ib_sd vdd 0 bias\n"
    append text [bias_loads {ctle lim int buf inj sd}]
    append text [slicer_drive $drive_periods]
    return $text
}

# Ring, clock buffers and slicers, on nets named as in the sampler
proc clock_path {} {
    set text "xring [code_nets band 5] [code_nets fine 8] ictl ck_p3 ck_p2 ck_p1 ck_p0"
    append text " ck_n3 ck_n2 ck_n1 ck_n0 ib_dac iscale vring vdd 0 ring\n"
    foreach stage {0 1 2 3} clock {ck0 ck45 ck90 ck135} complement {ck180 ck225 ck270 ck315} {
        append text "xck$stage ck_p$stage ck_n$stage $clock $complement vdd 0 clock_buffer\n"
    }
    foreach clock {ck0 ck90 ck180 ck270} name {d0 e0 d1 e1} {
        append text "xs$name lim_p lim_n $clock $name ${name}b vdd 0 strongarm\n"
    }
    return $text
}

proc clock_fixture {control} {
    global ring_start_level
    set text [deck_head "nitideye ring table on the light fixture"]
    append text [fixture_supplies 0 128]
    append text [clock_path]
    append text "* RING START\n.ic v(ck_p0)=$ring_start_level v(ck_n0)=0\n"
    append text ".control\nset num_threads=1\n$control\n.endc\n.end\n"
    return $text
}

proc set_code {prefix width code} {
    set text ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {(($code >> $bit) & 1) ? $::vdd : 0}]
        append text "alter v${prefix}$bit dc = $level\n"
    }
    return $text
}

# On its regulator the ring runs some 4.5 % slow over the first 5 ns while vring recovers from the
# start, which put the predicted band three codes above the one that the logic locked in at tt.
# The band table is timed from 10 ns, within about 0.5 % of the settled ring, and the fine table,
# whose ratio the plant takes, from 18 ns.
proc frequency_point {label band fine long} {
    if {$long} {
        lassign {20p 26n 1 5 18n} step stop first last from
    } else {
        lassign {25p 18n 1 4 10n} step stop first last from
    }
    return "[set_code band 5 $band][set_code fine 8 $fine]tran $step $stop 0 $step
meas tran t_first when v(ck0)=$::half rise=$first td=$from
meas tran t_last when v(ck0)=$::half rise=$last td=$from
let frequency = [expr {$last - $first}] / (t_last - t_first)
echo \"$label band $band fine $fine frequency = \$&frequency\"
"
}

proc read_points {log label} {
    set points [dict create]
    foreach line [split $log "\n"] {
        if {[regexp "^$label band (\\d+) fine (\\d+) frequency = (\\S+)" $line -> band fine frequency]} {
            if {![string is double -strict $frequency] || $frequency <= 0} {
                fail "$label point at band $band fine $fine has no frequency"
            }
            dict set points [list $band $fine] $frequency
        }
    }
    return $points
}

# Band table at fine 128, every eighth code and both ends
set table_bands {0 8 16 24 31}
set control ""
foreach band $table_bands {
    append control [frequency_point band $band 128 0]
}
start_spice ring_bands [clock_fixture $control]

# FRONT END
# One isolated bit for the pulse response, then PRBS7 at the nominal rate, with the slicers in
# reset as the limiter's load.
set pulse_start 1e-9
set front_bits 48
set front_start [expr {$pulse_start + 20 * $ui}]
set front_stop [expr {$front_start + ($front_bits + 4) * $ui}]
set text [deck_head "nitideye front end through the channel" " noopiter"]
append text [supplies]
append text [tx_bench [list [list $pulse_start $ui 1 1] \
                           [list $front_start $ui [string range $prbs 0 [expr {$front_bits - 1}]] 0]]]
append text "xfe pad_p pad_n lim_p lim_n sd iref ib_dac vdd 0 front_end\n"
append text [bias_loads dac]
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
meas tran int_p find v(xfe.int_p) at=0
meas tran int_n find v(xfe.int_n) at=0
let pad = v(pad_p) - v(pad_n)
let ctle = v(xfe.ctle_p) - v(xfe.ctle_n)
let lim = v(lim_p) - v(lim_n)
set wr_singlescale
set wr_vecnames
wrdata $front_wave pad ctle lim v(lim_p) v(lim_n)
.endc
.end
"
set values [figures [run_spice front_end $text]]
need $values {t_bump t_slicer int_p int_n} "front end"
set bump_to_slicer [expr {[dict get $values t_slicer] - [dict get $values t_bump]}]
set integrator_p [dict get $values int_p]
set integrator_n [dict get $values int_n]
set eye [figures [measure eye --wave $front_wave --pos v(lim_p) --neg v(lim_n) --ui_ps [expr {$ui * 1e12}] \
    --from_ps [expr {($front_start + 10 * $ui) * 1e12}] --to_ps [expr {($front_start + $front_bits * $ui) * 1e12}]]]
need $eye {eye_centre_ps eye_height_mv} "front-end eye"

# Latency from the start edge of a TX bit to its eye centre at the slicer input
set latency [expr {fmod([dict get $eye eye_centre_ps] * 1e-12 - $front_start + 10.0 * $ui, $ui)}]
set latency [expr {$latency + $ui * round(($bump_to_slicer + $ui / 2.0 - $latency) / $ui)}]

# SIGNAL DETECT
# The drawn chain idles at the TX common mode behind the termination, as in the signal_detect
# bench, with the detector on its ctle nodes and 20 uA into its ibias. A current beside the CTLE's
# own sets the limiter input, after two operating points that measure the differential
# resistance it sees, so a level is the settled PRBS7 level there in Vppd, on the idle line's
# 20 mV of DC. One transient holds four reads: data at the lane's level starting on the idle line
# (assert time), the same data stopping (release time), then PRBS7 whose amplitude rises and
# falls exponentially between 20 and 200 mVppd over 1.33 us each way (assert and release levels).
# A ramp reads a level late by the detector's response near its threshold, so the assert level
# reads high and the release level low. Longer ramps read closer to the bench's bisected
# threshold and cost more. The ramps step at 120 ps, twice the bench's step, which in a trial at
# 60 ps moved the levels and the times by well under 1 %.
set sd_idle_offset 0.02
set sd_data_level 0.5
set sd_data_start 5e-9
set sd_release_wait 400e-9
set sd_ramp {0.02 0.2}
set sd_ramp_bits 2000
set sd_period [string range $prbs 0 126]

# Bits of the repeated PRBS7 period from a running position
proc sd_bits {position count} {
    global sd_period
    set bits ""
    for {set k 0} {$k < $count} {incr k} {
        append bits [string index $sd_period [expr {($position + $k) % 127}]]
    }
    return $bits
}

# Level at the limiter input as PWL points: the idle offset, and from each start a run of parts
# {bits amplitude_from amplitude_to} whose amplitude moves exponentially bit by bit
proc sd_level_pwl {offset segments} {
    global ui tx_edge
    set points [format "0 %.6f" $offset]
    set previous $offset
    foreach segment $segments {
        lassign $segment time parts
        foreach part $parts {
            lassign $part bits from to
            set count [string length $bits]
            for {set k 0} {$k < $count} {incr k} {
                set amplitude [expr {$from * pow($to / $from, double($k) / max($count - 1, 1))}]
                set level [expr {$offset + ([string index $bits $k] ? 0.5 : -0.5) * $amplitude}]
                if {$level != $previous} {
                    append points [format " %.6e %.6f %.6e %.6f" $time $previous [expr {$time + $tx_edge}] $level]
                    set previous $level
                }
                set time [expr {$time + $ui}]
            }
        }
        append points [format " %.6e %.6f %.6e %.6f" $time $previous [expr {$time + $tx_edge}] $offset]
        set previous $offset
    }
    return "pwl($points)"
}

set sd_data_stop [expr {$sd_data_start + 127 * $ui}]
set sd_up_start [expr {$sd_data_stop + $sd_release_wait}]
set sd_down_start [expr {$sd_up_start + $sd_ramp_bits * $ui}]
set sd_down_stop [expr {$sd_down_start + $sd_ramp_bits * $ui}]
lassign $sd_ramp sd_ramp_low sd_ramp_high
set segments [list [list $sd_data_start [list [list $sd_period $sd_data_level $sd_data_level]]] \
    [list $sd_up_start [list [list [sd_bits 0 $sd_ramp_bits] $sd_ramp_low $sd_ramp_high] \
                             [list [sd_bits $sd_ramp_bits $sd_ramp_bits] $sd_ramp_high $sd_ramp_low]]]]
set text [deck_head "nitideye signal detect levels and times on the chain's ctle nodes" " noopiter"]
append text "vdd vdd 0 dc {vdd}
ictle vdd bias_ctle 20u
rctle vdd bias_ctle 10meg
ilim vdd bias_lim 20u
rlim vdd bias_lim 10meg
iinj vdd bias_inj 20u
rinj vdd bias_inj 10meg
isd vdd bias_sd 20u
rsd vdd bias_sd 10meg
vcm cm 0 {vdd-0.4}
rsp cm in_p 50
rsn cm in_n 50
rterm in_p in_n 100
vctl_p ctl_p 0 {0.65*vdd}
vctl_n ctl_n 0 {0.65*vdd}
xamp in_p in_n lim_p lim_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd 0 amp_chain
clim_p lim_p 0 80f
clim_n lim_n 0 80f
xsd ctle_p ctle_n sd bias_sd vdd 0 signal_detect
* LEVEL
.param drive_on=0 calibrate=0 drive_ohm=1
vlevel level 0 [sd_level_pwl $sd_idle_offset $segments]
rlevel level 0 1meg
bdrive ctle_n ctle_p i = ({drive_on} * v(level) + {calibrate}) / {drive_ohm}
vdown down 0 pwl(0 0 [format %.6e $sd_down_start] 0 [format %.6e [expr {$sd_down_start + 10e-12}]] 1)
rdown down 0 1meg
"
# The run stops once sd has fallen on the falling amplitude, because nothing later is read.
set sd_reads [list sd_idle_v find "at=[format %.6e [expr {$sd_data_start - 1e-9}]]" \
    sd_t_assert when "rise=1 td=[format %.6e $sd_data_start]" \
    sd_t_release when "fall=1 td=[format %.6e $sd_data_stop]" \
    sd_t_up when "rise=1 td=[format %.6e $sd_up_start]" \
    sd_t_down when "fall=1 td=[format %.6e $sd_down_start]"]
set control ""
foreach {name kind where} $sd_reads {
    append control "let $name = -1\n"
    if {$kind eq "find"} {
        append control "meas tran $name find v(sd) $where\n"
    } else {
        append control "meas tran $name when v(sd)=\$&half $where\n"
    }
    append control "echo \"$name = \$&$name\"\n"
}
append text ".control
set num_threads=1
let half = 0
let zero = 0
let drive = 0
op
let half = v(vdd) / 2
let zero = v(ctle_p) - v(ctle_n)
alterparam calibrate = 1e-4
reset
op
let drive = (v(ctle_p) - v(ctle_n) - zero) / 1e-4
alterparam calibrate = 0
alterparam drive_on = 1
alterparam drive_ohm = \$&drive
reset
stop when v(down) > 0.5 when v(sd) < \$&half
tran 120p [format %.6e [expr {$sd_down_stop + 50e-9 + $grid_offset}]]
$control.endc
.end
"
start_spice signal_detect $text

# OFFSET LOOP
# The chain, offset_integrator and offset_buffer closed as in the loop bench. The AC run at the
# operating point on the idle line gives the closed loop's corner and the integrator's averaging
# pole, and the transient steps the input to a static level, the TX's constant bit at the pins
# (the channel's DC loss is left out because the limiter clips far below it). The injected
# offset is the move of the limiter input from 20 ns after the step on, and its drift is timed
# from 1.5 to 3 us, once the averaging network has charged. The operating point with the static
# input held gives the offset's end of range.
set loop_static [expr {-$tx_swing / 2.0}]
set loop_step 10e-9
set loop_reads {1.5e-6 3e-6}
set text [deck_head "nitideye offset loop drift on a static input" " noopiter"]
append text "vdd vdd 0 dc {vdd}
ictle vdd bias_ctle 20u
rctle vdd bias_ctle 10meg
ilim vdd bias_lim 20u
rlim vdd bias_lim 10meg
iinj vdd bias_inj 20u
rinj vdd bias_inj 10meg
iint vdd bias_int 20u
rint vdd bias_int 10meg
ibuf vdd bias_buf 20u
rbuf vdd bias_buf 10meg
vcm cm 0 {vdd-0.4}
vos_p src_p cm dc 0 ac 1 pwl(0 0 [format %.6e $loop_step] 0 [format %.6e [expr {$loop_step + $tx_edge}]] [format %.4f $loop_static])
eos_n src_n cm src_p cm -1
rsp src_p in_p 50
rsn src_n in_n 50
rterm in_p in_n 100
xamp in_p in_n lim_p lim_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd 0 amp_chain
xint lim_p lim_n int_p int_n bias_int vdd 0 offset_integrator
xbuf int_p int_n ctl_p ctl_n bias_buf vdd 0 offset_buffer
clim_p lim_p 0 80f
clim_n lim_n 0 80f
.nodeset v(int_p)=[format %.6f $integrator_p] v(int_n)=[format %.6f $integrator_n]
"
lassign $loop_reads loop_from loop_to
append text ".control
set num_threads=1
op
let loop_outside = (v(int_p) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(int_p) lt -0.05) + (v(int_n) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(int_n) lt -0.05)
let loop_outside = loop_outside + (v(ctl_p) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(ctl_p) lt -0.05) + (v(ctl_n) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(ctl_n) lt -0.05)
echo \"loop_outside_idle = \$&loop_outside\"
ac dec 20 100 1e8
let chain_db = db((v(lim_p) - v(lim_n)) / (v(in_p) - v(in_n)))
let averaging_db = db((v(xint.avg_p) - v(xint.avg_n)) / (v(lim_p) - v(lim_n)))
let loop_corner_hz = -1
let loop_average_hz = -1
meas ac loop_midband_db find chain_db at=10e6
let corner_edge_db = loop_midband_db - 3
meas ac loop_corner_hz when chain_db=corner_edge_db rise=1
meas ac loop_average_hz when averaging_db=-3 fall=1
echo \"loop_corner_hz = \$&loop_corner_hz\"
echo \"loop_average_hz = \$&loop_average_hz\"
tran 2n [format %.6e [expr {$loop_step + $loop_to + 0.1e-6}]] 0 2n
let limiter_input = v(ctle_p) - v(ctle_n)
let loop_start_v = -1e3
let loop_from_v = -1e3
let loop_to_v = -1e3
meas tran loop_start_v find limiter_input at=[format %.6e [expr {$loop_step + 20e-9}]]
meas tran loop_from_v find limiter_input at=[format %.6e [expr {$loop_step + $loop_from}]]
meas tran loop_to_v find limiter_input at=[format %.6e [expr {$loop_step + $loop_to}]]
echo \"loop_start_v = \$&loop_start_v\"
echo \"loop_from_v = \$&loop_from_v\"
echo \"loop_to_v = \$&loop_to_v\"
alter vos_p dc = [format %.4f $loop_static]
op
let loop_outside = (v(int_p) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(int_p) lt -0.05) + (v(int_n) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(int_n) lt -0.05)
let loop_outside = loop_outside + (v(ctl_p) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(ctl_p) lt -0.05) + (v(ctl_n) gt [format %.3f [expr {$vdd + 0.05}]]) + (v(ctl_n) lt -0.05)
echo \"loop_outside_static = \$&loop_outside\"
let loop_end_v = v(ctle_p) - v(ctle_n)
echo \"loop_end_v = \$&loop_end_v\"
.endc
.end
"
start_spice offset_loop $text

# LIMITER CURVE AND NOISE
# The chain swept at DC with the offset loop opened: the injector is held by the buffer at the
# integrator voltage of the operating point, so the loop does not cancel the swept input.
# In the model bench the same session runs .noise at that operating point. The loop stays open
# there, which only matters below its corner, under the band's start. The channel and bench TX are
# a matched passive source, so their noise is that of their 50 ohm a side, and the pads carry their
# 200 fF. The noise feeds only the statistical eye, which the lane leaves to the model bench.
# The lane keeps the default solver too, so that its sweep, and the plant fitted to it, are the
# model bench's.
set text [deck_head "nitideye limiter transfer curve" "" ""]
append text [supplies]
append text "xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac ib_sd vdd 0 bias\n"
append text [bias_loads {int dac sd}]
append text "vdm dm 0 dc 0 ac 1
btxp tx_p 0 v = {vdd} - 0.4 + v(dm) / 2
btxn tx_n 0 v = {vdd} - 0.4 - v(dm) / 2
rtxp tx_p in_p 50
rtxn tx_n in_n 50
cpad_p in_p 0 [format %g $pad_cap]
cpad_n in_n 0 [format %g $pad_cap]
xterm in_p in_n vdd 0 termination
xamp in_p in_n lim_p lim_n ctle_p ctle_n ctl_p ctl_n ib_ctle ib_lim ib_inj vdd 0 amp_chain
vintp int_p 0 dc [format %.6f $integrator_p]
vintn int_n 0 dc [format %.6f $integrator_n]
xbuf int_p int_n ctl_p ctl_n ib_buf vdd 0 offset_buffer
"
foreach slicer {0 1 2 3} {
    append text "xslicer$slicer lim_p lim_n 0 q$slicer qb$slicer vdd 0 strongarm\n"
}
set limiter_wave [file join $work limiter_dc.txt]
set noise_spectrum [file join $work noise_spectrum.txt]
lassign $noise_band band_low band_high
set sweep [format "dec 20 %g %g" $band_low $band_high]
append text ".control
set num_threads=1
dc vdm -1.6 1.6 0.08
let ctle = v(ctle_p) - v(ctle_n)
let lim = v(lim_p) - v(lim_n)
set wr_singlescale
set wr_vecnames
wrdata $limiter_wave ctle lim
"
if {$mode eq "model"} {
    append text "noise v(lim_p, lim_n) vdm $sweep
echo \"noise_total_slicer = \$&onoise_total\"
setplot noise1
wrdata $noise_spectrum onoise_spectrum
noise v(ctle_p, ctle_n) vdm $sweep
echo \"noise_total_ctle = \$&onoise_total\"
ac $sweep
let gain = mag(v(lim_p) - v(lim_n)) / mag(v(ctle_p) - v(ctle_n))
meas ac limiter_gain find gain at=[format %g $nyquist]
"
}
append text ".endc\n.end\n"
set limiter_log [run_spice limiter_dc $text]

# NOISE BUDGET
# Referred to the limiter input, where the plant's pulse lives, through the limiter's gain at the
# Nyquist frequency. ngspice's own band total must agree with the integral of the written spectrum.
# ngspice's .noise gives wrong spectra under KLU, so a run that used it is refused.
if {$mode eq "model"} {
    if {[regexp -nocase {using klu} $limiter_log]} {
        fail "the limiter deck ran on KLU, under which .noise is not trusted"
    }
    set values [figures $limiter_log]
    need $values {noise_total_slicer noise_total_ctle limiter_gain} "limiter noise"
    set limiter_gain [dict get $values limiter_gain]
    set noise_ctle [dict get $values noise_total_ctle]
    set noise [figures [tool $python [file join $root scripts noise_budget.py] --spectrum $noise_spectrum \
        --from_hz $band_low --to_hz $band_high --gain $limiter_gain --slicer_mv [expr {$slicer_noise * 1e3}]]]
    need $noise {noise_slicer_input_mv noise_chain_mv noise_slicer_mv noise_mv} "noise budget"
    set total_ngspice [expr {[dict get $values noise_total_slicer] * 1e3}]
    if {abs([dict get $noise noise_slicer_input_mv] - $total_ngspice) > 0.02 * $total_ngspice} {
        fail "the integrated spectrum gives [dict get $noise noise_slicer_input_mv] mV, ngspice $total_ngspice mV"
    }
    cpu_mark noise
}

# FRONT-END FIT
set front_fit [file join $work front_fit.txt]
set fit [figures [tool $python [file join $root scripts plant_fit.py] --tran $front_wave --dc $limiter_wave \
    --pulse_ps [expr {$pulse_start * 1e12}] --prbs_ps [expr {$front_start * 1e12}] --ui_ps [expr {$ui * 1e12}] \
    --bits $front_bits --out $front_fit]]
need $fit {ctle_fit_rms_mv limiter_fit_rms_mv pulse_peak_mv ctle_peaking_db} "front-end fit"
cpu_mark fit

set band_points [read_points [finish_spice ring_bands] band]
if {[dict size $band_points] != [llength $table_bands]} {
    fail "the band table has [dict size $band_points] of [llength $table_bands] points"
}

# Quadratic interpolation on the frequency's logarithm through the three nearest measured bands.
# Against a table of every fourth code it is within 0.2 % at tt, ss and ff, where linear
# interpolation was 0.9 % low.
proc band_table {points} {
    set known [lsort -integer [lmap key [dict keys $points] {lindex $key 0}]]
    set table {}
    for {set band 0} {$band < 32} {incr band} {
        set nearest [lrange [lsort -command [list apply {{band a b} {
            expr {abs($a - $band) - abs($b - $band)}
        }} $band] $known] 0 2]
        set sum 0.0
        foreach i $nearest {
            set weight 1.0
            foreach j $nearest {
                if {$j != $i} {
                    set weight [expr {$weight * double($band - $j) / ($i - $j)}]
                }
            }
            set sum [expr {$sum + $weight * log([dict get $points [list $i 128]])}]
        }
        lappend table [expr {exp($sum)}]
    }
    return $table
}
set light_table [band_table $band_points]

proc nearest_band {table target} {
    set best 0
    for {set band 1} {$band < 32} {incr band} {
        if {abs([lindex $table $band] - $target) < abs([lindex $table $best] - $target)} {
            set best $band
        }
    }
    return $best
}
set cal_band [nearest_band $light_table $ring_target]

# The ring's jitter decks run beside the rest of the characterisation. Only the model bench prints
# the jitter rows, so the lane runs none of them.
if {$mode eq "model"} {
    source [file join $root scripts ring_jitter.tcl]
    start_ring_jitter $cal_band 128
}

# Relative fine table at that band, in long runs, beside the calibration. The plant extends it
# along its end segments, and the fine DAC is linear within 0.3 % over the whole code range at ss.
set fine_codes {128 192}
set control ""
foreach fine $fine_codes {
    append control [frequency_point fine $cal_band $fine 1]
}
start_spice ring_fine [clock_fixture $control]

# SLICE'S LOADS
# Ring, clock buffers, slicers, both deserialisers, the divider and the bbpd, as in the sampler,
# with cdr_en high and the bbpd inputs from bench sources instead of the slicers. The band code
# may step, as code_sources takes it.
proc loaded_ring {band drive_periods votes} {
    set text [fixture_supplies $band 128 $drive_periods]
    append text "ven en_src 0 dc {vdd}\nren en_src cdr_en 1k\n"
    append text [clock_path]
    append text "xdiv ck0 clk_div2 clk_div4 vdd 0 divider
xdeven d0 e0 ck0 clk_div2 clk_div4 dout6 dout4 dout2 dout0 eout6 eout4 eout2 eout0 vdd 0 deserializer
xdodd d1 e1 ck180 clk_div2 clk_div4 dout7 dout5 dout3 dout1 eout7 eout5 eout3 eout1 vdd 0 deserializer
xpd vd0 ve0 vd1 ve1 ck0 cdr_en ictl iscale vring vdd 0 bbpd
$votes"
    return $text
}

# Delay from a ring tap crossing through the clock buffer to the slicer decision, from one tap
# crossing, the ck0 rise after it and one decision of d0, with the ring's period
proc tap_to_decision {t_tap t_clock t_decision period} {
    set buffer_delay [expr {fmod($t_clock - $t_tap + 10.0 * $period, $period)}]
    set decided_clock [expr {$t_clock + floor(($t_decision - $t_clock) / $period) * $period}]
    return [expr {$buffer_delay + $t_decision - $decided_clock}]
}

# CALIBRATION ON THE SLICE'S LOADS
# One settled run at fine 128 covers the predicted band and both its neighbours, so the band that
# the logic locks in is calibrated whichever of the three it is. It starts at the lower neighbour,
# steps to the predicted band for no vote, held late votes, a rest and held early votes, and ends
# at the upper neighbour. Held levels stand for alternating data: late has each edge sample equal to the
# bit after it (D0 1, E0 0, D1 0, E1 1), early equal to the bit before it (D0 1, E0 1, D1 0, E1 0).
# A held vote settles over about 4 ns, so each vote window opens 3 ns after the change. A band
# step settles far slower, because the band DAC's reference node and the stages' bias nets follow
# it, slowest at ss, so a neighbour's window opens 15 ns after its step (30 ns for the upper one).
# The slicer inputs toggle only over the first 10 ns, where the tap delay and the word launch are
# read, and hold still through every window, as in the lane's idle time. While they toggle, the
# ring's period beats with the square wave, and a window of a few periods reads it off by up to
# about 0.1 %. Each window times four periods, because the divider's load makes alternate periods
# unequal at some bands.
# The fine step is left to the light fixture, because a fine step on these loads overshoots by
# about 5 % and settles over some 20 ns at ss, while the light fixture's step from 128 to 192
# agreed with the settled one within 0.1 % there.
set vote_settle 3e-9
# A held late vote leaves a tail of about 0.1 % at ss on the regulator, which decays over some
# 10 ns, so the votes rest at none for 20 ns before the early window. Right after the late votes
# the ss early step read -0.21 % against +0.34 % late, and -0.33 % after a rest of 10 ns.
set vote_rest 20e-9
set band_settle 15e-9
# The upper neighbour's step comes as the held early votes end, and on the regulator the two
# together overshot the settled band by about 1.7 % at tt and decayed with a time constant of
# about 5 ns. After
# 15 ns that window read band 16 0.16 % fast, the band that the logic locked in, and the lane
# missed ring_model. Its window opens 30 ns after the step.
set high_settle 30e-9
set window 7e-9
set drive_periods 6
set early_reads {5e-9 25e-9}        ;# tap delay from its start, word launch over it
set cal_low [expr {max($cal_band - 1, 0)}]
set cal_high [expr {min($cal_band + 1, 31)}]

# Band steps and windows, each window as {name band opening}
set band_steps [list 0 $cal_low]
set windows {}
set opening $settle_time
if {$cal_low != $cal_band} {
    lappend windows [list low $cal_low $opening]
    set t_band [expr {$opening + $window}]
    lappend band_steps $t_band $cal_band
    set opening [expr {$t_band + $band_settle}]
}
# The vote edges lie off the band step's grid: at 84.0 ns, with the 55 ns settling, the deck at ss
# stopped with a time step too small on the edge of ve1.
set t_late [expr {$opening + $window + 0.37e-9}]
set t_rest [expr {$t_late + $vote_settle + $window}]
set t_early [expr {$t_rest + $vote_rest}]
set t_quiet [expr {$t_early + $vote_settle + $window}]
lappend windows [list none $cal_band $opening] [list late $cal_band [expr {$t_late + $vote_settle}]] \
    [list early $cal_band [expr {$t_early + $vote_settle}]]
set cal_stop $t_quiet
if {$cal_high != $cal_band} {
    lappend band_steps $t_quiet $cal_high
    lappend windows [list high $cal_high [expr {$t_quiet + $high_settle}]]
    set cal_stop [expr {$t_quiet + $high_settle + $window}]
}

# The votes change in 0.2 ns. With 50 ps edges the calibration deck at ss stopped with a time step
# too small on the edge of the held early votes; with 0.2 ns the held late step there read
# +0.439 % against +0.441 % with 50 ps edges and a shorter rest (scratch runs of that deck).
proc vote_source {name levels times} {
    return "v$name ${name}_src 0 [logic_pwl [list 0 {*}$levels] [list 0 {*}$times] 0.2e-9]\nr$name ${name}_src $name 1k\n"
}
set vote_times [list $t_late $t_rest $t_early $t_quiet]
set votes ""
append votes [vote_source vd0 {1 0 1 0} $vote_times]
append votes [vote_source ve0 {0 0 1 0} $vote_times]
append votes [vote_source vd1 {0 0 0 0} $vote_times]
append votes [vote_source ve1 {1 0 0 0} $vote_times]

set text [deck_head "nitideye ring calibration on the slice's loads"]
append text [loaded_ring $band_steps $drive_periods $votes]
append text "* RING START\n.ic v(ck_p0)=$ring_start_level v(ck_n0)=0\n"
set cal_wave [file join $work calibration.txt]
set control ""
foreach entry $windows {
    lassign $entry name band from
    append control "meas tran ${name}_first when v(ck0)=$half rise=1 td=[format %.4e $from]\n"
    append control "meas tran ${name}_last when v(ck0)=$half rise=5 td=[format %.4e $from]\n"
}
append control "let tap = v(ck_p0) - v(ck_n0)
meas tran t_tap when tap=0 rise=1 td=[lindex $early_reads 0]
meas tran t_clock when v(ck0)=$half rise=1 td=[lindex $early_reads 0]
meas tran t_decision when v(d0)=$half cross=1 td=[lindex $early_reads 0]
"
append text ".control
set num_threads=1
tran 10p [format %.5e [expr {$cal_stop + $grid_offset}]] 0 20p
$control
set wr_singlescale
set wr_vecnames
wrdata $cal_wave v(clk_div4) [join [lmap bit {0 1 2 3 4 5 6 7} {string cat v(dout$bit)}] { }] [join [lmap bit {0 1 2 3 4 5 6 7} {string cat v(eout$bit)}] { }]
.endc
.end
"
set values [figures [run_spice calibration $text]]
need $values [concat t_tap t_clock t_decision {*}[lmap entry $windows {
    list [lindex $entry 0]_first [lindex $entry 0]_last}]] calibration
set calibrated [dict create]
foreach entry $windows {
    lassign $entry name band
    set f_$name [expr {4.0 / ([dict get $values ${name}_last] - [dict get $values ${name}_first])}]
    if {$name in {low none high}} {
        dict set calibrated $band [set f_$name]
    }
}

# Tap to decision, with the buffers loaded by the slicers
set tap_delay [tap_to_decision [dict get $values t_tap] [dict get $values t_clock] \
    [dict get $values t_decision] [expr {1.0 / $f_none}]]
set vote_late_pct [expr {100.0 * ($f_late / $f_none - 1.0)}]
set vote_early_pct [expr {100.0 * ($f_early / $f_none - 1.0)}]
set vote_step_pct [expr {($vote_late_pct - $vote_early_pct) / 2.0}]

set fine_points [read_points [finish_spice ring_fine] fine]
set light_128 [dict get $fine_points [list $cal_band 128]]
set fine_ratio [lmap fine $fine_codes {expr {[dict get $fine_points [list $cal_band $fine]] / $light_128}}]
for {set i 1} {$i < [llength $fine_ratio]} {incr i} {
    if {[lindex $fine_ratio $i] <= [lindex $fine_ratio [expr {$i - 1}]]} {
        fail "the ring frequency does not rise with the fine code at band $cal_band: $fine_ratio"
    }
}

# Each band takes the settled frequency of the nearest calibrated band, scaled along the light
# table, so the three calibrated bands keep their own.
set ring_table {}
for {set band 0} {$band < 32} {incr band} {
    set nearest [expr {min(max($band, $cal_low), $cal_high)}]
    lappend ring_table [expr {[lindex $light_table $band] * [dict get $calibrated $nearest] \
        / [lindex $light_table $nearest]}]
}

# Word launch after a clk_div4 rising edge, the earliest change of any word bit
set word_columns [concat [lmap bit {0 1 2 3 4 5 6 7} {string cat v(dout$bit)}] \
                         [lmap bit {0 1 2 3 4 5 6 7} {string cat v(eout$bit)}]]
set launch [figures [measure words_timing --wave $cal_wave --clock v(clk_div4) --bits [join $word_columns ,] \
    --threshold $half --edge rising --from_ps [expr {[lindex $early_reads 0] * 1e12}] \
    --to_ps [expr {[lindex $early_reads 1] * 1e12}]]]
need $launch {word_hold_ns} "word launch"
set word_launch [expr {[dict get $launch word_hold_ns] * 1e-9}]

# DETECTOR AND DRIFT
set values [figures [finish_spice signal_detect]]
need $values {sd_idle_v sd_t_assert sd_t_release sd_t_up sd_t_down} "signal detect"
if {[dict get $values sd_idle_v] > $half} {
    fail "signal detect: sd is high on the idle line before any data, so no plant can be built"
}
set sd_t_assert [dict get $values sd_t_assert]
set sd_t_release [dict get $values sd_t_release]
set sd_t_up [dict get $values sd_t_up]
set sd_t_down [dict get $values sd_t_down]
if {$sd_t_assert < 0 || $sd_t_assert > $sd_data_stop} {
    fail "signal detect: sd never rose on data at [expr {$sd_data_level * 1e3}] mVppd"
}
if {$sd_t_release < 0 || $sd_t_release > $sd_up_start} {
    fail "signal detect: sd did not fall within [expr {$sd_release_wait * 1e9}] ns of the data stopping"
}
if {$sd_t_up < 0 || $sd_t_up > $sd_down_start} {
    fail "signal detect: sd never rose on an amplitude rising to [expr {$sd_ramp_high * 1e3}] mVppd"
}
if {$sd_t_down < 0 || $sd_t_down > $sd_down_stop} {
    fail "signal detect: sd never fell on an amplitude falling to [expr {$sd_ramp_low * 1e3}] mVppd"
}

# Amplitude of the bit in force at a time on a ramp
proc ramp_amplitude {time start from to} {
    global ui sd_ramp_bits
    set bit [expr {min(max(int(floor(($time - $start) / $ui)), 0), $sd_ramp_bits - 1)}]
    return [expr {$from * pow($to / $from, double($bit) / ($sd_ramp_bits - 1))}]
}
set sd_assert_level [ramp_amplitude $sd_t_up $sd_up_start $sd_ramp_low $sd_ramp_high]
set sd_release_level [ramp_amplitude $sd_t_down $sd_down_start $sd_ramp_high $sd_ramp_low]
set sd_assert_time [expr {$sd_t_assert - $sd_data_start}]
set sd_release_time [expr {$sd_t_release - $sd_data_stop}]

set values [figures [finish_spice offset_loop]]
need $values {loop_outside_idle loop_outside_static loop_corner_hz loop_average_hz loop_start_v loop_from_v
    loop_to_v loop_end_v} "offset loop"
foreach state {idle static} {
    if {[dict get $values loop_outside_$state] != 0} {
        fail "offset loop: a node of the integrator or buffer lies outside the rails at the $state operating point"
    }
}
foreach name {loop_corner_hz loop_average_hz} {
    if {[dict get $values $name] <= 0} {
        fail "offset loop: measure $name did not run"
    }
}
foreach name {loop_start_v loop_from_v loop_to_v} {
    if {[dict get $values $name] <= -1e3} {
        fail "offset loop: measure $name did not run"
    }
}
# Positive when the injected offset moves against the static input, as the loop's feedback must
set against [expr {$loop_static < 0 ? 1.0 : -1.0}]
set offset_drift [expr {$against * ([dict get $values loop_to_v] - [dict get $values loop_from_v]) \
    / ($loop_to - $loop_from)}]
set offset_range [expr {$against * ([dict get $values loop_end_v] - [dict get $values loop_start_v])}]
if {$offset_drift <= 0 || $offset_range <= 0} {
    fail "offset loop: the injected offset does not move against a static input (drift [expr {$offset_drift * 1e-3}] mV/us)"
}
set offset_corner [dict get $values loop_corner_hz]
set offset_average [dict get $values loop_average_hz]
set offset_at_gap [expr {min($offset_range, $offset_drift * 5e-6)}]

# PLANT FILE
set plant_file [file join $work plant.txt]
set handle [open $front_fit]
set fragment [read $handle]
close $handle
set handle [open $plant_file w]
# signoff heads each extracted cell of the netlist with "NAME, extracted by".
set extracted_cells [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted by} $netlist_text] {set cell}]
if {[llength $extracted_cells] > 0} {
    set sources "the drawn [join $extracted_cells { and }] extracted, the other cells schematic"
} else {
    set sources "every cell schematic"
}
puts $handle "# Written by scripts/lane.tcl at corner $corner from the netlists that signoff supplied ($sources)."
puts $handle "corner = $corner"
puts $handle [format "bit_time_ps = %.4f" [expr {$ui * 1e12}]]
puts -nonewline $handle $fragment
puts $handle [format "tap_to_decision_ps = %.2f" [expr {$tap_delay * 1e12}]]
puts $handle [format "bump_to_slicer_ps = %.2f" [expr {$bump_to_slicer * 1e12}]]
puts $handle "ring_band_mhz = [join [lmap frequency $ring_table {format %.4f [expr {$frequency / 1e6}]}] { }]"
puts $handle "ring_fine_codes = [join $fine_codes { }]"
puts $handle "ring_fine_ratio = [join [lmap ratio $fine_ratio {format %.6f $ratio}] { }]"
puts $handle [format "ring_vote_late_pct = %.4f" $vote_late_pct]
puts $handle [format "ring_vote_early_pct = %.4f" $vote_early_pct]
puts $handle [format "word_launch_ps = %.1f" [expr {$word_launch * 1e12}]]
puts $handle [format "integrator_mv = %.4f" [expr {($integrator_p - $integrator_n) * 1e3}]]
puts $handle [format "sd_assert_mvppd = %.2f" [expr {$sd_assert_level * 1e3}]]
puts $handle [format "sd_release_mvppd = %.2f" [expr {$sd_release_level * 1e3}]]
puts $handle [format "sd_assert_ns = %.2f" [expr {$sd_assert_time * 1e9}]]
puts $handle [format "sd_release_ns = %.2f" [expr {$sd_release_time * 1e9}]]
puts $handle [format "offset_drift_mv_per_us = %.4f" [expr {$offset_drift * 1e-3}]]
puts $handle [format "offset_range_mv = %.3f" [expr {$offset_range * 1e3}]]
puts $handle [format "offset_corner_hz = %.5g" $offset_corner]
puts $handle [format "offset_average_hz = %.5g" $offset_average]
close $handle

# LOGIC ON THE MODEL
# From reset at both offsets; lock is the sequencer's locked status followed by error-free words.
# The +300 ppm run goes on through 5 us of static input to its relock. The other offset runs
# beside it, one thread each, so the relock costs the bench no wall time. The lane needs only the
# codes of the +300 ppm lock, so it runs that alone and without the relock.
set lock_times {}
set relock_ppm [lindex $lock_ppm 0]
if {$mode ne "model"} {
    set lock_ppm [list $relock_ppm]
}
foreach ppm $lock_ppm {
    set command [list $python [file join $root tb lock.py] --plant $plant_file --ppm $ppm \
        --work [file join $work lock_$ppm]]
    if {$ppm == $relock_ppm && $mode eq "model"} {
        lappend command --relock
    }
    set lock_pipes($ppm) [open |[list {*}$command 2>@1]]
}
foreach ppm $lock_ppm {
    set output [read $lock_pipes($ppm)]
    if {[catch {close $lock_pipes($ppm)} message]} {
        fail "lock.py at $ppm ppm failed: $output $message"
    }
    set result [figures $output]
    need $result {lock_time_us lock_band lock_fine locked} "logic on the model at $ppm ppm"
    dict set locks $ppm $result
    lappend lock_times [dict get $result lock_time_us]
}
if {$mode eq "model"} {
    need [dict get $locks $relock_ppm] {relock_time_us relock_loss_code} "relock on the model"
    set relock [dict get $locks $relock_ppm]
}
cpu_mark logic
set lock_time [tcl::mathfunc::max {*}$lock_times]
set lock_band [expr {int([dict get $locks 300 lock_band])}]
set lock_fine [expr {int([dict get $locks 300 lock_fine])}]

# RING JITTER
# Behind the loop's small-signal error transfer at the lock codes. A loop that never locked has no
# transfer to stand behind: with the bbpd's votes swapped the table read 125 at 0.3 MHz, and the
# statistical eye on the 2 ns of jitter that followed took over 600 CPU s. Its ring jitter and the
# estimates on it are then left out, so their rows are not measured. The lane leaves them to the
# model bench.
set tracking [expr {$mode eq "model" && [dict get $locks 300 locked] == 1}]
if {$tracking} {
    set transfer_table [file join $work jitter_transfer.csv]
    set transfer [figures [tool $model_tool jitter_transfer --plant $plant_file --band $lock_band \
        --fine $lock_fine --table $transfer_table]]
    need $transfer {transfer_points transfer_bits} "jitter transfer"
    cpu_mark jitter_transfer
    set ring_jitter [finish_ring_jitter $transfer_table]
    need $ring_jitter {ring_rj_ps ring_supply_jitter_ps ring_period_jitter_fs ring_diffusion_s ring_noise_density
        supply_sensitivity_pct psrr_1mhz_db psrr_10mhz_db psrr_100mhz_db loop_bandwidth_mhz} "ring jitter"
    set ring_rj [expr {[dict get $ring_jitter ring_rj_ps] * 1e-12}]
    set ring_supply_rj [expr {[dict get $ring_jitter ring_supply_jitter_ps] * 1e-12}]
    cpu_mark ring_jitter
} elseif {$mode eq "model"} {
    finish_spice jitter_tran
    finish_spice jitter_supply
    cpu_mark ring_jitter
}

# SLICER THRESHOLD
# The raw slicer offset at 3 sigma of the mismatch sweep, which runs at ss and ff (tt takes the
# larger), plus half the hysteresis bound, referred to the limiter input through the same gain as
# the noise. It enters the statistical eye as a bounded threshold, not as noise.
if {$mode eq "model"} {
    source [file join $root scripts ami_file.tcl]
    if {[catch {
        ami_file::slicer_sigma [ami_file::mismatch_rows $mismatch_table [list "slicer offset, sigma"]] \
            $mismatch_table $corner
    } found]} {
        fail $found
    }
    set slicer_sigma [expr {[lindex $found 0] * 1e-3}]
    set threshold_bound [expr {(3.0 * $slicer_sigma + 0.5 * $slicer_hysteresis) / $limiter_gain}]
}

# STATISTICAL EYE AND JITTER TOLERANCE
# At the plant's pulse with the noise above, the simulated ring jitter, its supply share and the
# stated TX jitter, from the lock codes at +300 ppm
if {$tracking} {
    set rj [expr {sqrt($ring_rj ** 2 + $ring_supply_rj ** 2 + $tx_rj ** 2)}]
    set jitter [list --noise_mv [dict get $noise noise_mv] --rj_ps [format %.4f [expr {$rj * 1e12}]] \
        --dj_ps [format %.4f [expr {$tx_dj * 1e12}]] --threshold_mv [format %.4f [expr {$threshold_bound * 1e3}]] \
        --ber [format %g $target_ber]]
    set stat [figures [tool $model_tool stat_eye --plant $plant_file {*}$jitter \
        --bathtub [file join $work stat_bathtub.csv] --contour [file join $work stat_contour.csv]]]
    need $stat {stat_eye_height_mv stat_eye_width_ui ber_log10 centre_ps} "statistical eye"
    cpu_mark stat_eye
}

if {$mode eq "model"} {
    if {$tracking} {
        set tolerance [figures [tool $model_tool jtol --plant $plant_file {*}$jitter --band $lock_band \
            --fine $lock_fine --mhz $jtol_mhz]]
        need $tolerance {jtol_uipp jtol_capped} "jitter tolerance at $jtol_mhz MHz"
        cpu_mark jtol
    }

    # Crossings of the limited output with data present and the integrator at its input offset
    set shift [figures [tool $model_tool edge_shift --plant $plant_file \
        --offset_mv [format %g [expr {$integrator_offset * 1e3}]]]]
    need $shift {edge_shift_ui edge_correction_mv} "edge shift"

    # The shipped package loaded as a channel tool loads it, Init's eye against GetWave's
    set ami [figures [tool $ami_check_tool --library $ami_library --plant $plant_file --impulse $ami_impulse]]
    need $ami {ami_init_eye_mv ami_getwave_eye_mv ami_eye_error_pct} "AMI consistency"
    cpu_mark model_checks
}

proc model_figures {} {
    global lock_time locks relock vote_step_pct vote_late_pct vote_early_pct ring_table cal_band f_none fine_ratio \
        fit latency bump_to_slicer integrator_p integrator_n word_launch lock_band lock_fine \
        noise noise_ctle limiter_gain ring_rj ring_supply_rj ring_jitter tx_rj rj tx_dj stat tolerance jtol_mhz mode shift ami \
        slicer_sigma slicer_hysteresis threshold_bound tracking \
        calibrated cal_low cal_high sd_assert_level sd_release_level sd_assert_time sd_release_time \
        offset_drift offset_range offset_at_gap offset_corner offset_average
    # The lane runs the +300 ppm lock alone, so the lock times are the model bench's figures.
    if {$mode eq "model"} {
        puts [format "lock_time_us = %.3f" $lock_time]
        puts [format "relock_time_us = %.3f" [dict get $relock relock_time_us]]
        puts "relock_loss_code = [dict get $relock relock_loss_code]"
        foreach ppm {300 -300} label {p300 m300} {
            puts [format "lock_time_${label}_us = %.3f" [dict get $locks $ppm lock_time_us]]
            puts "locked_$label = [dict get $locks $ppm locked]"
        }
    }
    puts "lock_band = $lock_band"
    puts "lock_fine = $lock_fine"
    puts [format "vote_step_pct = %.4f" $vote_step_pct]
    puts [format "vote_late_pct = %.4f" $vote_late_pct]
    puts [format "vote_early_pct = %.4f" $vote_early_pct]
    # Late step over the size of the early one; a zero early step has no ratio and leaves the row unmeasured
    if {$vote_early_pct != 0.0} {
        puts [format "vote_step_balance = %.4f" [expr {$vote_late_pct / abs($vote_early_pct)}]]
    }
    puts "calibration_band = $cal_band"
    puts [format "calibration_freq_mhz = %.3f" [expr {$f_none / 1e6}]]
    puts "calibration_band_below = $cal_low"
    puts [format "calibration_below_mhz = %.3f" [expr {[dict get $calibrated $cal_low] / 1e6}]]
    puts "calibration_band_above = $cal_high"
    puts [format "calibration_above_mhz = %.3f" [expr {[dict get $calibrated $cal_high] / 1e6}]]
    puts [format "fine_step_ppm = %.1f" [expr {([lindex $fine_ratio end] - 1.0) / 64.0 * 1e6}]]
    puts [format "band_low_mhz = %.2f" [expr {[lindex $ring_table 0] / 1e6}]]
    puts [format "band_high_mhz = %.2f" [expr {[lindex $ring_table 31] / 1e6}]]
    foreach name {ctle_fit_rms_mv limiter_fit_rms_mv pulse_peak_mv ctle_peaking_db} {
        puts "$name = [dict get $fit $name]"
    }
    puts [format "bump_to_slicer_ps = %.1f" [expr {$bump_to_slicer * 1e12}]]
    puts [format "slicer_latency_ps = %.1f" [expr {$latency * 1e12}]]
    puts [format "integrator_mv = %.3f" [expr {($integrator_p - $integrator_n) * 1e3}]]
    puts [format "word_launch_ps = %.1f" [expr {$word_launch * 1e12}]]
    puts [format "sd_assert_mvppd = %.2f" [expr {$sd_assert_level * 1e3}]]
    puts [format "sd_release_mvppd = %.2f" [expr {$sd_release_level * 1e3}]]
    puts [format "sd_assert_ns = %.2f" [expr {$sd_assert_time * 1e9}]]
    puts [format "sd_release_ns = %.2f" [expr {$sd_release_time * 1e9}]]
    puts [format "offset_drift_mv_per_us = %.4f" [expr {$offset_drift * 1e-3}]]
    puts [format "offset_range_mv = %.3f" [expr {$offset_range * 1e3}]]
    puts [format "offset_at_gap_mv = %.3f" [expr {$offset_at_gap * 1e3}]]
    puts [format "offset_corner_hz = %.5g" $offset_corner]
    puts [format "offset_average_hz = %.5g" $offset_average]
    if {$mode eq "model"} {
        foreach name {noise_mv noise_chain_mv noise_slicer_mv noise_slicer_input_mv} {
            puts [format "%s = %.4f" $name [dict get $noise $name]]
        }
        puts [format "noise_ctle_mv = %.4f" [expr {$noise_ctle * 1e3}]]
        puts [format "limiter_gain = %.4f" $limiter_gain]
    }
    if {$tracking} {
        puts [format "ring_rj_ps = %.3f" [expr {$ring_rj * 1e12}]]
        puts [format "ring_supply_jitter_ps = %.3f" [expr {$ring_supply_rj * 1e12}]]
        foreach name {ring_period_jitter_fs ring_diffusion_s ring_noise_density supply_sensitivity_pct
                      psrr_1mhz_db psrr_10mhz_db psrr_100mhz_db loop_bandwidth_mhz} {
            puts "$name = [dict get $ring_jitter $name]"
        }
        # The ring's random jitter as the AMI package declares it, device and supply shares together
        puts [format "rj_ring_ps = %.3f" [expr {hypot($ring_rj, $ring_supply_rj) * 1e12}]]
        puts [format "rj_ps = %.2f" [expr {$rj * 1e12}]]
    }
    if {$mode eq "model"} {
        puts [format "rj_tx_ps = %.2f" [expr {$tx_rj * 1e12}]]
        puts [format "dj_ps = %.2f" [expr {$tx_dj * 1e12}]]
        puts [format "slicer_offset_sigma_mv = %.3f" [expr {$slicer_sigma * 1e3}]]
        puts [format "slicer_hysteresis_bound_mv = %.3f" [expr {$slicer_hysteresis * 1e3}]]
        puts [format "threshold_bound_mv = %.4f" [expr {$threshold_bound * 1e3}]]
    }
    if {$tracking} {
        foreach name {stat_eye_height_mv stat_eye_width_ui ber_log10} {
            puts "$name = [dict get $stat $name]"
        }
        puts "stat_centre_ps = [dict get $stat centre_ps]"
    }
    if {$mode eq "model"} {
        if {$tracking} {
            puts "jtol_${jtol_mhz}mhz_uipp = [dict get $tolerance jtol_uipp]"
            puts "jtol_${jtol_mhz}mhz_capped = [dict get $tolerance jtol_capped]"
        }
        puts "edge_shift_ui = [dict get $shift edge_shift_ui]"
        puts "edge_correction_mv = [dict get $shift edge_correction_mv]"
        foreach name {ami_eye_error_pct ami_init_eye_mv ami_getwave_eye_mv} {
            puts "$name = [dict get $ami $name]"
        }
    }
}

proc cpu_figures {} {
    global cpu_steps cpu_start
    foreach {name seconds} $cpu_steps {
        puts [format "cpu_%s_seconds = %.1f" $name $seconds]
    }
    puts [format "cpu_seconds = %.1f" [expr {[children_cpu] - $cpu_start}]]
}

if {$mode eq "model"} {
    model_figures
    cpu_figures
    exit 0
}

# RING SNAPSHOT AT THE LOGIC'S CODES
# A settled run of the lane's own circuit and numerics: the whole slice with the bench TX idle at
# its common mode, cdr_en low, the lock codes and the integrator at its operating point. Its ring
# frequency sets the TX rate, and the lane restarts from every ring net at the snapshot time. The
# stage bias nets, the regulator's nets and the DACs' nets settle over about five periods, so they
# are part of the snapshot.
proc cell_nets {cell} {
    set handle [open [file join $::root build xschem $cell.spice]]
    set text [read $handle]
    close $handle
    set nets {}
    set ports {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> names]} {
            set ports $names
        } elseif {[regexp -nocase {^x\S+\s+(.*)$} $line -> fields]} {
            # A device's nets stand before its model name.
            foreach net $fields {
                if {[string match sky130_* $net] || [string first = $net] >= 0} {
                    break
                }
                if {$net ni $ports && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    if {$ports eq "" || $nets eq ""} {
        fail "no internal nets found in the $cell netlist"
    }
    return $nets
}
# The stages' shared start net, the regulated supply and the DACs' scaled reference line are part
# of the ring too.
set snapshot_nets {ictl vring iscale xring.start}
set stage_nets [cell_nets ring_stage]
foreach stage {0 1 2 3} {
    lappend snapshot_nets ck_p$stage ck_n$stage
    foreach net $stage_nets {
        lappend snapshot_nets xring.xstage$stage.$net
    }
}
foreach net [cell_nets ring_regulator] {
    lappend snapshot_nets xring.xreg.$net
}
foreach cell {band_dac fine_dac} instance {xband xfine} {
    foreach net [cell_nets $cell] {
        lappend snapshot_nets xring.$instance.$net
    }
}

# Bench TX and channel, lock codes, cdr_en and the slice, which the snapshot and the lane share
proc lane_circuit {segments cdr} {
    global lock_band lock_fine
    set text [supplies]
    append text [tx_bench $segments]
    append text "* CODES\n"
    append text [code_sources band 5 $lock_band]
    append text [code_sources fine 8 $lock_fine]
    append text "vcdr cdr_src 0 $cdr\nrcdr cdr_src cdr_en 1k\n"
    append text "* SLICE\n"
    append text "xs pad_p pad_n [code_nets band 5] [code_nets fine 8] cdr_en [code_nets dout 8] [code_nets eout 8]"
    append text " clk_div4 sd iref vdd 0 rx_slice\n"
    return $text
}
set integrator_ic "v(xs.xfe.int_p)=$integrator_p v(xs.xfe.int_n)=$integrator_n"

# With the TX idle the slicers decide on a near-zero input, and the deserialisers' activity that
# follows moves single periods by a few hundredths of a percent, so the ring is timed over as many
# periods as in the lane's idle time.
set snap_time [expr {$snapshot_settle + ($idle_periods + 1) / $ring_target}]
set text [deck_head "nitideye ring snapshot in the lane's circuit" " noopiter"]
append text [lane_circuit {} "dc 0"]
# With the ring started at vdd, above vring, the whole slice's operating point failed at ff after
# gmin and source stepping, and its transient operating point ran for over 20 CPU minutes.
append text "* RING START AND INTEGRATOR\n.ic v(xs.xsamp.ck_p0)=$ring_start_level v(xs.xsamp.ck_n0)=0 $integrator_ic\n"
append text ".nodeset v(xs.xsamp.vring)=1.5\n"
set control ""
foreach net $snapshot_nets {
    append control "meas tran snap_[string map {. _} $net] find v(xs.xsamp.$net) at=$snap_time\n"
}
append control "meas tran t_first when v(xs.xsamp.ck0)=$half rise=1 td=$snapshot_settle
meas tran t_last when v(xs.xsamp.ck0)=$half rise=[expr {$idle_periods + 1}] td=$snapshot_settle
"
append text ".save v(xs.xsamp.ck0) [join [lmap net $snapshot_nets {string cat v(xs.xsamp.$net)}] { }]\n"
append text ".control\nset num_threads=1\ntran 10p [format %.5e [expr {$snap_time + 0.5e-9 + $grid_offset}]] 0 20p\n$control.endc\n.end\n"
set values [figures [run_spice snapshot $text]]
need $values [concat t_first t_last \
    [lmap net $snapshot_nets {string cat snap_ [string map {. _} $net]}]] "ring snapshot"
set frequency [expr {$idle_periods / ([dict get $values t_last] - [dict get $values t_first])}]
set snapshot_ic ".ic"
foreach net $snapshot_nets {
    append snapshot_ic " v(xs.xsamp.$net)=[dict get $values snap_[string map {. _} $net]]"
}
append snapshot_ic " $integrator_ic"

if {$cdr_on} {
    set cdr_source [logic_pwl {0 1} [list 0 $idle_time]]
} else {
    set cdr_source "dc 0"
}

# IDLE TIME FROM THE SNAPSHOT
# The lane's own deck up to the end of its idle time: the snapshot's restart, the TX at its common
# mode and cdr_en as in the lane. Up to there the lane repeats this run, so the TX rate and the
# clock phase are taken from the ring that the lane will time. On the regulator the restarted
# ring ran 0.035 % below the snapshot's own ring at ss from its first period on, in a run whose
# slicers decided on the idle input in another order, and the lane missed lane_tx_gap at ss.
# The lane times the same ck0 rises from the same start.
set idle_from [expr {$idle_time - ($idle_periods + 1) / $frequency}]
set text [deck_head "nitideye lane's idle time, restarted from the ring snapshot" " noopiter"]
append text [lane_circuit {} $cdr_source]
append text "* RING SNAPSHOT AND INTEGRATOR\n$snapshot_ic\n"
append text ".save v(xs.xsamp.ck0)
.control
set num_threads=1
tran 10p [format %.5e [expr {$idle_time + 1e-9 + $grid_offset}]] 0 20p
meas tran idle_first when v(xs.xsamp.ck0)=$half rise=1 td=[format %.6e $idle_from]
meas tran idle_last when v(xs.xsamp.ck0)=$half rise=[expr {$idle_periods + 1}] td=[format %.6e $idle_from]
.endc
.end
"
set idle_values [figures [run_spice idle $text]]
need $idle_values {idle_first idle_last} "idle run"
set snapshot_frequency $frequency
set frequency [expr {$idle_periods / ([dict get $idle_values idle_last] - [dict get $idle_values idle_first])}]
set period [expr {1.0 / $frequency}]

# TX RATE AND START
# The TX runs a known step faster than the ring. It idles at its common mode with cdr_en low
# while the lane times its own ring over the last periods of the idle time, and cdr_en rises at
# the end of it, before the first bit leaves the TX. The centre of the first preamble bit reaches
# the slicer a set fraction of a UI before a data clock, so the clock recovery must pull in. The
# data clocks come every half period from the idle run's last timed ck0 rise.
set ui_tx [expr {1.0 / (2.0 * $frequency * (1.0 + $tx_fast))}]
set data_clock [expr {$period / 2.0}]
set clock_phase [dict get $idle_values idle_last]
set first_clock [expr {$clock_phase + $data_clock * ceil(($idle_time + $latency + $late_start_ui * $ui_tx - $clock_phase) / $data_clock)}]
set preamble_centre [expr {$first_clock - $late_start_ui * $ui_tx}]
set tx_start [expr {$preamble_centre - $latency}]
set first_centre [expr {$preamble_centre + $preamble_bits * $ui_tx}]
set last_centre [expr {$first_centre + ($compared_bits - 1) * $ui_tx}]

# LANE
# The run ends once the last compared bit has been read at dout: a word period and the retiming
# after it reached the slicer, then the capture edge half a word period after a rising edge. The
# flush bits behind it are still sent. The tap and d0 are kept for the delay from a ring tap to
# the decision, read once the data has reached the slicers.
set word_period [expr {4.0 * $period}]
set capture_delay [expr {$word_period / 2.0}]
set stop [expr {min($tx_start + $total_bits * $ui_tx + $latency, $last_centre + 12 * $ui_tx + $capture_delay + 1e-9)}]
set text [deck_head "nitideye lane at $corner: PRBS7 through pads and channel" " noopiter"]
append text [lane_circuit [list [list $tx_start $ui_tx $prbs 0]] $cdr_source]
append text "* RING SNAPSHOT AND INTEGRATOR\n$snapshot_ic\n"
set lane_wave [file join $work lane.txt]
set dout_columns [lmap bit {0 1 2 3 4 5 6 7} {string cat "v(dout$bit)"}]
set eout_columns [lmap bit {0 1 2 3 4 5 6 7} {string cat "v(eout$bit)"}]
set lane_vectors [concat v(pad_p) v(pad_n) v(xs.xfe.ctle_p) v(xs.xfe.ctle_n) v(xs.lim_p) v(xs.lim_n) \
    v(xs.xsamp.ck0) v(clk_div4) $dout_columns $eout_columns i(vslice)]
set decision_from [format %.6e $first_centre]
append text ".save [join $lane_vectors { }] v(sd) v(xs.xsamp.ck_p0) v(xs.xsamp.ck_n0) v(xs.xsamp.d0)
.control
set num_threads=1
tran 10p $stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata $lane_wave [join $lane_vectors { }]
meas tran sd_low min v(sd) from=[format %.6e [expr {$first_centre - $ui_tx / 2.0}]] to=[format %.6e [expr {$last_centre + $ui_tx / 2.0}]]
echo \"sd_min_v = \$&sd_low\"
meas tran idle_first when v(xs.xsamp.ck0)=$half rise=1 td=[format %.6e $idle_from]
meas tran idle_last when v(xs.xsamp.ck0)=$half rise=[expr {$idle_periods + 1}] td=[format %.6e $idle_from]
let tap = v(xs.xsamp.ck_p0) - v(xs.xsamp.ck_n0)
meas tran t_tap when tap=0 rise=1 td=$decision_from
meas tran t_clock when v(xs.xsamp.ck0)=$half rise=1 td=$decision_from
meas tran t_decision when v(xs.xsamp.d0)=$half cross=1 td=$decision_from
.endc
.end
"
set lane_values [figures [run_spice lane $text]]
need $lane_values {sd_min_v idle_first idle_last t_tap t_clock t_decision} "lane deck"

# Ring of the idle time, gap to the TX, and the model's ring at the same codes
set ring_lane [expr {$idle_periods / ([dict get $lane_values idle_last] - [dict get $lane_values idle_first])}]
set tx_gap_pct [expr {100.0 * (1.0 / (2.0 * $ui_tx * $ring_lane) - 1.0)}]
set model_ring [figures [tool $model_tool ring --plant $plant_file --band $lock_band --fine $lock_fine]]
need $model_ring {ring_mhz} "model ring at the lock codes"
set ring_model_error_pct [expr {100.0 * ($ring_lane / ([dict get $model_ring ring_mhz] * 1e6) - 1.0)}]
set lane_tap_delay [tap_to_decision [dict get $lane_values t_tap] [dict get $lane_values t_clock] \
    [dict get $lane_values t_decision] [expr {1.0 / $ring_lane}]]

# MEASURES
set from [expr {$first_centre - $ui_tx / 2.0}]
set to [expr {$from + $compared_bits * $ui_tx}]
set words [measure words --wave $lane_wave --clock v(clk_div4) --bits [join $dout_columns ,] \
    --threshold $half --delay_ps [expr {$capture_delay * 1e12}] --to_ps [expr {($stop - $capture_delay) * 1e12}]]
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
    --from_ps [expr {$from * 1e12}] --to_ps [expr {$to * 1e12}] --bit_rate [expr {1.0 / $ui_tx}]]]
need $energy {power_mw energy_pj_per_bit} energy

proc phase_near {time} {
    global lane_wave half eye ui_tx
    set values [figures [measure phase_at --wave $lane_wave --clock v(xs.xsamp.ck0) --threshold $half \
        --at_ps [expr {$time * 1e12}] --eye_centre_ps [dict get $eye eye_centre_ps] --ui_ps [expr {$ui_tx * 1e12}]]]
    need $values {phase_ui} "phase at [expr {$time * 1e9}] ns"
    return [dict get $values phase_ui]
}
set initial_phase [phase_near $preamble_centre]
set end_phase [phase_near $last_centre]

# Word timing at the slice's pins around the logic's capture edge, the falling edge of clk_div4.
# The window keeps a word period clear of both ends, so every transition has a capture edge on
# each side.
set timing [figures [measure words_timing --wave $lane_wave --clock v(clk_div4) \
    --bits [join [concat $dout_columns $eout_columns] ,] --threshold $half --edge falling \
    --from_ps [expr {max($preamble_centre, $word_period) * 1e12}] --to_ps [expr {($stop - $word_period) * 1e12}]]]
need $timing {word_setup_ns word_hold_ns word_transitions} "word timing"

# Model against transistors on the same pattern, from the pad waveform, at the limiter input and
# at the slicer input
set agreement_figures {model_eye_height_mv eye_model_error_pct lane_ctle_eye_height_mv model_ctle_eye_height_mv
    ctle_eye_model_error_pct crossing_model_error_ps crossing_mean_ps crossings_compared crossings_unmatched}
set agreement [figures [tool $model_tool agreement --plant $plant_file --wave $lane_wave \
    --pad_pos v(pad_p) --pad_neg v(pad_n) --ctle_pos v(xs.xfe.ctle_p) --ctle_neg v(xs.xfe.ctle_n) \
    --lim_pos v(xs.lim_p) --lim_neg v(xs.lim_n) --ui_ps [expr {$ui_tx * 1e12}] --from_ps [expr {$from * 1e12}] \
    --to_ps [expr {$to * 1e12}] --eye_mv [dict get $eye eye_height_mv]]]
need $agreement $agreement_figures "model agreement"
cpu_mark measures

# FIGURES
model_figures
puts "cdr_enabled = $cdr_on"
puts "ring_band_code = $lock_band"
puts "ring_fine_code = $lock_fine"
puts [format "ring_freq_mhz = %.3f" [expr {$frequency / 1e6}]]
puts [format "ring_lane_mhz = %.4f" [expr {$ring_lane / 1e6}]]
puts [format "tx_gap_pct = %.4f" $tx_gap_pct]
# The restarted ring against the snapshot's own, for the record
puts [format "restart_ring_pct = %.4f" [expr {100.0 * ($frequency / $snapshot_frequency - 1.0)}]]
puts "ring_model_mhz = [dict get $model_ring ring_mhz]"
puts [format "ring_model_error_pct = %.4f" $ring_model_error_pct]
puts [format "tap_to_decision_ps = %.1f" [expr {$lane_tap_delay * 1e12}]]
puts [format "offset_int_mv = %.3f" [expr {($integrator_p - $integrator_n) * 1e3}]]
puts "align_offset = [dict get $result align_offset]"
puts "undecided_bits = [dict get $word_figures undecided_bits]"
puts "bit_errors = [dict get $result bit_errors]"
puts "bits_compared = [dict get $result bits_compared]"
puts "sd_min_v = [dict get $lane_values sd_min_v]"
puts "sd_asserted = [expr {[dict get $lane_values sd_min_v] > $half}]"
puts "eye_height_mv = [dict get $eye eye_height_mv]"
puts "eye_width_ui = [dict get $eye eye_width_ui]"
puts "initial_phase_ui = $initial_phase"
puts "end_phase_ui = $end_phase"
puts "word_setup_ns = [dict get $timing word_setup_ns]"
puts "word_hold_ns = [dict get $timing word_hold_ns]"
puts "word_transitions = [dict get $timing word_transitions]"
foreach name $agreement_figures {
    puts "$name = [dict get $agreement $name]"
}
puts [format "eye_centre_ps = %.2f" [dict get $eye eye_centre_ps]]
puts [format "eye_from_ps = %.2f" [expr {$from * 1e12}]]
puts [format "eye_to_ps = %.2f" [expr {$to * 1e12}]]
puts [format "ui_tx_ps = %.4f" [expr {$ui_tx * 1e12}]]
puts "power_mw = [dict get $energy power_mw]"
puts "energy_pj_per_bit = [dict get $energy energy_pj_per_bit]"
cpu_figures
