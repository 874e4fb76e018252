deserializer halves with the real divider and clock buffers, PRBS7 on the data samples and a second pattern on the edge samples

* SUPPLIES
Vdd_clock vdd_clock 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}
Vdd_deser vdd_deser 0 {vdd}

* RING TAPS
* Stages 0 and 2 only, 0.3 V to 1.5 V with 150 ps edges through 2 kohm. Tap 0 crosses at 1.0 ns + k * 1.333 ns.
.param lo=0.3
.param hi=1.5
.param period=1.33333n
.param edge=150p
.param width={period/2-edge}
.param step={period/8}
.param start={1n-edge/2}
Vp0 p0_src 0 PULSE({lo} {hi} {start} {edge} {edge} {width} {period})
Vn0 n0_src 0 PULSE({hi} {lo} {start} {edge} {edge} {width} {period})
Vp2 p2_src 0 PULSE({lo} {hi} {start+2*step} {edge} {edge} {width} {period})
Vn2 n2_src 0 PULSE({hi} {lo} {start+2*step} {edge} {edge} {width} {period})
Rp0 p0_src tap_p0 2k
Rn0 n0_src tap_n0 2k
Rp2 p2_src tap_p2 2k
Rn2 n2_src tap_n2 2k

* CLOCK BUFFERS
Xbuf0 tap_p0 tap_n0 ck0 ck180 vdd_clock 0 clock_buffer
Xbuf2 tap_p2 tap_n2 ck90 ck270 vdd_clock 0 clock_buffer

* SLICER STAND-INS
* Full-swing steps with 60 ps edges through 1 kohm, centred at the slicer clock to q after each buffered clock rises.
* The corner is told apart by its supply. The buffer delays were measured with these clock loads (211, 253, 176 ps).
.param tbuf={vdd < 1.75 ? 253p : (vdd > 1.85 ? 176p : 211p)}
.param tq={vdd < 1.75 ? 350p : (vdd > 1.85 ? 200p : 250p)}
.param first={1n+tbuf+tq}
.param ramp=60p
Vd0 d0_src 0 PWL(
+ 0 0 {first+3*period+0-ramp/2} 0 {first+3*period+0+ramp/2} {vdd} {first+4*period+0-ramp/2} {vdd} {first+4*period+0+ramp/2} 0 {first+6*period+0-ramp/2} 0 {first+6*period+0+ramp/2} {vdd}
+ {first+7*period+0-ramp/2} {vdd} {first+7*period+0+ramp/2} 0 {first+9*period+0-ramp/2} 0 {first+9*period+0+ramp/2} {vdd} {first+11*period+0-ramp/2} {vdd} {first+11*period+0+ramp/2} 0 {first+12*period+0-ramp/2} 0 {first+12*period+0+ramp/2} {vdd}
+ {first+14*period+0-ramp/2} {vdd} {first+14*period+0+ramp/2} 0 {first+15*period+0-ramp/2} 0 {first+15*period+0+ramp/2} {vdd} {first+16*period+0-ramp/2} {vdd} {first+16*period+0+ramp/2} 0 {first+17*period+0-ramp/2} 0 {first+17*period+0+ramp/2} {vdd}
+ {first+19*period+0-ramp/2} {vdd} {first+19*period+0+ramp/2} 0 {first+20*period+0-ramp/2} 0 {first+20*period+0+ramp/2} {vdd} {first+24*period+0-ramp/2} {vdd} {first+24*period+0+ramp/2} 0 {first+25*period+0-ramp/2} 0 {first+25*period+0+ramp/2} {vdd}
+ {first+27*period+0-ramp/2} {vdd} {first+27*period+0+ramp/2} 0 {first+30*period+0-ramp/2} 0 {first+30*period+0+ramp/2} {vdd} {first+32*period+0-ramp/2} {vdd} {first+32*period+0+ramp/2} 0 {first+33*period+0-ramp/2} 0 {first+33*period+0+ramp/2} {vdd}
+ {first+34*period+0-ramp/2} {vdd} {first+34*period+0+ramp/2} 0 {first+36*period+0-ramp/2} 0 {first+36*period+0+ramp/2} {vdd} {first+37*period+0-ramp/2} {vdd} {first+37*period+0+ramp/2} 0 {first+38*period+0-ramp/2} 0 {first+38*period+0+ramp/2} {vdd}
+ {first+41*period+0-ramp/2} {vdd} {first+41*period+0+ramp/2} 0 {first+42*period+0-ramp/2} 0 {first+42*period+0+ramp/2} {vdd} {first+45*period+0-ramp/2} {vdd} {first+45*period+0+ramp/2} 0 {first+47*period+0-ramp/2} 0 {first+47*period+0+ramp/2} {vdd}
+ {first+49*period+0-ramp/2} {vdd} {first+49*period+0+ramp/2} 0 {first+51*period+0-ramp/2} 0 {first+51*period+0+ramp/2} {vdd} {first+52*period+0-ramp/2} {vdd} {first+52*period+0+ramp/2} 0 {first+53*period+0-ramp/2} 0 {first+53*period+0+ramp/2} {vdd}
+ {first+54*period+0-ramp/2} {vdd} {first+54*period+0+ramp/2} 0 {first+55*period+0-ramp/2} 0 {first+55*period+0+ramp/2} {vdd} {first+56*period+0-ramp/2} {vdd} {first+56*period+0+ramp/2} 0 {first+57*period+0-ramp/2} 0 {first+57*period+0+ramp/2} {vdd}
+ {first+64*period+0-ramp/2} {vdd} {first+64*period+0+ramp/2} 0 {first+70*period+0-ramp/2} 0 {first+70*period+0+ramp/2} {vdd} {first+71*period+0-ramp/2} {vdd} {first+71*period+0+ramp/2} 0 )
Vd1 d1_src 0 PWL(
+ 0 0 {first+6*period+period/2-ramp/2} 0 {first+6*period+period/2+ramp/2} {vdd} {first+7*period+period/2-ramp/2} {vdd} {first+7*period+period/2+ramp/2} 0 {first+12*period+period/2-ramp/2} 0 {first+12*period+period/2+ramp/2} {vdd}
+ {first+14*period+period/2-ramp/2} {vdd} {first+14*period+period/2+ramp/2} 0 {first+18*period+period/2-ramp/2} 0 {first+18*period+period/2+ramp/2} {vdd} {first+19*period+period/2-ramp/2} {vdd} {first+19*period+period/2+ramp/2} 0 {first+20*period+period/2-ramp/2} 0 {first+20*period+period/2+ramp/2} {vdd}
+ {first+21*period+period/2-ramp/2} {vdd} {first+21*period+period/2+ramp/2} 0 {first+24*period+period/2-ramp/2} 0 {first+24*period+period/2+ramp/2} {vdd} {first+28*period+period/2-ramp/2} {vdd} {first+28*period+period/2+ramp/2} 0 {first+30*period+period/2-ramp/2} 0 {first+30*period+period/2+ramp/2} {vdd}
+ {first+31*period+period/2-ramp/2} {vdd} {first+31*period+period/2+ramp/2} 0 {first+34*period+period/2-ramp/2} 0 {first+34*period+period/2+ramp/2} {vdd} {first+35*period+period/2-ramp/2} {vdd} {first+35*period+period/2+ramp/2} 0 {first+36*period+period/2-ramp/2} 0 {first+36*period+period/2+ramp/2} {vdd}
+ {first+38*period+period/2-ramp/2} {vdd} {first+38*period+period/2+ramp/2} 0 {first+40*period+period/2-ramp/2} 0 {first+40*period+period/2+ramp/2} {vdd} {first+43*period+period/2-ramp/2} {vdd} {first+43*period+period/2+ramp/2} 0 {first+44*period+period/2-ramp/2} 0 {first+44*period+period/2+ramp/2} {vdd}
+ {first+45*period+period/2-ramp/2} {vdd} {first+45*period+period/2+ramp/2} 0 {first+46*period+period/2-ramp/2} 0 {first+46*period+period/2+ramp/2} {vdd} {first+47*period+period/2-ramp/2} {vdd} {first+47*period+period/2+ramp/2} 0 {first+49*period+period/2-ramp/2} 0 {first+49*period+period/2+ramp/2} {vdd}
+ {first+54*period+period/2-ramp/2} {vdd} {first+54*period+period/2+ramp/2} 0 {first+55*period+period/2-ramp/2} 0 {first+55*period+period/2+ramp/2} {vdd} {first+56*period+period/2-ramp/2} {vdd} {first+56*period+period/2+ramp/2} 0 {first+60*period+period/2-ramp/2} 0 {first+60*period+period/2+ramp/2} {vdd}
+ {first+63*period+period/2-ramp/2} {vdd} {first+63*period+period/2+ramp/2} 0 {first+66*period+period/2-ramp/2} 0 {first+66*period+period/2+ramp/2} {vdd} {first+67*period+period/2-ramp/2} {vdd} {first+67*period+period/2+ramp/2} 0 {first+69*period+period/2-ramp/2} 0 {first+69*period+period/2+ramp/2} {vdd}
+ {first+70*period+period/2-ramp/2} {vdd} {first+70*period+period/2+ramp/2} 0 {first+72*period+period/2-ramp/2} 0 {first+72*period+period/2+ramp/2} {vdd} {first+74*period+period/2-ramp/2} {vdd} {first+74*period+period/2+ramp/2} 0 {first+75*period+period/2-ramp/2} 0 {first+75*period+period/2+ramp/2} {vdd} )
Ve0 e0_src 0 PWL(
+ 0 0 {first+2*period+period/4-ramp/2} 0 {first+2*period+period/4+ramp/2} {vdd} {first+4*period+period/4-ramp/2} {vdd} {first+4*period+period/4+ramp/2} 0 {first+5*period+period/4-ramp/2} 0 {first+5*period+period/4+ramp/2} {vdd}
+ {first+7*period+period/4-ramp/2} {vdd} {first+7*period+period/4+ramp/2} 0 {first+8*period+period/4-ramp/2} 0 {first+8*period+period/4+ramp/2} {vdd} {first+9*period+period/4-ramp/2} {vdd} {first+9*period+period/4+ramp/2} 0 {first+10*period+period/4-ramp/2} 0 {first+10*period+period/4+ramp/2} {vdd}
+ {first+13*period+period/4-ramp/2} {vdd} {first+13*period+period/4+ramp/2} 0 {first+14*period+period/4-ramp/2} 0 {first+14*period+period/4+ramp/2} {vdd} {first+15*period+period/4-ramp/2} {vdd} {first+15*period+period/4+ramp/2} 0 {first+18*period+period/4-ramp/2} 0 {first+18*period+period/4+ramp/2} {vdd}
+ {first+20*period+period/4-ramp/2} {vdd} {first+20*period+period/4+ramp/2} 0 {first+22*period+period/4-ramp/2} 0 {first+22*period+period/4+ramp/2} {vdd} {first+23*period+period/4-ramp/2} {vdd} {first+23*period+period/4+ramp/2} 0 {first+26*period+period/4-ramp/2} 0 {first+26*period+period/4+ramp/2} {vdd}
+ {first+27*period+period/4-ramp/2} {vdd} {first+27*period+period/4+ramp/2} 0 {first+33*period+period/4-ramp/2} 0 {first+33*period+period/4+ramp/2} {vdd} {first+34*period+period/4-ramp/2} {vdd} {first+34*period+period/4+ramp/2} 0 {first+36*period+period/4-ramp/2} 0 {first+36*period+period/4+ramp/2} {vdd}
+ {first+37*period+period/4-ramp/2} {vdd} {first+37*period+period/4+ramp/2} 0 {first+39*period+period/4-ramp/2} 0 {first+39*period+period/4+ramp/2} {vdd} {first+41*period+period/4-ramp/2} {vdd} {first+41*period+period/4+ramp/2} 0 {first+42*period+period/4-ramp/2} 0 {first+42*period+period/4+ramp/2} {vdd}
+ {first+43*period+period/4-ramp/2} {vdd} {first+43*period+period/4+ramp/2} 0 {first+45*period+period/4-ramp/2} 0 {first+45*period+period/4+ramp/2} {vdd} {first+49*period+period/4-ramp/2} {vdd} {first+49*period+period/4+ramp/2} 0 {first+50*period+period/4-ramp/2} 0 {first+50*period+period/4+ramp/2} {vdd}
+ {first+53*period+period/4-ramp/2} {vdd} {first+53*period+period/4+ramp/2} 0 {first+57*period+period/4-ramp/2} 0 {first+57*period+period/4+ramp/2} {vdd} {first+64*period+period/4-ramp/2} {vdd} {first+64*period+period/4+ramp/2} 0 {first+67*period+period/4-ramp/2} 0 {first+67*period+period/4+ramp/2} {vdd}
+ {first+70*period+period/4-ramp/2} {vdd} {first+70*period+period/4+ramp/2} 0 {first+71*period+period/4-ramp/2} 0 {first+71*period+period/4+ramp/2} {vdd} {first+73*period+period/4-ramp/2} {vdd} {first+73*period+period/4+ramp/2} 0 )
Ve1 e1_src 0 PWL(
+ 0 0 {first+3*period+3*period/4-ramp/2} 0 {first+3*period+3*period/4+ramp/2} {vdd} {first+6*period+3*period/4-ramp/2} {vdd} {first+6*period+3*period/4+ramp/2} 0 {first+7*period+3*period/4-ramp/2} 0 {first+7*period+3*period/4+ramp/2} {vdd}
+ {first+9*period+3*period/4-ramp/2} {vdd} {first+9*period+3*period/4+ramp/2} 0 {first+12*period+3*period/4-ramp/2} 0 {first+12*period+3*period/4+ramp/2} {vdd} {first+13*period+3*period/4-ramp/2} {vdd} {first+13*period+3*period/4+ramp/2} 0 {first+14*period+3*period/4-ramp/2} 0 {first+14*period+3*period/4+ramp/2} {vdd}
+ {first+15*period+3*period/4-ramp/2} {vdd} {first+15*period+3*period/4+ramp/2} 0 {first+17*period+3*period/4-ramp/2} 0 {first+17*period+3*period/4+ramp/2} {vdd} {first+18*period+3*period/4-ramp/2} {vdd} {first+18*period+3*period/4+ramp/2} 0 {first+19*period+3*period/4-ramp/2} 0 {first+19*period+3*period/4+ramp/2} {vdd}
+ {first+24*period+3*period/4-ramp/2} {vdd} {first+24*period+3*period/4+ramp/2} 0 {first+25*period+3*period/4-ramp/2} 0 {first+25*period+3*period/4+ramp/2} {vdd} {first+26*period+3*period/4-ramp/2} {vdd} {first+26*period+3*period/4+ramp/2} 0 {first+27*period+3*period/4-ramp/2} 0 {first+27*period+3*period/4+ramp/2} {vdd}
+ {first+28*period+3*period/4-ramp/2} {vdd} {first+28*period+3*period/4+ramp/2} 0 {first+29*period+3*period/4-ramp/2} 0 {first+29*period+3*period/4+ramp/2} {vdd} {first+30*period+3*period/4-ramp/2} {vdd} {first+30*period+3*period/4+ramp/2} 0 {first+34*period+3*period/4-ramp/2} 0 {first+34*period+3*period/4+ramp/2} {vdd}
+ {first+35*period+3*period/4-ramp/2} {vdd} {first+35*period+3*period/4+ramp/2} 0 {first+36*period+3*period/4-ramp/2} 0 {first+36*period+3*period/4+ramp/2} {vdd} {first+38*period+3*period/4-ramp/2} {vdd} {first+38*period+3*period/4+ramp/2} 0 {first+39*period+3*period/4-ramp/2} 0 {first+39*period+3*period/4+ramp/2} {vdd}
+ {first+43*period+3*period/4-ramp/2} {vdd} {first+43*period+3*period/4+ramp/2} 0 {first+45*period+3*period/4-ramp/2} 0 {first+45*period+3*period/4+ramp/2} {vdd} {first+48*period+3*period/4-ramp/2} {vdd} {first+48*period+3*period/4+ramp/2} 0 {first+50*period+3*period/4-ramp/2} 0 {first+50*period+3*period/4+ramp/2} {vdd}
+ {first+51*period+3*period/4-ramp/2} {vdd} {first+51*period+3*period/4+ramp/2} 0 {first+52*period+3*period/4-ramp/2} 0 {first+52*period+3*period/4+ramp/2} {vdd} {first+53*period+3*period/4-ramp/2} {vdd} {first+53*period+3*period/4+ramp/2} 0 {first+54*period+3*period/4-ramp/2} 0 {first+54*period+3*period/4+ramp/2} {vdd}
+ {first+56*period+3*period/4-ramp/2} {vdd} {first+56*period+3*period/4+ramp/2} 0 {first+58*period+3*period/4-ramp/2} 0 {first+58*period+3*period/4+ramp/2} {vdd} {first+60*period+3*period/4-ramp/2} {vdd} {first+60*period+3*period/4+ramp/2} 0 {first+65*period+3*period/4-ramp/2} 0 {first+65*period+3*period/4+ramp/2} {vdd}
+ {first+67*period+3*period/4-ramp/2} {vdd} {first+67*period+3*period/4+ramp/2} 0 {first+68*period+3*period/4-ramp/2} 0 {first+68*period+3*period/4+ramp/2} {vdd} {first+70*period+3*period/4-ramp/2} {vdd} {first+70*period+3*period/4+ramp/2} 0 {first+71*period+3*period/4-ramp/2} 0 {first+71*period+3*period/4+ramp/2} {vdd}
+ {first+72*period+3*period/4-ramp/2} {vdd} {first+72*period+3*period/4+ramp/2} 0 {first+73*period+3*period/4-ramp/2} 0 {first+73*period+3*period/4+ramp/2} {vdd} )
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Re0 e0_src e0 1k
Re1 e1_src e1 1k

* DIVIDER AND DESERIALIZERS
Xdiv ck0 clk_div2 clk_div4 vdd_divider 0 divider
Xeven d0 e0 ck0 clk_div2 clk_div4 even_d3 even_d2 even_d1 even_d0 even_e3 even_e2 even_e1 even_e0 vdd_deser 0 deserializer
Xodd d1 e1 ck180 clk_div2 clk_div4 odd_d3 odd_d2 odd_d1 odd_d0 odd_e3 odd_e2 odd_e1 odd_e0 vdd_deser 0 deserializer

* LOADS
* Each clock phase drives its own slicer and a second one, about 14 fF of clock gate each (4 um nfet and 3.7 um pfet).
* ck90 and ck270 carry 10 fF more of bbpd clock. The bbpd adds 3 fF on each slicer output, the logic 5 fF on each word bit.
Cck0 ck0 0 28f
Cck180 ck180 0 28f
Cck90 ck90 0 38f
Cck270 ck270 0 38f
Cq0 d0 0 3f
Cq1 e0 0 3f
Cq2 d1 0 3f
Cq3 e1 0 3f
Co0 even_d0 0 5f
Co1 even_d1 0 5f
Co2 even_d2 0 5f
Co3 even_d3 0 5f
Co4 even_e0 0 5f
Co5 even_e1 0 5f
Co6 even_e2 0 5f
Co7 even_e3 0 5f
Co8 odd_d0 0 5f
Co9 odd_d1 0 5f
Co10 odd_d2 0 5f
Co11 odd_d3 0 5f
Co12 odd_e0 0 5f
Co13 odd_e1 0 5f
Co14 odd_e2 0 5f
Co15 odd_e3 0 5f

* MEASURES
.control
set num_threads=1
tran 5p 96n
meas tran vsup avg v(vdd_deser) from=1n to=2n
let half = vsup/2
let words = 16
let word_edge = vector(words + 1)
let k = 1
while k le words + 1
  meas tran t_rise when v(clk_div4)=$&half rise=$&k
  let word_edge[k - 1] = t_rise
  let k = k + 1
end
let word_period = (word_edge[words] - word_edge[2])/(words - 2)
let period_ck = word_period/4

* words read 2 ns after each clk_div4 rising edge
compose pattern_d0 values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0
compose pattern_d1 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1
compose pattern_e0 values 0 0 1 1 0 1 1 0 1 0 1 1 1 0 1 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 0 0 1 0 0 1 0 0 1 1 0 1 0 0 1 1 1 1 0 1 1 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 1 1 1 0 1 1 0 0 0
compose pattern_e1 values 0 0 0 1 1 1 0 1 1 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0 1 0 1 0 1 0 0 0 0 1 0 1 1 0 1 1 1 1 0 0 1 1 1 0 0 1 0 1 0 1 1 0 0 1 1 0 0 0 0 0 1 1 0 1 1 0 1 0 1 1 1
let even_d = vector(4*words)
let odd_d = vector(4*words)
let even_e = vector(4*words)
let odd_e = vector(4*words)
let k = 0
while k lt words
  let ts = word_edge[k] + 2n
  let j = 0
  while j lt 4
    let index = 4*k + j
    meas tran sample_even_d find v(even_d$&j) at=$&ts
    meas tran sample_odd_d find v(odd_d$&j) at=$&ts
    meas tran sample_even_e find v(even_e$&j) at=$&ts
    meas tran sample_odd_e find v(odd_e$&j) at=$&ts
    let even_d[index] = sample_even_d gt half
    let odd_d[index] = sample_odd_d gt half
    let even_e[index] = sample_even_e gt half
    let odd_e[index] = sample_odd_e gt half
    let j = j + 1
  end
  let k = k + 1
end

* latency from the even data, words 2 to 16, then every stream checked with it
let first = 4
let latency = -99
let trial = -12
while trial le 8
  let miss = 0
  let i = first
  while i lt 4*words
    let miss = miss + (even_d[i] ne pattern_d0[i - trial])
    let i = i + 1
  end
  if miss eq 0
    let latency = trial
  end
  let trial = trial + 1
end
let errors_even_d = 0
let errors_odd_d = 0
let errors_even_e = 0
let errors_odd_e = 0
let bits_compared = 0
if latency gt -99
  let i = first
  while i lt 4*words
    let n = i - latency
    let errors_even_d = errors_even_d + (even_d[i] ne pattern_d0[n])
    let errors_odd_d = errors_odd_d + (odd_d[i] ne pattern_d1[n])
    let errors_even_e = errors_even_e + (even_e[i] ne pattern_e0[n])
    let errors_odd_e = errors_odd_e + (odd_e[i] ne pattern_e1[n])
    let bits_compared = bits_compared + 4
    let i = i + 1
  end
end
let bit_errors = errors_even_d + errors_odd_d + errors_even_e + errors_odd_e
print latency bits_compared bit_errors errors_even_d errors_odd_d errors_even_e errors_odd_e

* stable window: every output crossing after word 3, placed against the clk_div4 rise before it
let stable_from = -9
let stable_to = 9
let from_even = -9
let from_odd = -9
let to_even = 9
let to_odd = 9
let start_time = word_edge[2]
let stop_time = word_edge[words]
foreach out even_d0 even_d1 even_d2 even_d3 even_e0 even_e1 even_e2 even_e3 odd_d0 odd_d1 odd_d2 odd_d3 odd_e0 odd_e1 odd_e2 odd_e3
  let c = 1
  let more = 1
  while more gt 0
    let tc = -1
    meas tran tc when v($out)=$&half td=$&start_time cross=$&c
    if tc lt start_time
      let more = 0
    else
      if tc gt stop_time
        let more = 0
      else
        let k = 2
        while word_edge[k + 1] le tc
          let k = k + 1
        end
        let phase = tc - word_edge[k]
        if phase lt 2n
          let early = phase
          let late = phase + word_period
        else
          let early = phase - word_period
          let late = phase
        end
        let stable_from = max(stable_from, early)
        let stable_to = min(stable_to, late)
        let c = c + 1
      end
    end
  end
end
print stable_from stable_to

* internal margins over words 4 to 15
* state_setup_even: state input change to the even falling clk that closes the state latch
* state_hold_odd: odd falling clk to the next state input change
* sample_hold: a slot latch closed (its enb risen) to the next data change, every slot
let state_setup_even = 9
let state_hold_odd = 9
let sample_hold_even = 9
let sample_hold_odd = 9
let k = 3
while k lt words - 1
  let t0 = word_edge[k] - period_ck
  let c = 1
  while c le 8
    meas tran t_div2 when v(clk_div2)=$&half td=$&t0 cross=$&c
    meas tran t_nq4 when v(xeven.nq4)=$&half td=$&t0 cross=$&c
    meas tran t_fall_even when v(ck0)=$&half td=$&t_nq4 fall=1
    let state_setup_even = min(state_setup_even, t_fall_even - t_nq4)
    meas tran t_fall_even when v(ck0)=$&half td=$&t_div2 fall=1
    let state_setup_even = min(state_setup_even, t_fall_even - t_div2)
    meas tran t_fall_odd when v(ck180)=$&half td=$&t0 fall=$&c
    meas tran t_next when v(clk_div2)=$&half td=$&t_fall_odd cross=1
    let state_hold_odd = min(state_hold_odd, t_next - t_fall_odd)
    let c = c + 1
  end
  let tw = word_edge[k]
  foreach slot 0 1 2 3
    meas tran t_close when v(xeven.enb$slot)=$&half td=$&tw rise=1
    let t_data = 1
    meas tran t_data when v(d0)=$&half td=$&t_close cross=1
    if t_data - t_close lt period_ck
      let sample_hold_even = min(sample_hold_even, t_data - t_close)
    end
    meas tran t_close when v(xodd.enb$slot)=$&half td=$&tw rise=1
    let t_data = 1
    meas tran t_data when v(d1)=$&half td=$&t_close cross=1
    if t_data - t_close lt period_ck
      let sample_hold_odd = min(sample_hold_odd, t_data - t_close)
    end
  end
  let k = k + 1
end
print state_setup_even state_hold_odd sample_hold_even sample_hold_odd

* power at this corner, both instances
meas tran i_deser avg i(Vdd_deser) from=20n to=95n
meas tran i_divider avg i(Vdd_divider) from=20n to=95n
let power_deserializers_uw = -i_deser*vsup*1e6
let power_divider_uw = -i_divider*vsup*1e6
print power_deserializers_uw power_divider_uw
rusage all
.endc
.end
