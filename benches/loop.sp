offset loop of the amplifier chain: closed-loop corner, return ratio, poles, stability and injector range

.include $ROOT/spice/amp_chain.spice

* SUPPLIES
* The supply and the bias currents hold their dc values until the power-up run alters their
* ramps in.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vss vss 0 0

* BIAS
Ictle vdd bias_ctle dc 20u pwl(0 20u 1 20u)
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim dc 20u pwl(0 20u 1 20u)
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj dc 20u pwl(0 20u 1 20u)
Rinj vdd bias_inj 10meg
Iint vdd bias_int dc 20u pwl(0 20u 1 20u)
Rint vdd bias_int 10meg
Ibuf vdd bias_buf dc 20u pwl(0 20u 1 20u)
Rbuf vdd bias_buf 10meg

* STIMULUS
* The n side mirrors the p side about the TX common mode, so an offset sweep leaves the
* common mode at the pins where it is.
Vcm cm 0 {vdd-0.4}
Vos_p src_p cm dc 0 ac 1
Eos_n src_n cm src_p cm -1
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

* LOOP
* limiter out -> integrator in, int -> buffer in, buffer out -> ctl, all _p to _p.
* The test sources carry no DC, so every analysis runs on the closed loop's operating point.
* The buffer input is a gate, so -v(int)/v(test) is the return ratio.
Xchain in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd vss offset_integrator
Vtest_p test_p int_p dc 0 ac 0
Vtest_n test_n int_n dc 0 ac 0
Xbuffer test_p test_n ctl_p ctl_n bias_buf vdd vss offset_buffer

* LOAD
* Four StrongARM inputs at 15 fF a side while evaluating (6.5 fF in reset), plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* SETTLING
* The step response starts from int_p 50 mV above and int_n 50 mV below 0.6 vdd. The power-up
* run sets kick to zero, because an .ic cannot be taken back and the integrator's caps must
* start that run discharged. A resistor that opened the kick instead moved a gmin-stepping
* point of the injector sweep next to its 1 mV crossing.
.param kick=1
.ic v(int_p)={kick*(0.6*vdd+0.05)} v(int_n)={kick*(0.6*vdd-0.05)}

* MEASURES
* Every measure has a name of its own, because a failed meas leaves an older value of the
* same name in place.
.control
set num_threads=1

* SETTLED STATE
op
let int_p_v = v(int_p)
let int_n_v = v(int_n)
let ctl_cm_v = (v(ctl_p)+v(ctl_n))/2
let out_cm_v = (v(out_p)+v(out_n))/2
print int_p_v int_n_v ctl_cm_v out_cm_v
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* CLOSED LOOP
ac dec 40 0.01 1e10
let chain_db = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
meas ac midband_db find chain_db at=10e6
let corner_edge_db = midband_db - 3
meas ac corner_hz when chain_db=corner_edge_db rise=1
let limiter_db = db((v(out_p)-v(out_n))/(v(ctle_p)-v(ctle_n)))
let limiter_gain_db = -1e3
meas ac limiter_gain_db find limiter_db at=10e6
if limiter_gain_db = -1e3
  echo "loop: no limiter gain at 10 MHz, so the power-up band is taken as 1 mV at the limiter output"
  let limiter_gain_db = 0
end
let a_chain = 10^(midband_db/20)
let a_lim = 10^(limiter_gain_db/20)
set a_lim = "$&a_lim"
let corner_khz = corner_hz/1000
print a_chain corner_khz
set a_chain = "$&a_chain"

* RETURN RATIO
alter @vos_p[acmag]=0
alter @vtest_p[acmag]=0.5
alter @vtest_n[acmag]=-0.5
ac dec 40 0.01 1e10
let loop = -(v(int_p)-v(int_n))/(v(test_p)-v(test_n))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let integrator_db = db((v(int_p)-v(int_n))/(v(xintegrator.avg_p)-v(xintegrator.avg_n)))
let averaging = (v(xintegrator.avg_p)-v(xintegrator.avg_n))/(v(out_p)-v(out_n))
let averaging_db = db(averaging)
let averaging_deg = 180/pi*cph(averaging)
let buffer_db = db((v(ctl_p)-v(ctl_n))/(v(test_p)-v(test_n)))
let forward_db = db((v(out_p)-v(out_n))/(v(ctl_p)-v(ctl_n)))
meas ac t_dc_db find loop_db at=0.01
meas ac a_int_db find integrator_db at=0.01
meas ac a_buf_db find buffer_db at=0.01
meas ac a_fwd_db find forward_db at=0.01
meas ac crossover_hz when loop_db=0 fall=1
meas ac loop_crossover_deg find loop_deg when loop_db=0 fall=1
let t_dc = 10^(t_dc_db/20)
let a_int = 10^(a_int_db/20)
let a_buf = 10^(a_buf_db/20)
let a_fwd = 10^(a_fwd_db/20)
let crossover_khz = crossover_hz/1000
let phase_margin_deg = 180 + loop_crossover_deg
print t_dc a_int a_buf a_fwd crossover_khz phase_margin_deg

* POLES
* The integrator pole is where the loop is 3 dB down. The two averaging poles come from the
* -90 degree point of the RC network, where w0^2 = p1*p2 and |H| = 1/(w0*(1/p1+1/p2)).
let integrator_edge_db = t_dc_db - 3
meas ac integrator_pole_hz when loop_db=integrator_edge_db fall=1
meas ac averaging_f90_hz when averaging_deg=-90 fall=1
meas ac averaging_f90_db find averaging_db when averaging_deg=-90 fall=1
let pole_sum_hz = averaging_f90_hz/10^(averaging_f90_db/20)
let pole_root_hz = sqrt(pole_sum_hz*pole_sum_hz/4 - averaging_f90_hz*averaging_f90_hz)
let averaging_pole1_khz = (pole_sum_hz/2 - pole_root_hz)/1000
let averaging_pole2_khz = (pole_sum_hz/2 + pole_root_hz)/1000
let forward_edge_db = a_fwd_db - 3
meas ac forward_pole_hz when forward_db=forward_edge_db fall=1
let forward_pole_mhz = forward_pole_hz/1e6
let pole_ratio = averaging_pole1_khz/crossover_khz
print integrator_pole_hz averaging_pole1_khz averaging_pole2_khz forward_pole_mhz pole_ratio

* STABILITY
* Loop polynomial (1+s/wi)(1+s/w1)(1+s/w2)(1+s/wf) + T_DC = a4 s^4 + a3 s^3 + a2 s^2 + a1 s + a0.
let ti = 1/(2*pi*integrator_pole_hz)
let t1 = 1/(2*pi*1000*averaging_pole1_khz)
let t2 = 1/(2*pi*1000*averaging_pole2_khz)
let tf = 1/(2*pi*forward_pole_hz)
let a4 = ti*t1*t2*tf
let a3 = ti*t1*t2 + ti*t1*tf + ti*t2*tf + t1*t2*tf
let a2 = ti*t1 + ti*t2 + ti*tf + t1*t2 + t1*tf + t2*tf
let a1 = ti + t1 + t2 + tf
let a0 = 1 + t_dc
let routh_first = a3*a2/(a4*a1)
let routh_second = a3*a2*a1/(a4*a1*a1 + a3*a3*a0)
let wc = 2*pi*crossover_hz
let model_margin_deg = 180 - 180/pi*(atan(wc*ti) + atan(wc*t1) + atan(wc*t2) + atan(wc*tf))
print routh_first routh_second model_margin_deg

* INJECTOR RANGE
* The offset is read at the ctle pins, behind the 2:1 divider of the source into the termination.
* Each side is swept out from zero to 250 mV at the pins, so every sweep starts from the settled
* loop. Under the kit's ngspice mode every sweep point falls back to gmin stepping, which now and
* then lands on a solution with a node far outside the rails. Such points, and points whose
* residual exceeds the applied offset, are left out, and the range is interpolated between the
* valid points on either side of the 1 mV crossing.
let points_rejected = 0
set points_rejected = "$&points_rejected"
foreach side 1 -1
  let stop = 0.25*$side
  let step = 0.002*$side
  set stop = "$&stop"
  set step = "$&step"
  dc vos_p 0 $stop $step
  let input_mv = $side*1000*(v(in_p)-v(in_n))
  let residual_mv = $side*1000*(v(out_p)-v(out_n))/$a_chain
  let high = v(vdd) + 0.05
  let valid = (v(ctl_p) le high) * (v(ctl_p) ge -0.05) * (v(ctl_n) le high) * (v(ctl_n) ge -0.05)
  let valid = valid * (v(int_p) le high) * (v(int_p) ge -0.05) * (v(int_n) le high) * (v(int_n) ge -0.05)
  let valid = valid * (abs(residual_mv) le input_mv + 1)
  let rejected = length(valid) - mean(valid)*length(valid) + $points_rejected
  set points_rejected = "$&rejected"
  let index = 1
  let last = 0
  let range = -1
  while index < length(input_mv)
    if valid[index] = 1
      if residual_mv[index] ge 1
        let range = input_mv[last] + (1 - residual_mv[last])*(input_mv[index] - input_mv[last])/(residual_mv[index] - residual_mv[last])
        break
      end
      let last = index
    end
    let index = index + 1
  end
  if $side > 0
    set range_high = "$&range"
  else
    set range_low = "$&range"
  end
end
let range_points_rejected = $points_rejected
print range_points_rejected
if $range_high > 0
  if $range_low > 0
    let injector_range_high_mv = $range_high
    let injector_range_low_mv = $range_low
    let injector_range_mv = injector_range_low_mv
    if injector_range_high_mv < injector_range_low_mv
      let injector_range_mv = injector_range_high_mv
    end
    print injector_range_high_mv injector_range_low_mv injector_range_mv
  end
end
if $range_high < 0
  echo "loop: the positive offset sweep never reached 1 mV of residual"
end
if $range_low < 0
  echo "loop: the negative offset sweep never reached 1 mV of residual"
end

* STEP RESPONSE
tran 0.2u 400u
let int_error = v(int_p)-v(int_n)
meas tran int_error_least min int_error from=0 to=400u
meas tran settle_time when int_error=0.001 fall=1
let int_error_min_mv = 1000*int_error_least
let settle_us = 1e6*settle_time
print int_error_min_mv settle_us

* POWER-UP
* The supply and every bias current ramp from zero in 1 us with all nodes discharged, while the
* TX idles at its common mode. A fast ramp is the worst case, because during a slow one the
* integrator already charges. Vos_p stands for the chain's raw offset, 30 mV (3 sigma) at the
* pins. The loop has settled once the limiter output stays within 1 mV at the limiter input
* (times the limiter's gain) of its value at the end of the run. The offset at lock, 22 us after
* the ramp, is read at the limiter input, since a larger offset saturates the limiter. A loop
* that misses prints the window's 300 us as its settling time.
let ramp_end = 1u
let run_end = ramp_end + 300u
let lock_time = ramp_end + 22u
let tail_start = run_end - 20u
set ramp_end = "$&ramp_end"
set run_end = "$&run_end"
set lock_time = "$&lock_time"
set tail_start = "$&tail_start"
set raw_offset = 0.03
alterparam kick=0
reset
alter vos_p dc=$raw_offset
alter @vdd[pwl] = [ 0 0 $ramp_end $vdd_level ]
alter @ictle[pwl] = [ 0 0 $ramp_end 20u ]
alter @ilim[pwl] = [ 0 0 $ramp_end 20u ]
alter @iinj[pwl] = [ 0 0 $ramp_end 20u ]
alter @iint[pwl] = [ 0 0 $ramp_end 20u ]
alter @ibuf[pwl] = [ 0 0 $ramp_end 20u ]
tran 0.5u $run_end
let offset_out = v(out_p)-v(out_n)
let offset_in = v(ctle_p)-v(ctle_n)
let offset_end = offset_out[length(offset_out)-1]
let offset_band = 0.001*$a_lim
let offset_error = abs(offset_out - offset_end)
let offset_settle_time = -1
let offset_lock = -1e3
let offset_tail_max = -1e3
let offset_tail_min = 1e3
meas tran offset_settle_time when offset_error=offset_band cross=last
meas tran offset_lock find offset_in at=$lock_time
meas tran offset_tail_max max offset_out from=$tail_start to=$run_end
meas tran offset_tail_min min offset_out from=$tail_start to=$run_end

* JUDGING THE POWER-UP
* The end is the final value only if the run reached it and its last 20 us move less than a
* quarter of the band, and only a loop that removed three quarters of the raw offset has
* settled at all. A meas over a window past the data returns zero instead of failing.
let offset_run_end = time[length(time)-1]
let offset_final_mv = 1000*offset_end/$a_lim
let offset_drift_mv = 1000*(offset_tail_max - offset_tail_min)/$a_lim
let settled = 1
if offset_run_end < 0.999*$run_end
  echo "loop: the power-up run stopped before its end"
  let settled = 0
end
if offset_settle_time < 0
  echo "loop: the limiter output never crossed its settling band after power-up"
  let settled = 0
end
if (offset_tail_max = -1e3) | (offset_tail_min = 1e3)
  echo "loop: the power-up run has no offset over its last 20 us"
  let settled = 0
end
if offset_drift_mv > 0.25
  echo "loop: the limiter output still moves at the end of the power-up run"
  let settled = 0
end
if abs(offset_final_mv) > 250*$raw_offset
  echo "loop: the offset loop left more than a quarter of the raw offset after power-up"
  let settled = 0
end
let offset_settle_us = 300
if settled = 1
  let offset_settle_us = 1e6*(offset_settle_time - $ramp_end)
end
let offset_settled = settled
print offset_settled offset_settle_us offset_final_mv offset_drift_mv
if offset_lock = -1e3
  echo "loop: the power-up run has no offset at the lock time"
else
  let offset_lock_mv = 1000*offset_lock
  print offset_lock_mv
end
.endc

.end
