# RING JITTER AND ITS SUPPLY SHARE
# start_ring_jitter waits for the noise deck, because the transients' sources are sized from it,
# and leaves both transients running beside the script.
namespace eval ring_jitter {
    # The jitter tolerance sweep at ss (doc/jtol_ss.md) falls as 1/f below about 2 MHz, the
    # slew-limited corner of the loop at large amplitudes. The bias nets' noise is read there for
    # the record only. The jitter behind the loop uses the model's small-signal error transfer.
    variable loop_hz 2e6
    variable stage_hz 750e6             ;# the stage's output noise is white here
    # Time step of the random sources. A step that divides the slicer drive's corners at multiples
    # of 0.1 ns put two breakpoints a rounding error apart, and ngspice stopped with a time step
    # too small.
    variable step 58.2e-12
    # The jitter decks' own settling time, shorter than the lane's 55 ns on the regulator. The
    # quiet and noisy windows follow it in one run, the two supply runs are timed at the same time
    # after their kick so that their settling cancels, and the supply measure fails when its
    # window's halves disagree.
    variable settle 35e-9
    # The ring stages and the current sources on ictl run from the regulated vring, so the supply
    # noise reaches them through the regulator's rejection.
    variable supply_net vring
    variable seed 11
    variable state 11
    # The injected noise is twice the simulated density's, so that the simulator's own timing
    # error stays well under the noisy window's at ff too. The jitter is linear in it: 200
    # periods at tt gave the same sigma_T within 3 % at once and twice the density.
    variable noise_scale 2
    variable max_step 20e-12
    # The noise starts after the supply window, which both runs time before it.
    variable quiet_periods 13
    # 48 periods give sigma_T within about 9 %. With 24, two runs of the same ring at ss whose
    # windows lay 20 ns apart read 457 and 633 fs.
    variable noisy_periods 48
    variable max_error 0.15
    variable supply_step 0.05           ;# V above the corner's vdd
    # Twelve periods, because four left the two halves of the window 0.09 % per 100 mV apart at ff.
    variable supply_periods 12
    variable supply_noise 2e-3          ;# V rms, white up to the band's end
    variable supply_band 100e6
    variable taps {0 1 2 3}
    variable densities {}
}

# The ring's own netlist with every stage's inputs on one new port, cross, which opens the loop
proc ring_jitter::held_ring {} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s+ring_stage\s+in_p\s+in_n\s} $netlist]} {
        fail "ring jitter: the netlist's ring_stage does not start with the ports in_p in_n"
    }
    set handle [open [file join $::root spice ring.spice]]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set text ""
    set stages 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt\s+ring\s+(.*)$} $line -> ports]} {
            append text ".subckt ring_held $ports cross\n"
        } elseif {[regexp -nocase {^x} $line] && [string tolower [lindex $words end]] eq "ring_stage"} {
            append text "[join [lreplace $words 1 2 cross cross] { }]\n"
            if {$stages == 0} {
                # A running ring never holds both outputs high for long, so its start net stays
                # high. With every output at the crossing level the kick would pull out_n down.
                # The start net is tied to the stage's own supply.
                set start [lindex $words 8]
                append text "vhold_start $start [lindex $words 6] dc 0\n"
            }
            incr stages
        } else {
            append text "$line\n"
        }
    }
    if {$stages != [llength $ring_jitter::taps]} {
        fail "ring jitter: spice/ring.spice has $stages stages, not [llength $ring_jitter::taps]"
    }
    return $text
}

# NOISE DECK
# The tuning path and regulator as in the ring, every stage with its inputs and outputs held at
# the crossing level, on the corner's vring and ictl at the codes. The crossing level is where a
# stage's output needs no current. The noiseless CCVS turns the short-circuit current of one
# stage's outputs into the voltage that .noise reports. The open-circuit noise of ictl and vring
# is kept for the record, and the same operating point gives the regulator's rejection.
proc ring_jitter::noise_deck {band fine} {
    global vdd half work
    variable taps
    set text [deck_head "nitideye ring stage noise at its crossing level" "" ""]
    append text [held_ring]
    append text [fixture_supplies $band $fine]
    set ring_line [lindex [split [clock_path] "\n"] 0]
    if {![regsub {\sring$} $ring_line " cross ring_held" ring_line]} {
        fail "ring jitter: no ring instance in the clock path"
    }
    append text "$ring_line\n"
    append text "* CROSSING LEVEL\nvcross cross 0 dc $half ac 1\n"
    foreach stage $taps {
        foreach side {p n} {
            append text "vhold_ck_${side}$stage ck_${side}$stage cross dc 0\n"
        }
    }
    append text "* SENSES
hsense_p sense_p 0 vhold_ck_p0 1
hsense_n sense_n 0 vhold_ck_n0 1
"
    set sweep "dec 10 1e5 1e10"
    append text ".control
set num_threads=1
dc vcross 0.2 [format %g [expr {$vdd - 0.2}]] 0.01
meas dc cross_level when i(vhold_ck_p0)=0
echo \"ring_cross_v = \$&cross_level\"
alter vcross dc = \$&cross_level
op
let hold_p = i(vhold_ck_p0)
let hold_n = i(vhold_ck_n0)
let supply = i(vslice)
echo \"ring_hold_p_a = \$&hold_p\"
echo \"ring_hold_n_a = \$&hold_n\"
echo \"ring_supply_a = \$&supply\"
set wr_singlescale
set wr_vecnames
"
    set plot 1
    foreach {output file} {sense_p out_p sense_n out_n ictl ictl vring vring} {
        append text "noise v($output) vcross $sweep\nsetplot noise$plot\n"
        append text "wrdata [file join $work jitter_noise_$file.txt] onoise_spectrum\n"
        incr plot 2
    }
    append text "alter vcross acmag = 0
alter vslice acmag = 1
ac dec 20 1e5 1e8
wrdata [file join $work jitter_rejection.txt] mag(v($ring_jitter::supply_net))
.endc
.end
"
    return $text
}

# TRANSIENT
# The ring on the light fixture with the slicer inputs held after two periods, as in the lane's
# idle time, so that the clock's load repeats every period. From the settle time on, each stage
# output carries a Gaussian current from a seeded PWL of its own, zero in the quiet window and
# random in the noisy one, so that both windows have the same time points and the quiet window's
# jitter is the simulator's own timing error. ngspice's trrandom would need no seed of ours, but
# with a delay it draws a new value only at time points that land on its steps to within a few
# units in the last place, which stepping often misses, and without one its steps cost a time
# point each through the whole settling. The supply deck is the same fixture with its whole vdd
# raised and every source at zero, timed over the quiet window's first periods, so that both runs
# have settled from their kick for the same time and the rest of the settling cancels in their
# frequency difference.
proc ring_jitter::plan {} {
    variable settle
    variable quiet_periods
    variable noisy_periods
    variable supply_periods
    variable step
    set period [expr {1.0 / $ring_jitter::stage_hz}]
    # The sources' time grid starts 15 ns before the supply window. A grid that started at the
    # window moved the ring by 0.05 to 0.1 % there, unequally in the two runs, and the window's
    # halves disagreed at ff.
    set grid_from [expr {$step * max(1.0, floor(($settle - 15e-9) / $step))}]
    set noise_from [expr {$step * ceil(($settle + ($quiet_periods + 1) * $period) / $step)}]
    if {$quiet_periods <= $supply_periods} {
        fail "ring jitter: the supply window of $supply_periods periods runs into the noise after $quiet_periods"
    }
    return [dict create grid $grid_from quiet [list $settle $noise_from] \
        noisy [list $noise_from [expr {$noise_from + ($noisy_periods + 0.5) * $period}]] \
        supply [list $settle [expr {$settle + ($supply_periods + 1) * $period}]]]
}

# Gaussian samples of unit variance, from a minimal standard generator of our own state
proc ring_jitter::gaussian {count} {
    variable state
    set values {}
    while {[llength $values] < $count} {
        set state [expr {($state * 16807) % 2147483647}]
        set first [expr {$state / 2147483647.0}]
        set state [expr {($state * 16807) % 2147483647}]
        set second [expr {$state / 2147483647.0}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * acos(-1) * $second)}] \
            [expr {$radius * sin(2.0 * acos(-1) * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Linear between samples a step apart, a PWL keeps the one-sided density 2 sigma^2 ts at low
# frequencies and falls by 1 dB at 0.185 / ts.
proc ring_jitter::transient_deck {band fine sigma supply noise} {
    global work
    variable step
    variable seed
    variable taps
    variable state
    set grid_from [dict get [plan] grid]
    set noise_from [lindex [dict get [plan] quiet] 1]
    if {$noise} {
        set stop [lindex [dict get [plan] noisy] 1]
        set name jitter_tran
    } else {
        set stop [lindex [dict get [plan] supply] 1]
        set name jitter_supply
    }
    set stop [expr {$stop + 0.5e-9}]

    set text [deck_head "nitideye ring jitter on the light fixture at [format %.3f $supply] V"]
    set supplies [fixture_supplies $band $fine 2]
    regsub -all {dc \{vdd\}} $supplies [format "dc %.6f" $supply] supplies
    if {![regexp -line {^vslice vdd 0 dc [0-9]} $supplies] || ![regexp -line {^vbench vbench 0 dc [0-9]} $supplies]} {
        fail "ring jitter: the fixture's supplies are not written as dc {vdd}, so they cannot be stepped"
    }
    append text $supplies
    append text [clock_path]
    append text "* DEVICE NOISE, SEED $seed\n"
    set quiet [expr {int(round(($noise_from - $grid_from) / $step))}]
    set points [expr {int(ceil(($stop - $grid_from) / $step)) + 1}]
    set scale [expr {$noise ? $ring_jitter::noise_scale * $sigma : 0.0}]
    set state $seed
    foreach stage $taps {
        foreach net [list ck_p$stage ck_n$stage] {
            set samples [gaussian [expr {$points - $quiet}]]
            append text "inoise_$net 0 $net pwl(0 0"
            for {set index 0} {$index < $points} {incr index} {
                set value [expr {$index < $quiet ? 0.0 : $scale * [lindex $samples [expr {$index - $quiet}]]}]
                if {$index % 8 == 0} {
                    append text "\n+"
                }
                append text [format " %.6e %.4e" [expr {$grid_from + $index * $step}] $value]
            }
            append text ")\n"
        }
    }
    append text [format "* RING START\n.ic v(ck_p0)=%.6f v(ck_n0)=0\n" $::ring_start_level]
    set vectors [list v(ck0) v(ck180)]
    foreach stage $taps {
        lappend vectors v(ck_p$stage) v(ck_n$stage)
    }
    append text ".save [join $vectors { }]
.control
set num_threads=1
tran 10p [format %.6e $stop] 0 $ring_jitter::max_step
set wr_singlescale
set wr_vecnames
wrdata [file join $work ${name}_clocks.txt] [join $vectors { }]
.endc
.end
"
    return $text
}

proc start_ring_jitter {band fine} {
    global python root work
    set log [run_spice jitter_noise [ring_jitter::noise_deck $band $fine]]
    # ngspice's .noise gives wrong spectra under KLU.
    if {[regexp -nocase {using klu} $log]} {
        fail "the ring noise deck ran on KLU, under which .noise is not trusted"
    }
    set values [figures $log]
    need $values {ring_cross_v ring_hold_p_a ring_hold_n_a ring_supply_a} "ring noise"
    # The stages are symmetric, so the other output needs no current at the crossing level either.
    if {abs([dict get $values ring_hold_n_a]) > 1e-6} {
        fail "ring noise: out_n of the held stage draws [dict get $values ring_hold_n_a] A at the crossing level"
    }
    set arguments [list densities --stage_hz $ring_jitter::stage_hz --bias_hz $ring_jitter::loop_hz \
        --step_s $ring_jitter::step]
    foreach name {out_p out_n ictl vring} {
        lappend arguments --$name [file join $work jitter_noise_$name.txt]
    }
    set sources [figures [tool $python [file join $root scripts ring_jitter.py] {*}$arguments]]
    need $sources {ring_noise_density ring_noise_sigma ring_noise_low_ratio ictl_noise_v_density
        vring_noise_v_density} "ring noise densities"
    set ring_jitter::densities [dict merge $values $sources]
    set sigma [dict get $sources ring_noise_sigma]
    start_spice jitter_tran [ring_jitter::transient_deck $band $fine $sigma $::vdd 1]
    start_spice jitter_supply [ring_jitter::transient_deck $band $fine $sigma \
        [expr {$::vdd + $ring_jitter::supply_step}] 0]
}

# The transfer is the table of the model's jitter_transfer command.
proc finish_ring_jitter {transfer} {
    global python root work vdd
    finish_spice jitter_tran
    finish_spice jitter_supply
    set taps [lmap stage $ring_jitter::taps {string cat v(ck_p$stage):v(ck_n$stage)}]
    set arguments [list jitter --clocks [file join $work jitter_tran_clocks.txt] \
        --supply_clocks [file join $work jitter_supply_clocks.txt] --clock v(ck0) \
        --complement v(ck180) --taps [join $taps ,] --vdd $vdd --step_v $ring_jitter::supply_step \
        --rejection [file join $work jitter_rejection.txt] \
        --rejection_vector "mag(v($ring_jitter::supply_net))" --transfer $transfer \
        --supply_rms $ring_jitter::supply_noise --supply_hz $ring_jitter::supply_band \
        --noise_scale $ring_jitter::noise_scale --max_error $ring_jitter::max_error]
    foreach name {quiet noisy supply} {
        lappend arguments --$name [join [lmap time [dict get [ring_jitter::plan] $name] {format %.6e $time}] ,]
    }
    set result [figures [tool $python [file join $root scripts ring_jitter.py] {*}$arguments]]
    need $result {ring_period_jitter_fs ring_diffusion_s ring_rj_ps supply_sensitivity_pct psrr_1mhz_db
        psrr_10mhz_db psrr_100mhz_db ring_supply_jitter_ps loop_bandwidth_mhz} "ring jitter"
    set result [dict merge $ring_jitter::densities $result]
    dict set result ring_noise_scale $ring_jitter::noise_scale
    return $result
}
