StrongARM slicer: clock to q at 300 mV, resolution at 10 mV, kickback and power
* SUPPLIES
Vdd_small vdd_small 0 {vdd}
Vdd_large vdd_large 0 {vdd}

* CLOCK
* 750 MHz through 50 ohm with 40 ps edges, rising at 0.333 ns + k * 1.333 ns
Vclk clk_src 0 PULSE(0 {vdd} 0.333n 40p 40p 626.7p 1.3333n)
Rclk clk_src clk 50

* STIMULUS
* The sign flips every cycle in the middle of reset, so any memory of the last decision shows up.
* Limiter output resistance about 400 ohm a side, common mode 1.25 V.
.param vcm=1.25
.param small=0.010
.param large=0.300
Vsp sp_src 0 PULSE({vcm+small/2} {vcm-small/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vsn sn_src 0 PULSE({vcm-small/2} {vcm+small/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vlp lp_src 0 PULSE({vcm+large/2} {vcm-large/2} 1.3n 50p 50p 1.2833n 2.6667n)
Vln ln_src 0 PULSE({vcm-large/2} {vcm+large/2} 1.3n 50p 50p 1.2833n 2.6667n)
Rsp sp_src sp 400
Rsn sn_src sn 400
Rlp lp_src lp 400
Rln ln_src ln 400
* limiter drain and route capacitance, about 30 fF a side
Csp sp 0 30f
Csn sn 0 30f
Clp lp 0 30f
Cln ln 0 30f

* DEVICES UNDER TEST
Xsmall sp sn clk q_small qb_small vdd_small 0 strongarm
Xlarge lp ln clk q_large qb_large vdd_large 0 strongarm

* LOADS
* deserializer retime flop and bbpd inputs, about 6 fF on each output
Cq1 q_small 0 6f
Cq2 qb_small 0 6f
Cq3 q_large 0 6f
Cq4 qb_large 0 6f

* MEASURES
.control
set num_threads=1
tran 2p 12n
meas tran vsup avg v(vdd_small) from=1n to=2n
let half = vsup/2
* the edge at 5.667 ns decides in_p > in_n, those at 4.333 and 7.0 ns decide in_p < in_n
meas tran resolve_10mv_q trig v(clk) val=$&half td=5.6n rise=1 targ v(q_small) val=$&half td=5.6n rise=1
meas tran resolve_10mv_qb trig v(clk) val=$&half td=4.3n rise=1 targ v(qb_small) val=$&half td=4.3n rise=1
meas tran clk_to_q_rise trig v(clk) val=$&half td=5.6n rise=1 targ v(q_large) val=$&half td=5.6n rise=1
meas tran clk_to_q_fall trig v(clk) val=$&half td=6.9n rise=1 targ v(q_large) val=$&half td=6.9n fall=1
meas tran clk_to_qb_rise trig v(clk) val=$&half td=4.3n rise=1 targ v(qb_large) val=$&half td=4.3n rise=1
meas tran decide_10mv trig v(clk) val=$&half td=5.6n rise=1 targ v(xsmall.o_p) val=$&half td=5.6n fall=1
let kick = v(lp) - v(ln) - v(lp_src) + v(ln_src)
* window holds one decision and one reset with no input step
meas tran kickback_diff_pp pp kick from=5.5n to=6.6n
let kick_small = v(sp) - v(sn) - v(sp_src) + v(sn_src)
meas tran kickback_small_diff_pp pp kick_small from=5.5n to=6.6n
meas tran current_small avg i(Vdd_small) from=4n to=12n
meas tran current_large avg i(Vdd_large) from=4n to=12n
let power_small_uw = -current_small*vsup*1e6
let power_large_uw = -current_large*vsup*1e6
print power_small_uw power_large_uw
.endc
.end
