Clock buffers on the four ring taps: delay, ck/ckb skew, quadrature, duty and power
* SUPPLIES
Vdd_buffer vdd_buffer 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* RING TAPS
* Stage outputs 45 degrees apart at 750 MHz, 0.3 V to 1.5 V with 150 ps edges, through 2 kohm.
.param lo=0.3
.param hi=1.5
.param period=1.33333n
.param edge=150p
.param width={period/2-edge}
.param step={period/8}
Vp0 p0_src 0 PULSE({lo} {hi} {1*period} {edge} {edge} {width} {period})
Vn0 n0_src 0 PULSE({hi} {lo} {1*period} {edge} {edge} {width} {period})
Vp1 p1_src 0 PULSE({lo} {hi} {1*period+step} {edge} {edge} {width} {period})
Vn1 n1_src 0 PULSE({hi} {lo} {1*period+step} {edge} {edge} {width} {period})
Vp2 p2_src 0 PULSE({lo} {hi} {1*period+2*step} {edge} {edge} {width} {period})
Vn2 n2_src 0 PULSE({hi} {lo} {1*period+2*step} {edge} {edge} {width} {period})
Vp3 p3_src 0 PULSE({lo} {hi} {1*period+3*step} {edge} {edge} {width} {period})
Vn3 n3_src 0 PULSE({hi} {lo} {1*period+3*step} {edge} {edge} {width} {period})
Rp0 p0_src tap_p0 2k
Rn0 n0_src tap_n0 2k
Rp1 p1_src tap_p1 2k
Rn1 n1_src tap_n1 2k
Rp2 p2_src tap_p2 2k
Rn2 n2_src tap_n2 2k
Rp3 p3_src tap_p3 2k
Rn3 n3_src tap_n3 2k

* DEVICES UNDER TEST
* stages 1 and 3 carry the dummies
Xbuf0 tap_p0 tap_n0 ck0 ck180 vdd_buffer 0 clock_buffer
Xbuf1 tap_p1 tap_n1 dummy45 dummy225 vdd_buffer 0 clock_buffer
Xbuf2 tap_p2 tap_n2 ck90 ck270 vdd_buffer 0 clock_buffer
Xbuf3 tap_p3 tap_n3 dummy135 dummy315 vdd_buffer 0 clock_buffer

* LOADS
* Every output drives two slicer clocks and one flop clock group (deserializer clk pins, about 12 um of gate, 20 fF).
Vcm_p cm_p 0 1.26
Vcm_n cm_n 0 1.24
.subckt clock_load clk vdd
Xa cm_p cm_n clk qa qba vdd 0 strongarm
Xb cm_p cm_n clk qb qbb vdd 0 strongarm
Cflop clk 0 20f
.ends
.global cm_p cm_n
Xl0 ck0 vdd_load clock_load
Xl1 ck180 vdd_load clock_load
Xl2 ck90 vdd_load clock_load
Xl3 ck270 vdd_load clock_load
Xl4 dummy45 vdd_load clock_load
Xl5 dummy225 vdd_load clock_load
Xl6 dummy135 vdd_load clock_load
Xl7 dummy315 vdd_load clock_load

* MEASURES
.control
set num_threads=1
tran 1p 12n
meas tran vsup avg v(vdd_buffer) from=1n to=2n
let half = vsup/2
let tap0 = v(tap_p0) - v(tap_n0)
let tap2 = v(tap_p2) - v(tap_n2)
meas tran delay_rise trig tap0 val=0 td=6n rise=1 targ v(ck0) val=$&half td=6n rise=1
meas tran delay_fall trig tap0 val=0 td=6n fall=1 targ v(ck0) val=$&half td=6n fall=1
meas tran skew_ck_rise trig v(ck180) val=$&half td=6n fall=1 targ v(ck0) val=$&half td=6n rise=1
meas tran skew_ck_fall trig v(ck180) val=$&half td=6n rise=1 targ v(ck0) val=$&half td=6n fall=1
meas tran t0 when v(ck0)=$&half td=6n rise=1
meas tran t90 when v(ck90)=$&half td=$&t0 rise=1
meas tran t180 when v(ck180)=$&half td=$&t90 rise=1
meas tran t270 when v(ck270)=$&half td=$&t180 rise=1
meas tran t360 when v(ck0)=$&half td=$&t270 rise=1
let quarter = 1.33333e-9/4
let quad_0_90 = t90 - t0 - quarter
let quad_90_180 = t180 - t90 - quarter
let quad_180_270 = t270 - t180 - quarter
let quad_270_360 = t360 - t270 - quarter
print quad_0_90 quad_90_180 quad_180_270 quad_270_360
meas tran t0_fall when v(ck0)=$&half td=$&t0 fall=1
let duty_ck0 = (t0_fall - t0)/1.33333e-9
print duty_ck0
let lo_level = 0.2*vsup
let hi_level = 0.8*vsup
meas tran rise_20_80 trig v(ck0) val=$&lo_level td=6.5n rise=1 targ v(ck0) val=$&hi_level td=6.5n rise=1
meas tran fall_80_20 trig v(ck0) val=$&hi_level td=7n fall=1 targ v(ck0) val=$&lo_level td=7n fall=1
meas tran current_buffers avg i(Vdd_buffer) from=4n to=12n
let power_four_buffers_mw = -current_buffers*vsup*1e3
print power_four_buffers_mw
.endc
.end
