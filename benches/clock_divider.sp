Divider on ck0: duty, delay, power and start from the operating point
* SUPPLIES
Vdd_clock vdd_clock 0 {vdd}
Vdd_low vdd_low 0 {vdd}
Vdd_high vdd_high 0 {vdd}
Vdd_mid vdd_mid 0 {vdd}

* CLOCK
* Ring tap through 2 kohm into the real clock buffer. The tap of the second divider is shifted by
* half a period, so one divider starts from an operating point with clk low and the other with clk high.
.param lo=0.3
.param hi=1.5
.param period=1.33333n
.param edge=150p
.param width={period/2-edge}
Vp0 p0_src 0 PULSE({lo} {hi} {period/2} {edge} {edge} {width} {period})
Vn0 n0_src 0 PULSE({hi} {lo} {period/2} {edge} {edge} {width} {period})
Vp1 p1_src 0 PULSE({hi} {lo} {period/2} {edge} {edge} {width} {period})
Vn1 n1_src 0 PULSE({lo} {hi} {period/2} {edge} {edge} {width} {period})
* The third divider is clocked through 50 ohm from a source that holds vdd/2 until 1 ns, so its
* operating point has clk mid-rail. Edges are 40 ps.
Vmid ck_mid_src 0 PWL(0 {vdd/2} 1n {vdd/2} 1.04n 0 1.62667n 0 1.66667n {vdd} 2.29333n {vdd} 2.33333n 0 2.37333n 0 r=1.04n)
Rmid ck_mid_src ck_mid 50
Rp0 p0_src tap_p0 2k
Rn0 n0_src tap_n0 2k
Rp1 p1_src tap_p1 2k
Rn1 n1_src tap_n1 2k
Xbuf0 tap_p0 tap_n0 ck_low ckb_low vdd_clock 0 clock_buffer
Xbuf1 tap_p1 tap_n1 ck_high ckb_high vdd_clock 0 clock_buffer
* the other loads of ck0: two slicer clocks and the even deserializer clock pins
Cck0 ck_low 0 45f
Cck1 ck_high 0 45f
Cckb0 ckb_low 0 45f
Cckb1 ckb_high 0 45f
Cck2 ck_mid 0 45f

* DEVICES UNDER TEST
Xlow ck_low div2_low div4_low vdd_low 0 divider
Xhigh ck_high div2_high div4_high vdd_high 0 divider
Xmid ck_mid div2_mid div4_mid vdd_mid 0 divider

* LOADS
* clock pins of the 16 word flops in the two deserializers, about 5 fF each
Cw0 div4_low 0 84f
Cw1 div4_high 0 84f
Cw2 div4_mid 0 84f

* START STATE
* Nodesets pull the operating point towards mid-rail on every storage node. The printout after op
* shows where each divider settled before the transient starts from it.
.nodeset v(xlow.qb2)=0.9 v(xlow.h_x)=0.9 v(xlow.h_y)=0.9 v(xlow.qb4)=0.9 v(xlow.q_x)=0.9 v(xlow.q_y)=0.9
.nodeset v(xmid.qb2)=0.9 v(xmid.h_x)=0.9 v(xmid.h_y)=0.9 v(xmid.qb4)=0.9 v(xmid.q_x)=0.9 v(xmid.q_y)=0.9
.nodeset v(xhigh.qb2)=0.9 v(xhigh.h_x)=0.9 v(xhigh.h_y)=0.9 v(xhigh.qb4)=0.9 v(xhigh.q_x)=0.9 v(xhigh.q_y)=0.9

* MEASURES
.control
set num_threads=1
op
print v(xlow.qb2) v(xlow.qb4) v(div2_low) v(div4_low) v(ck_low)
print v(xhigh.qb2) v(xhigh.qb4) v(div2_high) v(div4_high) v(ck_high)
print v(xmid.qb2) v(xmid.qb4) v(div2_mid) v(div4_mid) v(ck_mid)
tran 2p 40n
meas tran vsup avg v(vdd_low) from=1n to=2n
let half = vsup/2
* start: first full-swing edge of clk_div4 after t = 0
meas tran start_div4_low when v(div4_low)=$&half rise=1
meas tran start_div4_high when v(div4_high)=$&half rise=1
meas tran start_div4_mid when v(div4_mid)=$&half rise=1
meas tran mid_r4 when v(div4_mid)=$&half td=24n rise=1
meas tran mid_f4 when v(div4_mid)=$&half td=$&mid_r4 fall=1
meas tran mid_r4b when v(div4_mid)=$&half td=$&mid_f4 rise=1
let duty_div4_mid = (mid_f4 - mid_r4)/(mid_r4b - mid_r4)
print duty_div4_mid
* duty and delay in steady state, from 24 ns on
meas tran r2 when v(div2_low)=$&half td=24n rise=1
meas tran f2 when v(div2_low)=$&half td=$&r2 fall=1
meas tran r2b when v(div2_low)=$&half td=$&f2 rise=1
meas tran r4 when v(div4_low)=$&half td=24n rise=1
meas tran f4 when v(div4_low)=$&half td=$&r4 fall=1
meas tran r4b when v(div4_low)=$&half td=$&f4 rise=1
let duty_div2 = (f2 - r2)/(r2b - r2)
let duty_div4 = (f4 - r4)/(r4b - r4)
let period_div4 = r4b - r4
print duty_div2 duty_div4 period_div4
* ck0 rises 2.0 ns before the divider's own edge at 26 ns, so the delay is taken from 25.2 ns on
meas tran ck_edge when v(ck_low)=$&half td=25.2n rise=1
meas tran div2_edge when v(div2_low)=$&half td=$&ck_edge cross=1
meas tran div4_edge when v(div4_low)=$&half td=$&ck_edge cross=1
let delay_ck_div2 = div2_edge - ck_edge
let delay_ck_div4 = div4_edge - ck_edge
print delay_ck_div2 delay_ck_div4
meas tran high_r4 when v(div4_high)=$&half td=24n rise=1
meas tran high_f4 when v(div4_high)=$&half td=$&high_r4 fall=1
meas tran high_r4b when v(div4_high)=$&half td=$&high_f4 rise=1
let duty_div4_high = (high_f4 - high_r4)/(high_r4b - high_r4)
print duty_div4_high
meas tran current_divider avg i(Vdd_low) from=24n to=40n
let power_divider_uw = -current_divider*vsup*1e6
print power_divider_uw
.endc
.end
