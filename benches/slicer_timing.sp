StrongARM slicer: resolution at 10 mV, clock to q at 300 mV, kickback and power
* SUPPLIES
Vdd_small vdd_small 0 {vdd}
Vdd_large vdd_large 0 {vdd}

* CLOCK
* 750 MHz through 50 ohm with 40 ps edges, rising at 0.333 ns + k * 1.333 ns
Vclk clk_src 0 PULSE(0 {vdd} 0.333n 40p 40p 626.7p 1.3333n)
Rclk clk_src clk 50

* STIMULUS
* The sign flips every cycle in the middle of reset, so any memory of the last decision shows up.
* The common mode is the amp chain's output at ss (vdd - 0.56 V, 1.15 V), the lowest of the three
* corners and the slowest for the nfet input pair, so tt (1.32 V) and ff (1.48 V) are timed
* below their own common mode. The source is the limiter's output resistance at ss (365 ohm)
* with its drain (99 fF), the route (20 fF) and the other three slicers (30 fF).
.param vcm={vdd-0.56}
.param small=0.010
.param large=0.300
Vsp sp_src 0 PULSE({vcm+small/2} {vcm-small/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vsn sn_src 0 PULSE({vcm-small/2} {vcm+small/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vlp lp_src 0 PULSE({vcm+large/2} {vcm-large/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vln ln_src 0 PULSE({vcm-large/2} {vcm+large/2} 1.3n 50p 50p 1.2833n 2.6667n)
Rsp sp_src sp 365
Rsn sn_src sn 365
Rlp lp_src lp 365
Rln ln_src ln 365
Csp sp 0 150f
Csn sn 0 150f
Clp lp 0 150f
Cln ln 0 150f

* DEVICES UNDER TEST
Xsmall sp sn clk q_small qb_small vdd_small 0 strongarm
Xlarge lp ln clk q_large qb_large vdd_large 0 strongarm

* LOADS
* deserializer and bbpd data pins, 16 fF on each output
Cq1 q_small 0 16f
Cq2 qb_small 0 16f
Cq3 q_large 0 16f
Cq4 qb_large 0 16f

* MEASURES
.control
set num_threads=1
tran 1p 12n
meas tran vsup avg v(vdd_small) from=1n to=2n
let half = vsup/2

* RESOLUTION AT 10 MV
* The edge at 5.667 ns decides in_p > in_n and the one at 7.0 ns reverses it, so q_small rises
* once and falls once between 5.4 and 7.8 ns, and qb_small does the same between 4.1 and 6.5 ns.
* A crossing comes from the time a node spends high in that window and the first moment of that
* time, so a slicer that does not resolve gives no figure and no measure fails. High is a ramp
* across 0.2 V about the midpoint rather than a step, so that the integrals interpolate.
let ramp = (v(clk) - half)/0.2 + 0.5
let clk_on = (ramp gt 1) + (ramp gt 0)*(ramp le 1)*ramp
let ramp = (v(q_small) - half)/0.2 + 0.5
let q_high = (ramp gt 1) + (ramp gt 0)*(ramp le 1)*ramp
let ramp = (v(qb_small) - half)/0.2 + 0.5
let qb_high = (ramp gt 1) + (ramp gt 0)*(ramp le 1)*ramp
let clock_on = clk_on*(time gt 5.4e-9)*(time lt 6.6e-9)
let q_on = q_high*(time gt 5.4e-9)*(time lt 7.8e-9)
let clock_late_on = clk_on*(time gt 4.1e-9)*(time lt 5.3e-9)
let qb_on = qb_high*(time gt 4.1e-9)*(time lt 6.5e-9)
let clock_width = integ(clock_on)
let clock_moment = integ(clock_on*time)
let q_width = integ(q_on)
let q_moment = integ(q_on*time)
let clock_late_width = integ(clock_late_on)
let clock_late_moment = integ(clock_late_on*time)
let qb_width = integ(qb_on)
let qb_moment = integ(qb_on*time)
let last = length(time)-1
let clock_rise = clock_moment[last]/clock_width[last] - clock_width[last]/2
let clock_late_rise = clock_late_moment[last]/clock_late_width[last] - clock_late_width[last]/2
if q_width[last] gt 1e-11
  if qb_width[last] gt 1e-11
    let q_rise = q_moment[last]/q_width[last] - q_width[last]/2
    let qb_rise = qb_moment[last]/qb_width[last] - qb_width[last]/2
    let resolve_q = q_rise - clock_rise
    let resolve_qb = qb_rise - clock_late_rise
    let resolve_10mv_ps = 1e12*resolve_q
    if resolve_qb gt resolve_q
      let resolve_10mv_ps = 1e12*resolve_qb
    end
    print resolve_10mv_ps
  end
end

* LARGE INPUT
meas tran clk_to_q_rise trig v(clk) val=$&half td=5.6n rise=1 targ v(q_large) val=$&half td=5.6n rise=1
meas tran clk_to_q_fall trig v(clk) val=$&half td=6.9n rise=1 targ v(q_large) val=$&half td=6.9n fall=1
meas tran clk_to_qb_rise trig v(clk) val=$&half td=4.3n rise=1 targ v(qb_large) val=$&half td=4.3n rise=1
let kick = v(lp) - v(ln) - v(lp_src) + v(ln_src)
* window holds one decision and one reset with no input step
meas tran kickback_diff_pp pp kick from=5.5n to=6.6n
let kick_small = v(sp) - v(sn) - v(sp_src) + v(sn_src)
meas tran kickback_small_diff_pp pp kick_small from=5.5n to=6.6n

* POWER
meas tran current_small avg i(Vdd_small) from=4n to=12n
meas tran current_large avg i(Vdd_large) from=4n to=12n
let power_small_uw = -current_small*vsup*1e6
let power_large_uw = -current_large*vsup*1e6
print power_small_uw power_large_uw
.endc
.end
