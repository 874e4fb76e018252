StrongARM slicer: hysteresis and decision time at the lane's input common mode and loads

.include $ROOT/spice/amp_chain.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CHAIN BIAS
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg
Iint vdd bias_int 20u
Rint vdd bias_int 10meg
Ibuf vdd bias_buf 20u
Rbuf vdd bias_buf 10meg

* CHAIN OPERATING POINT
* The chain with its offset loop closed and no data gives the slicer common mode and the
* limiter's output impedance. The probe currents carry no DC.
Vcm tx_cm 0 {vdd-0.4}
Rsp tx_cm chain_in_p 50
Rsn tx_cm chain_in_n 50
Rterm chain_in_p chain_in_n 100
Xchain chain_in_p chain_in_n lim_p lim_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss
+ amp_chain
Xintegrator lim_p lim_n int_p int_n bias_int vdd vss offset_integrator
Xbuffer int_p int_n ctl_p ctl_n bias_buf vdd vss offset_buffer
Iprobe_p 0 lim_p dc 0 ac 1
Iprobe_n 0 lim_n dc 0 ac 1 180

* STIMULUS
* Bench sources at the chain's common mode behind the limiter's output resistance and drain
* capacitance, both altered to the values read from the chain at this corner.
Vin_p src_p 0 dc 1.3
Vin_n src_n 0 dc 1.3
Rout_p src_p in_p 400
Rout_n src_n in_n 400
Cdrain_p in_p 0 30f
Cdrain_n in_n 0 30f
* route from the limiter to the four slicers
Croute_p in_p 0 20f
Croute_n in_n 0 20f
* The other three slicers as their input capacitance when this one samples: two in reset at
* 6.5 fF and one evaluating at 15 fF. Clocked instances would add their own reset kickback, which
* depends on their last decision and is not this slicer's memory.
Cneighbours_p in_p 0 30f
Cneighbours_n in_n 0 30f

* CLOCK
* Ring tap 0 at 750 MHz, 0.3 V to 1.5 V with 150 ps edges, through 2 kohm, into a clock buffer
.param period=1.33333n
.param edge=150p
.param width={period/2-edge}
Vtap_p0 tap_p0_src 0 PULSE(0.3 1.5 0.3n {edge} {edge} {width} {period})
Vtap_n0 tap_n0_src 0 PULSE(1.5 0.3 0.3n {edge} {edge} {width} {period})
Rtap_p0 tap_p0_src tap_p0 2k
Rtap_n0 tap_n0_src tap_n0 2k
Xck0 tap_p0 tap_n0 ck0 ck180 vdd vss clock_buffer
* The d1 slicer's clock pin (22 fF, its charge over a full swing) on ck180, and the clock pins
* of the deserializer, divider and bbpd on both outputs
Cflop0 ck0 0 20f
Cslicer180 ck180 0 22f
Cflop180 ck180 0 20f

* SLICER
Xslicer in_p in_n ck0 q qb vdd vss strongarm

* OUTPUT LOADS
* q drives the d pins of a deserializer and the bbpd, and qb carries the e pins of the same cells,
* so both outputs see a lane output's load. The pins are capacitors at their charge over a full
* swing (deserializer 1.6 fF, bbpd 14.4 fF at the worst corner), because the two cells as
* instances doubled the time of every run.
Cload_q q 0 16f
Cload_qb qb 0 16f

* MEASURES
.control
set num_threads=1
option noinit

op
let cm_v = (v(lim_p)+v(lim_n))/2
print cm_v
set cm = "$&cm_v"
ac lin 1 10e6 10e6
let rout = real((v(lim_p)-v(lim_n))/2)
set rout = "$&rout"
destroy
ac lin 1 750e6 750e6
let cdrain = imag(2/(v(lim_p)-v(lim_n)))/(2*pi*750e6)
set cdrain = "$&cdrain"
destroy
let rout_ohm = $rout
let cdrain_ff = 1e15*$cdrain
print rout_ohm cdrain_ff
alter rout_p = $rout
alter rout_n = $rout
alter cdrain_p = $cdrain
alter cdrain_n = $cdrain

* THRESHOLD SEARCH
* For each sign, two decisions at 100 mV of that sign on the first two clock edges, then the
* trial input from 0.35 periods before the third edge. The decision is read as q - qb after the
* evaluation phase has ended, while the keepers hold it, because a trial near the threshold
* resolves late and a read inside the phase would count it with the previous decision.
* Ten halvings of +-25 mV leave 0.05 mV. An answer at an end of the range is no threshold.
let period = 1.33333e-9
let edge3 = 0.3e-9 + 2*period
let t_step = edge3 - 0.35*period
let t_ramp = t_step + 50e-12
let t_stop = edge3 + 0.85*period
set t_step = "$&t_step"
set t_ramp = "$&t_ramp"
set t_stop = "$&t_stop"
let edge3_early = edge3 - 0.25*period
set edge3_early = "$&edge3_early"
set found = 0
foreach prior -0.1 0.1
  set low = -0.025
  set high = 0.025
  set moved_low = 0
  set moved_high = 0
  repeat 10
    let trial = ($low + $high)/2
    let p_prior = $cm + $prior/2
    let n_prior = $cm - $prior/2
    let p_trial = $cm + trial/2
    let n_trial = $cm - trial/2
    set trial = "$&trial"
    set p_prior = "$&p_prior"
    set n_prior = "$&n_prior"
    set p_trial = "$&p_trial"
    set n_trial = "$&n_trial"
    alter @vin_p[pwl] = [ 0 $p_prior $t_step $p_prior $t_ramp $p_trial ]
    alter @vin_n[pwl] = [ 0 $n_prior $t_step $n_prior $t_ramp $n_trial ]
    tran 5p $t_stop
    let decision = v(q)-v(qb)
    if decision[length(decision)-1] gt 0
      set high = $trial
      set moved_high = 1
    else
      set low = $trial
      set moved_low = 1
    end
    destroy
  end
  if $moved_low = 1
    if $moved_high = 1
      let found = $found + 1
      set found = "$&found"
    end
  end
  if $prior lt 0
    let after_low = 500*($low + $high)
    set after_low = "$&after_low"
  else
    let after_high = 500*($low + $high)
    set after_high = "$&after_high"
  end
end
if $found = 2
  let threshold_after_low_mv = $after_low
  let threshold_after_high_mv = $after_high
  let hysteresis_mv = $after_low - $after_high
  print threshold_after_low_mv threshold_after_high_mv hysteresis_mv
else
  echo "slicer: a threshold search did not find the threshold within +-25 mV"
end

* DECISION TIME
* Each input against two decisions of the other sign, from the clock midpoint to q's midpoint.
* ck0 rises and falls once after edge3_early, so its rise is the first moment of its high time
* over that time, less half of it. q stays on its new side to the end of the run, so its
* crossing is the end of the run less that time. A q that never moves gives no figure, and no
* measure can fail. Each side is a ramp across 0.2 V about the midpoint rather than a step, so
* that the integral interpolates between time points.
foreach size 0.01 0.001
  set worst = 0
  set timed = 0
  foreach sign -1 1
    let p_prior = $cm - $sign*0.05
    let n_prior = $cm + $sign*0.05
    let p_trial = $cm + $sign*$size/2
    let n_trial = $cm - $sign*$size/2
    set p_prior = "$&p_prior"
    set n_prior = "$&n_prior"
    set p_trial = "$&p_trial"
    set n_trial = "$&n_trial"
    alter @vin_p[pwl] = [ 0 $p_prior $t_step $p_prior $t_ramp $p_trial ]
    alter @vin_n[pwl] = [ 0 $n_prior $t_step $n_prior $t_ramp $n_trial ]
    tran 1p $t_stop
    let half = v(vdd)[0]/2
    let window = time gt $edge3_early
    let ramp = (v(ck0) - half)/0.2 + 0.5
    let clock_on = ((ramp gt 1) + (ramp gt 0)*(ramp le 1)*ramp)*window
    if $sign gt 0
      let ramp = (v(q) - half)/0.2 + 0.5
    else
      let ramp = (half - v(q))/0.2 + 0.5
    end
    let q_on = ((ramp gt 1) + (ramp gt 0)*(ramp le 1)*ramp)*window
    let clock_width = integ(clock_on)
    let clock_moment = integ(clock_on*time)
    let q_width = integ(q_on)
    let last = length(time)-1
    if q_width[last] gt 1e-12
      let clock_mid = clock_moment[last]/clock_width[last] - clock_width[last]/2
      let decide = $t_stop - q_width[last] - clock_mid
      let timed = $timed + 1
      set timed = "$&timed"
      if decide gt $worst
        set worst = "$&decide"
      end
    end
    destroy
  end
  if $timed = 2
    if $size lt 0.005
      let decide_1mv_ps = 1e12*$worst
      print decide_1mv_ps
    else
      let decide_10mv_ps = 1e12*$worst
      print decide_10mv_ps
    end
  else
    echo "slicer: a decision at $size V did not reach the output midpoint"
  end
end
.endc

.end
