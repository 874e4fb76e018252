Clocked data path: four slicers, clock buffers, divider and both deserializers on PRBS7 at 1.5 Gb/s
* SUPPLIES
Vdd_clock vdd_clock 0 {vdd}
Vdd_slicer vdd_slicer 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}
Vdd_deser vdd_deser 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* RING TAPS
* Stage outputs 45 degrees apart at 750 MHz, 0.3 V to 1.5 V with 150 ps edges, through 2 kohm.
* The stage 0 tap crosses at 1.0 ns + k * 1.333 ns.
.param lo=0.3
.param hi=1.5
.param period=1.33333n
.param edge=150p
.param width={period/2-edge}
.param step={period/8}
.param start={1n-edge/2}
Vp0 p0_src 0 PULSE({lo} {hi} {start} {edge} {edge} {width} {period})
Vn0 n0_src 0 PULSE({hi} {lo} {start} {edge} {edge} {width} {period})
Vp1 p1_src 0 PULSE({lo} {hi} {start+step} {edge} {edge} {width} {period})
Vn1 n1_src 0 PULSE({hi} {lo} {start+step} {edge} {edge} {width} {period})
Vp2 p2_src 0 PULSE({lo} {hi} {start+2*step} {edge} {edge} {width} {period})
Vn2 n2_src 0 PULSE({hi} {lo} {start+2*step} {edge} {edge} {width} {period})
Vp3 p3_src 0 PULSE({lo} {hi} {start+3*step} {edge} {edge} {width} {period})
Vn3 n3_src 0 PULSE({hi} {lo} {start+3*step} {edge} {edge} {width} {period})
Rp0 p0_src tap_p0 2k
Rn0 n0_src tap_n0 2k
Rp1 p1_src tap_p1 2k
Rn1 n1_src tap_n1 2k
Rp2 p2_src tap_p2 2k
Rn2 n2_src tap_n2 2k
Rp3 p3_src tap_p3 2k
Rn3 n3_src tap_n3 2k

* CLOCK BUFFERS
Xbuf0 tap_p0 tap_n0 ck0 ck180 vdd_clock 0 clock_buffer
Xbuf1 tap_p1 tap_n1 dummy45 dummy225 vdd_clock 0 clock_buffer
Xbuf2 tap_p2 tap_n2 ck90 ck270 vdd_clock 0 clock_buffer
Xbuf3 tap_p3 tap_n3 dummy135 dummy315 vdd_clock 0 clock_buffer

* DATA
* Limiter output: PRBS7 (x^7 + x^6 + 1, seed all ones), 250 mVppd about 1.25 V, 100 ps edges,
* 400 ohm and 30 fF a side. Bit n is centred at 1.21 ns + n * 0.6667 ns, on the ck0 and ck180 edges,
* so the transitions fall on the ck90 and ck270 edges. Bit 0 goes to the even half.
.param vcm=1.25
.param swing=0.25
Vdp data_p_src 0 PWL(
+ 0.0000n {vcm+swing/2} 1.4937n {vcm+swing/2} 1.5937n {vcm-swing/2} 5.4937n {vcm-swing/2} 5.5937n {vcm+swing/2} 6.1603n {vcm+swing/2}
+ 6.2603n {vcm-swing/2} 9.4937n {vcm-swing/2} 9.5937n {vcm+swing/2} 10.8270n {vcm+swing/2} 10.9270n {vcm-swing/2} 13.4937n {vcm-swing/2}
+ 13.5937n {vcm+swing/2} 14.1603n {vcm+swing/2} 14.2603n {vcm-swing/2} 14.8270n {vcm-swing/2} 14.9270n {vcm+swing/2} 15.4937n {vcm+swing/2}
+ 15.5937n {vcm-swing/2} 17.4937n {vcm-swing/2} 17.5937n {vcm+swing/2} 20.1603n {vcm+swing/2} 20.2603n {vcm-swing/2} 21.4937n {vcm-swing/2}
+ 21.5937n {vcm+swing/2} 22.1603n {vcm+swing/2} 22.2603n {vcm-swing/2} 24.1603n {vcm-swing/2} 24.2603n {vcm+swing/2} 24.8270n {vcm+swing/2}
+ 24.9270n {vcm-swing/2} 25.4937n {vcm-swing/2} 25.5937n {vcm+swing/2} 26.8270n {vcm+swing/2} 26.9270n {vcm-swing/2} 28.1603n {vcm-swing/2}
+ 28.2603n {vcm+swing/2} 30.1603n {vcm+swing/2} 30.2603n {vcm-swing/2} 30.8270n {vcm-swing/2} 30.9270n {vcm+swing/2} 31.4937n {vcm+swing/2}
+ 31.5937n {vcm-swing/2} 32.1603n {vcm-swing/2} 32.2603n {vcm+swing/2} 32.8270n {vcm+swing/2} 32.9270n {vcm-swing/2} 34.1603n {vcm-swing/2}
+ 34.2603n {vcm+swing/2} 37.4937n {vcm+swing/2} 37.5937n {vcm-swing/2} 38.1603n {vcm-swing/2} 38.2603n {vcm+swing/2} 38.8270n {vcm+swing/2}
+ 38.9270n {vcm-swing/2} 41.4937n {vcm-swing/2} 41.5937n {vcm+swing/2} 43.4937n {vcm+swing/2} 43.5937n {vcm-swing/2} 45.4937n {vcm-swing/2}
+ 45.5937n {vcm+swing/2} 46.1603n {vcm+swing/2} 46.2603n {vcm-swing/2} 47.4937n {vcm-swing/2} 47.5937n {vcm+swing/2} 48.1603n {vcm+swing/2}
+ 48.2603n {vcm-swing/2} 49.4937n {vcm-swing/2} 49.5937n {vcm+swing/2} 50.8270n {vcm+swing/2} 50.9270n {vcm-swing/2} 51.4937n {vcm-swing/2}
+ 51.5937n {vcm+swing/2} 52.8270n {vcm+swing/2} 52.9270n {vcm-swing/2} 53.4937n {vcm-swing/2} 53.5937n {vcm+swing/2} 54.1603n {vcm+swing/2}
+ 54.2603n {vcm-swing/2} 54.8270n {vcm-swing/2} 54.9270n {vcm+swing/2} 56.1603n {vcm+swing/2} 56.2603n {vcm-swing/2} 56.8270n {vcm-swing/2}
+ 56.9270n {vcm+swing/2} 59.4937n {vcm+swing/2} 59.5937n {vcm-swing/2} 60.1603n {vcm-swing/2} 60.2603n {vcm+swing/2} 61.4937n {vcm+swing/2}
+ 61.5937n {vcm-swing/2} 63.4937n {vcm-swing/2} 63.5937n {vcm+swing/2} 64.8270n {vcm+swing/2} 64.9270n {vcm-swing/2} 65.4937n {vcm-swing/2}
+ 65.5937n {vcm+swing/2} 66.1603n {vcm+swing/2} 66.2603n {vcm-swing/2} 67.4937n {vcm-swing/2} 67.5937n {vcm+swing/2} 68.1603n {vcm+swing/2}
+ 68.2603n {vcm-swing/2} 68.8270n {vcm-swing/2} 68.9270n {vcm+swing/2} 70.8270n {vcm+swing/2} 70.9270n {vcm-swing/2} 71.4937n {vcm-swing/2}
+ 71.5937n {vcm+swing/2} 73.4937n {vcm+swing/2} 73.5937n {vcm-swing/2} 74.8270n {vcm-swing/2} 74.9270n {vcm+swing/2} 76.1603n {vcm+swing/2}
+ 76.2603n {vcm-swing/2} 77.4937n {vcm-swing/2} 77.5937n {vcm+swing/2} 78.1603n {vcm+swing/2} 78.2603n {vcm-swing/2} 78.8270n {vcm-swing/2}
+ 78.9270n {vcm+swing/2} 79.4937n {vcm+swing/2} 79.5937n {vcm-swing/2} 80.1603n {vcm-swing/2} 80.2603n {vcm+swing/2} 80.8270n {vcm+swing/2}
+ 80.9270n {vcm-swing/2} 81.4937n {vcm-swing/2} 81.5937n {vcm+swing/2} 86.1603n {vcm+swing/2} 86.2603n {vcm-swing/2} 90.1603n {vcm-swing/2}
+ 90.2603n {vcm+swing/2} 90.8270n {vcm+swing/2} 90.9270n {vcm-swing/2} 94.1603n {vcm-swing/2} 94.2603n {vcm+swing/2} 95.4937n {vcm+swing/2}
+ 95.5937n {vcm-swing/2} 98.1603n {vcm-swing/2} 98.2603n {vcm+swing/2} 98.8270n {vcm+swing/2} 98.9270n {vcm-swing/2} 99.4937n {vcm-swing/2}
+ 99.5937n {vcm+swing/2} 100.1603n {vcm+swing/2} 100.2603n {vcm-swing/2} )
Vdn data_n_src 0 PWL(
+ 0.0000n {vcm-swing/2} 1.4937n {vcm-swing/2} 1.5937n {vcm+swing/2} 5.4937n {vcm+swing/2} 5.5937n {vcm-swing/2} 6.1603n {vcm-swing/2}
+ 6.2603n {vcm+swing/2} 9.4937n {vcm+swing/2} 9.5937n {vcm-swing/2} 10.8270n {vcm-swing/2} 10.9270n {vcm+swing/2} 13.4937n {vcm+swing/2}
+ 13.5937n {vcm-swing/2} 14.1603n {vcm-swing/2} 14.2603n {vcm+swing/2} 14.8270n {vcm+swing/2} 14.9270n {vcm-swing/2} 15.4937n {vcm-swing/2}
+ 15.5937n {vcm+swing/2} 17.4937n {vcm+swing/2} 17.5937n {vcm-swing/2} 20.1603n {vcm-swing/2} 20.2603n {vcm+swing/2} 21.4937n {vcm+swing/2}
+ 21.5937n {vcm-swing/2} 22.1603n {vcm-swing/2} 22.2603n {vcm+swing/2} 24.1603n {vcm+swing/2} 24.2603n {vcm-swing/2} 24.8270n {vcm-swing/2}
+ 24.9270n {vcm+swing/2} 25.4937n {vcm+swing/2} 25.5937n {vcm-swing/2} 26.8270n {vcm-swing/2} 26.9270n {vcm+swing/2} 28.1603n {vcm+swing/2}
+ 28.2603n {vcm-swing/2} 30.1603n {vcm-swing/2} 30.2603n {vcm+swing/2} 30.8270n {vcm+swing/2} 30.9270n {vcm-swing/2} 31.4937n {vcm-swing/2}
+ 31.5937n {vcm+swing/2} 32.1603n {vcm+swing/2} 32.2603n {vcm-swing/2} 32.8270n {vcm-swing/2} 32.9270n {vcm+swing/2} 34.1603n {vcm+swing/2}
+ 34.2603n {vcm-swing/2} 37.4937n {vcm-swing/2} 37.5937n {vcm+swing/2} 38.1603n {vcm+swing/2} 38.2603n {vcm-swing/2} 38.8270n {vcm-swing/2}
+ 38.9270n {vcm+swing/2} 41.4937n {vcm+swing/2} 41.5937n {vcm-swing/2} 43.4937n {vcm-swing/2} 43.5937n {vcm+swing/2} 45.4937n {vcm+swing/2}
+ 45.5937n {vcm-swing/2} 46.1603n {vcm-swing/2} 46.2603n {vcm+swing/2} 47.4937n {vcm+swing/2} 47.5937n {vcm-swing/2} 48.1603n {vcm-swing/2}
+ 48.2603n {vcm+swing/2} 49.4937n {vcm+swing/2} 49.5937n {vcm-swing/2} 50.8270n {vcm-swing/2} 50.9270n {vcm+swing/2} 51.4937n {vcm+swing/2}
+ 51.5937n {vcm-swing/2} 52.8270n {vcm-swing/2} 52.9270n {vcm+swing/2} 53.4937n {vcm+swing/2} 53.5937n {vcm-swing/2} 54.1603n {vcm-swing/2}
+ 54.2603n {vcm+swing/2} 54.8270n {vcm+swing/2} 54.9270n {vcm-swing/2} 56.1603n {vcm-swing/2} 56.2603n {vcm+swing/2} 56.8270n {vcm+swing/2}
+ 56.9270n {vcm-swing/2} 59.4937n {vcm-swing/2} 59.5937n {vcm+swing/2} 60.1603n {vcm+swing/2} 60.2603n {vcm-swing/2} 61.4937n {vcm-swing/2}
+ 61.5937n {vcm+swing/2} 63.4937n {vcm+swing/2} 63.5937n {vcm-swing/2} 64.8270n {vcm-swing/2} 64.9270n {vcm+swing/2} 65.4937n {vcm+swing/2}
+ 65.5937n {vcm-swing/2} 66.1603n {vcm-swing/2} 66.2603n {vcm+swing/2} 67.4937n {vcm+swing/2} 67.5937n {vcm-swing/2} 68.1603n {vcm-swing/2}
+ 68.2603n {vcm+swing/2} 68.8270n {vcm+swing/2} 68.9270n {vcm-swing/2} 70.8270n {vcm-swing/2} 70.9270n {vcm+swing/2} 71.4937n {vcm+swing/2}
+ 71.5937n {vcm-swing/2} 73.4937n {vcm-swing/2} 73.5937n {vcm+swing/2} 74.8270n {vcm+swing/2} 74.9270n {vcm-swing/2} 76.1603n {vcm-swing/2}
+ 76.2603n {vcm+swing/2} 77.4937n {vcm+swing/2} 77.5937n {vcm-swing/2} 78.1603n {vcm-swing/2} 78.2603n {vcm+swing/2} 78.8270n {vcm+swing/2}
+ 78.9270n {vcm-swing/2} 79.4937n {vcm-swing/2} 79.5937n {vcm+swing/2} 80.1603n {vcm+swing/2} 80.2603n {vcm-swing/2} 80.8270n {vcm-swing/2}
+ 80.9270n {vcm+swing/2} 81.4937n {vcm+swing/2} 81.5937n {vcm-swing/2} 86.1603n {vcm-swing/2} 86.2603n {vcm+swing/2} 90.1603n {vcm+swing/2}
+ 90.2603n {vcm-swing/2} 90.8270n {vcm-swing/2} 90.9270n {vcm+swing/2} 94.1603n {vcm+swing/2} 94.2603n {vcm-swing/2} 95.4937n {vcm-swing/2}
+ 95.5937n {vcm+swing/2} 98.1603n {vcm+swing/2} 98.2603n {vcm-swing/2} 98.8270n {vcm-swing/2} 98.9270n {vcm+swing/2} 99.4937n {vcm+swing/2}
+ 99.5937n {vcm-swing/2} 100.1603n {vcm-swing/2} 100.2603n {vcm+swing/2} )
Rdp data_p_src lim_p 400
Rdn data_n_src lim_n 400
Cdp lim_p 0 30f
Cdn lim_n 0 30f

* SLICERS
Xs0 lim_p lim_n ck0 d0 d0b vdd_slicer 0 strongarm
Xs90 lim_p lim_n ck90 e0 e0b vdd_slicer 0 strongarm
Xs180 lim_p lim_n ck180 d1 d1b vdd_slicer 0 strongarm
Xs270 lim_p lim_n ck270 e1 e1b vdd_slicer 0 strongarm

* DIVIDER AND DESERIALIZERS
Xdiv ck0 clk_div2 clk_div4 vdd_divider 0 divider
Xeven d0 e0 ck0 clk_div2 clk_div4 even_d3 even_d2 even_d1 even_d0 even_e3 even_e2 even_e1 even_e0 vdd_deser 0 deserializer
Xodd d1 e1 ck180 clk_div2 clk_div4 odd_d3 odd_d2 odd_d1 odd_d0 odd_e3 odd_e2 odd_e1 odd_e0 vdd_deser 0 deserializer

* LOADS
* Every buffer output drives a second slicer clock. ck90, ck270 and the dummies also carry
* about 10 fF of bbpd clock. The bbpd adds 3 fF on each slicer output, the logic 5 fF on each word bit.
Vcm_p cm_p 0 1.26
Vcm_n cm_n 0 1.24
.global cm_p cm_n
.subckt second_slicer clk vdd
Xa cm_p cm_n clk qa qba vdd 0 strongarm
.ends
Xl0 ck0 vdd_load second_slicer
Xl1 ck180 vdd_load second_slicer
Xl2 ck90 vdd_load second_slicer
Xl3 ck270 vdd_load second_slicer
Xl4 dummy45 vdd_load second_slicer
Xl5 dummy225 vdd_load second_slicer
Xl6 dummy135 vdd_load second_slicer
Xl7 dummy315 vdd_load second_slicer
Xl8 dummy45 vdd_load second_slicer
Xl9 dummy225 vdd_load second_slicer
Xl10 dummy135 vdd_load second_slicer
Xl11 dummy315 vdd_load second_slicer
Cb0 ck90 0 10f
Cb1 ck270 0 10f
Cb2 dummy45 0 20f
Cb3 dummy225 0 20f
Cb4 dummy135 0 20f
Cb5 dummy315 0 20f
Cq0 d0 0 3f
Cq1 e0 0 3f
Cq2 d1 0 3f
Cq3 e1 0 3f
Co0 even_d0 0 5f
Co1 even_d1 0 5f
Co2 even_d2 0 5f
Co3 even_d3 0 5f
Co4 odd_d0 0 5f
Co5 odd_d1 0 5f
Co6 odd_d2 0 5f
Co7 odd_d3 0 5f
Co8 even_e0 0 5f
Co9 even_e1 0 5f
Co10 even_e2 0 5f
Co11 even_e3 0 5f
Co12 odd_e0 0 5f
Co13 odd_e1 0 5f
Co14 odd_e2 0 5f
Co15 odd_e3 0 5f

* MEASURES
.control
set num_threads=1
tran 4p 104n
meas tran vsup avg v(vdd_clock) from=1n to=2n
let half = vsup/2
let period = 1.33333e-9

* word sampling: dout and eout are read 2.5 ns after every clk_div4 rising edge
let sample_delay = 2.5e-9
let words = 17
let rx = vector(8*words)
let ex = vector(8*words)
let k = 1
while k le words
  meas tran word_edge when v(clk_div4)=$&half rise=$&k
  let ts = word_edge + sample_delay
  let base = 8*(k - 1)
  meas tran b0 find v(even_d0) at=$&ts
  meas tran b1 find v(odd_d0) at=$&ts
  meas tran b2 find v(even_d1) at=$&ts
  meas tran b3 find v(odd_d1) at=$&ts
  meas tran b4 find v(even_d2) at=$&ts
  meas tran b5 find v(odd_d2) at=$&ts
  meas tran b6 find v(even_d3) at=$&ts
  meas tran b7 find v(odd_d3) at=$&ts
  meas tran c0 find v(even_e0) at=$&ts
  meas tran c1 find v(odd_e0) at=$&ts
  meas tran c2 find v(even_e1) at=$&ts
  meas tran c3 find v(odd_e1) at=$&ts
  meas tran c4 find v(even_e2) at=$&ts
  meas tran c5 find v(odd_e2) at=$&ts
  meas tran c6 find v(even_e3) at=$&ts
  meas tran c7 find v(odd_e3) at=$&ts
  let rx[base] = b0 gt half
  let rx[base+1] = b1 gt half
  let rx[base+2] = b2 gt half
  let rx[base+3] = b3 gt half
  let rx[base+4] = b4 gt half
  let rx[base+5] = b5 gt half
  let rx[base+6] = b6 gt half
  let rx[base+7] = b7 gt half
  let ex[base] = c0 gt half
  let ex[base+1] = c1 gt half
  let ex[base+2] = c2 gt half
  let ex[base+3] = c3 gt half
  let ex[base+4] = c4 gt half
  let ex[base+5] = c5 gt half
  let ex[base+6] = c6 gt half
  let ex[base+7] = c7 gt half
  let k = k + 1
end

* alignment on the 16 bits of words 3 and 4, the first after pipeline fill
compose pattern values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
let first = 16
let offset = -1
let o = 0
while o lt 127
  let miss = 0
  let j = 0
  while j lt 16
    let idx = o + j - 127*floor((o + j)/127)
    let miss = miss + (rx[first + j] ne pattern[idx])
    let j = j + 1
  end
  if miss eq 0
    let offset = o
  end
  let o = o + 1
end

* compare every later bit, data and edge
let bit_errors = 0
let bits_compared = 0
let edge_errors = 0
let edges_compared = 0
let j = first
while j lt 8*words
  let idx = offset + j - first - 127*floor((offset + j - first)/127)
  let bit_errors = bit_errors + (rx[j] ne pattern[idx])
  let bits_compared = bits_compared + 1
  let j = j + 1
end

* an edge sample between two equal bits must equal them
let j = first
while j lt 8*words - 1
  let same = (rx[j] eq rx[j+1])
  let edge_errors = edge_errors + same*(ex[j] ne rx[j])
  let edges_compared = edges_compared + same
  let j = j + 1
end
print offset bits_compared bit_errors edges_compared edge_errors

* dout and eout transitions after each clk_div4 rising edge, words 3 to 17
let q_earliest = 1
let q_latest = 0
let k = 3
while k le words
  meas tran word_edge when v(clk_div4)=$&half rise=$&k
  foreach out even_d0 even_d1 even_d2 even_d3 odd_d0 odd_d1 odd_d2 odd_d3 even_e0 even_e1 even_e2 even_e3 odd_e0 odd_e1 odd_e2 odd_e3
    let tq = 1
    meas tran tq when v($out)=$&half td=$&word_edge cross=1
    let delay = tq - word_edge
    if delay lt 2e-9
      let q_earliest = min(q_earliest, delay)
      let q_latest = max(q_latest, delay)
    end
  end
  let k = k + 1
end
let word_period = 4*period
let valid_window = word_period - (q_latest - q_earliest)
print q_earliest q_latest valid_window

* word clock phase against each data clock, at the 10th clk_div4 edge
meas tran t_word when v(clk_div4)=$&half rise=10
let window_start = t_word - period
meas tran t_ck0 when v(ck0)=$&half td=$&window_start rise=1
meas tran t_ck180 when v(ck180)=$&half td=$&window_start rise=1
let phase_even = t_word - t_ck0
let phase_odd = t_word - t_ck180
meas tran t_clk_div2 when v(clk_div2)=$&half td=$&t_ck0 cross=1
let delay_ck0_div2 = t_clk_div2 - t_ck0
print phase_even phase_odd delay_ck0_div2

* slicer clock to q on this pattern, ck0 edges 10 to 60
let slicer_fastest = 1
let slicer_slowest = 0
let k = 10
while k le 60
  meas tran t_edge when v(ck0)=$&half rise=$&k
  let t_q = 1
  meas tran t_q when v(d0)=$&half td=$&t_edge cross=1
  let delay = t_q - t_edge
  if delay lt 1e-9
    let slicer_fastest = min(slicer_fastest, delay)
    let slicer_slowest = max(slicer_slowest, delay)
  end
  let k = k + 1
end
print slicer_fastest slicer_slowest

* power of each block at this corner
meas tran i_clock avg i(Vdd_clock) from=20n to=100n
meas tran i_slicer avg i(Vdd_slicer) from=20n to=100n
meas tran i_divider avg i(Vdd_divider) from=20n to=100n
meas tran i_deser avg i(Vdd_deser) from=20n to=100n
let power_clock_buffers_mw = -i_clock*vsup*1e3
let power_slicers_mw = -i_slicer*vsup*1e3
let power_divider_mw = -i_divider*vsup*1e3
let power_deserializers_mw = -i_deser*vsup*1e3
print power_clock_buffers_mw power_slicers_mw power_divider_mw power_deserializers_mw
.endc
.end
