amp chain input-referred offset with the offset loop settled and with it held open

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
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

* STIMULUS
* Both inputs at the TX common mode and no data, so the loop cancels offset and nothing else.
Vcm cm 0 {vdd-0.4}
Vin_p src_p cm dc 0 ac 0.5
Vin_n src_n cm dc 0 ac -0.5
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

.include $ROOT/spice/amp_chain.spice

* LOOP
* Rclose is a wire while the loop is closed. For the open-loop reading it is altered to 1 Tohm
* and Rhold ties both ctl pins to the settled ctl common mode instead.
Xchain in_p in_n out_p out_n ctle_p ctle_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd vss offset_integrator
Xbuffer int_p int_n buffer_p buffer_n bias_buf vdd vss offset_buffer
Rclose_p buffer_p ctl_p 1m
Rclose_n buffer_n ctl_n 1m
Vhold hold 0 {0.6*vdd}
Rhold_p hold ctl_p 1e12
Rhold_n hold ctl_n 1e12

* LOAD
* Four StrongARM inputs at 15 fF a side while evaluating (6.5 fF in reset), plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* SLICER
* One StrongARM on its own supply, driven from bench sources at the limiter's output common
* mode through about the limiter's output resistance and drain capacitance. The n side mirrors
* the p side, so the differential input is twice Vslicer_p.
Vdd_slicer vdd_slicer 0 {vdd}
Vslicer_cm slicer_cm 0 {vdd-0.5}
Vslicer_p slicer_src_p slicer_cm dc 0 PWL(0 0 1n 0)
Eslicer_n slicer_src_n slicer_cm slicer_src_p slicer_cm -1
Rslicer_p slicer_src_p slicer_p 400
Rslicer_n slicer_src_n slicer_n 400
Cslicer_in_p slicer_p 0 30f
Cslicer_in_n slicer_n 0 30f
* 750 MHz through 50 ohm with 40 ps edges, first rise at 0.333 ns
Vclk clk_src 0 PULSE(0 {vdd} 0.333n 40p 40p 626.7p 1.3333n)
Rclk clk_src clk 50
Xslicer slicer_p slicer_n clk slicer_q slicer_qb vdd_slicer vss strongarm
* deserializer and bbpd data pins
Cslicer_q slicer_q 0 16f
Cslicer_qb slicer_qb 0 16f

* MEASURES
.control
set num_threads=1
option noinit
ac lin 1 10e6 10e6
let a_chain = mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
print a_chain
set a_chain = "$&a_chain"

op
let offset_residual_mv = abs(1000*(v(out_p)-v(out_n))/$a_chain)
let ctl_cm = (v(ctl_p)+v(ctl_n))/2
let int_diff_mv = 1000*(v(int_p)-v(int_n))
let slicer_cm_v = (v(out_p)+v(out_n))/2
print offset_residual_mv int_diff_mv slicer_cm_v
set ctl_cm = "$&ctl_cm"
set slicer_cm = "$&slicer_cm_v"

alter vhold dc=$ctl_cm
alter rclose_p = 1e12
alter rclose_n = 1e12
alter rhold_p = 1m
alter rhold_n = 1m
op
let raw_offset_mv = 1000*(v(out_p)-v(out_n))/$a_chain
print raw_offset_mv

* SLICER OFFSET
* The slicer's last decision moves its threshold, so the threshold is searched twice by
* bisection, once after a decision at -100 mV and once after one at +100 mV. The offset is
* the centre of the two and the hysteresis their distance. A trial holds the prior input for
* the first clock edge, steps to the trial input in the reset phase, and reads q - qb at
* 2.5 ns, while the keeper holds the second decision. A search whose answer sits at an end of
* the +-100 mV range has not found the threshold, and then nothing is printed.
alter vslicer_cm dc=$slicer_cm
set found = 0
foreach prior -0.05 0.05
  set low = -0.1
  set high = 0.1
  set moved_low = 0
  set moved_high = 0
  repeat 9
    let trial = ($low + $high)/2
    let half_trial = trial/2
    set trial = "$&trial"
    set half_trial = "$&half_trial"
    alter @vslicer_p[pwl] = [ 0 $prior 1.1n $prior 1.15n $half_trial ]
    tran 5p 2.5n
    let decision = v(slicer_q)-v(slicer_qb)
    if decision[length(decision)-1] > 0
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
  if $prior < 0
    let after_low = 500*($low + $high)
    set after_low = "$&after_low"
  else
    let after_high = 500*($low + $high)
    set after_high = "$&after_high"
  end
end
if $found = 2
  let slicer_offset_mv = ($after_low + $after_high)/2
  let slicer_hysteresis_mv = $after_low - $after_high
  print slicer_offset_mv slicer_hysteresis_mv
else
  echo "slicer: a threshold search did not find the threshold within +-100 mV"
end
.endc

.end
