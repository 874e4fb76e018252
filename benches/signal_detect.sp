signal detect at the limiter input: PRBS7 threshold, idle line, assert and release

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
* The detector and its bias have a supply source of their own, so that their current reads alone.
Vdd_sd vdd_sd 0 {vdd}

* BIAS
* Each block takes 20 uA into its ibias pin, from a source with 10 Mohm shunt.
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg
Isd vdd_sd bias_sd 20u
Rsd vdd_sd bias_sd 10meg

* CHAIN
* The chain idles at the TX common mode behind the termination, so the CTLE's loads are the
* detector's source impedance and set its common mode, and the limiter, the injector and the
* drawn wiring load the ctle nodes as in the slice. Both ctl pins sit at the offset buffer's
* output common mode, as in the chain's own bench, and the slicers load the limiter.
Vcm cm 0 {vdd-0.4}
Rsp cm in_p 50
Rsn cm in_n 50
Rterm in_p in_n 100
Vctl_p ctl_p 0 {0.65*vdd}
Vctl_n ctl_n 0 {0.65*vdd}
Xchain in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
* Four StrongARM inputs at 15 fF a side while evaluating (6.5 fF in reset), plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* DETECTOR
Xsd ctle_p ctle_n sd bias_sd vdd_sd vss signal_detect

* STIMULUS
* A differential current into the ctle nodes beside the CTLE's own, with the TX's 100 ps edges.
* The deck first measures drive_ohm, the differential resistance that the current sees at DC, so
* that amplitude is the settled PRBS7 level at the limiter input in Vppd and offset a DC level in V.
* With burst set, the data stop at the end of the burst and the line idles on its offset.
.param amplitude=0 offset=0 burst=0 drive_ohm=1 calibrate=0
Bdrive ctle_n ctle_p i = ({offset} + {calibrate} + {amplitude} / 2 * v(prbs_pattern)
+ * (1 - {burst} + {burst} * v(burst_gate))) / {drive_ohm}

* PATTERNS
* PRBS7 of the lane's seed from 1 ns, repeated every 127 bits at 1.5 Gb/s. The burst is one whole
* period and the next up to the end of its run of seven ones, at 118.33 ns, because the coupling
* capacitors hold most charge after the longest run.
Vprbs prbs_pattern 0 pwl(0 0 1.0000n 0 1.1000n 1 1.6667n 1 1.7667n -1 2.3333n -1 2.4333n 1
+ 3.6667n 1 3.7667n -1 4.3333n -1 4.4333n 1 7.0000n 1 7.1000n -1 7.6667n -1 7.7667n 1 9.0000n 1
+ 9.1000n -1 11.0000n -1 11.1000n 1 12.3333n 1 12.4333n -1 13.0000n -1 13.1000n 1 13.6667n 1
+ 13.7667n -1 15.0000n -1 15.1000n 1 15.6667n 1 15.7667n -1 16.3333n -1 16.4333n 1 18.3333n 1
+ 18.4333n -1 19.0000n -1 19.1000n 1 21.0000n 1 21.1000n -1 22.3333n -1 22.4333n 1 23.6667n 1
+ 23.7667n -1 25.0000n -1 25.1000n 1 25.6667n 1 25.7667n -1 26.3333n -1 26.4333n 1 27.0000n 1
+ 27.1000n -1 27.6667n -1 27.7667n 1 28.3333n 1 28.4333n -1 29.0000n -1 29.1000n 1 33.6667n 1
+ 33.7667n -1 37.6667n -1 37.7667n 1 38.3333n 1 38.4333n -1 41.6667n -1 41.7667n 1 43.0000n 1
+ 43.1000n -1 45.6667n -1 45.7667n 1 46.3333n 1 46.4333n -1 47.0000n -1 47.1000n 1 47.6667n 1
+ 47.7667n -1 49.6667n -1 49.7667n 1 52.3333n 1 52.4333n -1 53.6667n -1 53.7667n 1 54.3333n 1
+ 54.4333n -1 56.3333n -1 56.4333n 1 57.0000n 1 57.1000n -1 57.6667n -1 57.7667n 1 59.0000n 1
+ 59.1000n -1 60.3333n -1 60.4333n 1 62.3333n 1 62.4333n -1 63.0000n -1 63.1000n 1 63.6667n 1
+ 63.7667n -1 64.3333n -1 64.4333n 1 65.0000n 1 65.1000n -1 66.3333n -1 66.4333n 1 69.6667n 1
+ 69.7667n -1 70.3333n -1 70.4333n 1 71.0000n 1 71.1000n -1 73.6667n -1 73.7667n 1 75.6667n 1
+ 75.7667n -1 77.6667n -1 77.7667n 1 78.3333n 1 78.4333n -1 79.6667n -1 79.7667n 1 80.3333n 1
+ 80.4333n -1 81.6667n -1 81.7667n 1 83.0000n 1 83.1000n -1 83.6667n -1 83.7667n 1 85.0000n 1
+ 85.1000n -1 85.6667n -1 85.7667n 1 r=1.1n)
Rprbs prbs_pattern 0 1meg
Vgate burst_gate 0 pwl(0 1 118.333n 1 118.433n 0)
Rgate burst_gate 0 1meg

* READ WINDOWS
* High from 61 ns, where a threshold trial reads sd
Vwindow window 0 pwl(0 0 61n 0 61.01n 1)

* MEASURES
.control
set num_threads=1
let half = 0
let zero = 0
let drive = 0
let low = 0.01
let high = 0.25
let trial = 0
let step = 0
let flag = 0

* DRIVE
op
let half = v(vdd) / 2
let zero = v(ctle_p) - v(ctle_n)
let ctle_cm_v = (v(ctle_p) + v(ctle_n)) / 2
let current_ua = -1e6 * i(vdd_sd)
print ctle_cm_v current_ua
alterparam calibrate = 1e-4
reset
op
let drive = (v(ctle_p) - v(ctle_n) - zero) / 1e-4
echo "drive_ohm = $&drive"
alterparam calibrate = 0
alterparam drive_ohm = $&drive

* THRESHOLD
* Bisection on the amplitude, 8 steps from 10 to 250 mVppd, so the least asserting amplitude is
* found within 1 mVppd. A trial asserts when sd stays above vdd/2 over a whole pattern period
* from 60 ns after the data starts. A trial stops at its first point under vdd/2 in that period,
* because it has failed there. The stop is set after each reset, which clears it.
* Every transient steps at 60 ps. Against 10 ps it moved no threshold at tt, ss or ff, and the
* assert and release times by at most 0.11 ns, where 20 ps moved a release by 0.12 ns.
while step lt 8
  let trial = (low + high) / 2
  alterparam amplitude = $&trial
  reset
  stop when v(window) > 0.5 when v(sd) < $&half
  tran 60p 146n
  delete all
  let sd_least = 0
  if time[length(time) - 1] gt 145.9e-9
    meas tran sd_least min v(sd) from=61n to=146n
  end
  if sd_least gt half
    let high = trial
  else
    let low = trial
  end
  let step = step + 1
end
let threshold_mvppd = 1000 * high
print threshold_mvppd

* IDLE LINE
* Both legs at the common mode with a stated 20 mV of DC between them, against the 4.4 mV that
* the 5 mV of residual offset makes through the CTLE's DC gain
alterparam amplitude = 0
alterparam offset = 0.02
reset
tran 60p 100n
meas tran idle_sd_v max v(sd) from=1n to=100n
let idle_line = v(ctle_p) - v(ctle_n)
meas tran idle_input avg idle_line from=1n to=100n
let idle_input_mv = 1000 * (idle_input - zero)
let idle_asserted = idle_sd_v gt half
print idle_input_mv idle_asserted

* BURST
* At the lane's level, 600 mVppd, on the idle line's offset. The figure of the release is sd 1 us
* after the last bit. Each time measure is checked against its old value, so a detector that never
* switches prints flags, not stale times.
alterparam amplitude = 0.6
alterparam burst = 1
reset
tran 60p 1120n
let sd_rise = 0
let sd_fall = 0
meas tran sd_rise when v(sd)=$&half rise=1
meas tran sd_fall when v(sd)=$&half fall=1 td=118.333n
meas tran burst_sd_min_v min v(sd) from=61n to=118.333n
meas tran idle_after_burst_v find v(sd) at=1118.333n
meas tran late_sd_max_v max v(sd) from=618.333n to=1118.333n
let flag = sd_rise gt 0
echo "burst_asserted = $&flag"
if sd_rise gt 0
  let assert_ns = 1e9 * sd_rise - 1
  print assert_ns
end
let flag = sd_fall gt 0
echo "burst_released = $&flag"
if sd_fall gt 0
  let release_ns = 1e9 * sd_fall - 118.333
  print release_ns
end
.endc

.end
