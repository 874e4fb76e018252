bbpd alternating votes against no vote, on the ring with the slice's loads

.include $ROOT/spice/ring.spice
.options klu

* SUPPLIES
vslice vdd 0 {vdd}
vbench vbench 0 {vdd}
iiref vbench iref 20u
riref vbench iref 10meg

* BIAS
xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac ib_sd vdd 0 bias
xload_ctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_lim ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_int ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_inj ib_inj ib_inj 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_sd ib_sd ib_sd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* CODES
* Band 16 and fine 128. The control section moves ss to band 14, so that every corner runs at the
* band nearest 750 MHz on the slice's loads. Static levels through 1 kohm.
vband4 band_src4 0 {vdd}
vband3 band_src3 0 0
vband2 band_src2 0 0
vband1 band_src1 0 0
vband0 band_src0 0 0
rband4 band_src4 band4 1k
rband3 band_src3 band3 1k
rband2 band_src2 band2 1k
rband1 band_src1 band1 1k
rband0 band_src0 band0 1k
vfine7 fine_src7 0 {vdd}
vfine6 fine_src6 0 0
vfine5 fine_src5 0 0
vfine4 fine_src4 0 0
vfine3 fine_src3 0 0
vfine2 fine_src2 0 0
vfine1 fine_src1 0 0
vfine0 fine_src0 0 0
rfine7 fine_src7 fine7 1k
rfine6 fine_src6 fine6 1k
rfine5 fine_src5 fine5 1k
rfine4 fine_src4 fine4 1k
rfine3 fine_src3 fine3 1k
rfine2 fine_src2 fine2 1k
rfine1 fine_src1 fine1 1k
rfine0 fine_src0 fine0 1k

* RING AND CLOCK PATH
xring band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ictl
+ ck_p3 ck_p2 ck_p1 ck_p0 ck_n3 ck_n2 ck_n1 ck_n0 ib_dac iscale vring vdd 0 ring
xck0 ck_p0 ck_n0 ck0 ck180 vdd 0 clock_buffer
xck1 ck_p1 ck_n1 ck45 ck225 vdd 0 clock_buffer
xck2 ck_p2 ck_n2 ck90 ck270 vdd 0 clock_buffer
xck3 ck_p3 ck_n3 ck135 ck315 vdd 0 clock_buffer

* SLICERS
* Their inputs hold lim_n above lim_p, as through the lane's idle windows.
vlp lim_src_p 0 {vdd-0.55}
vln lim_src_n 0 {vdd-0.25}
rlp lim_src_p lim_p 500
rln lim_src_n lim_n 500
xsd0 lim_p lim_n ck0 d0 d0b vdd 0 strongarm
xse0 lim_p lim_n ck90 e0 e0b vdd 0 strongarm
xsd1 lim_p lim_n ck180 d1 d1b vdd 0 strongarm
xse1 lim_p lim_n ck270 e1 e1b vdd 0 strongarm

* DESERIALISERS AND DIVIDER
xdiv ck0 clk_div2 clk_div4 vdd 0 divider
xdeven d0 e0 ck0 clk_div2 clk_div4 dout6 dout4 dout2 dout0 eout6 eout4 eout2 eout0 vdd 0 deserializer
xdodd d1 e1 ck180 clk_div2 clk_div4 dout7 dout5 dout3 dout1 eout7 eout5 eout3 eout1 vdd 0 deserializer

* PHASE DETECTOR
* cdr_en high, the vote inputs from bench sources instead of the slicers
ven en_src 0 {vdd}
ren en_src cdr_en 1k
xpd vd0 ve0 vd1 ve1 ck0 cdr_en ictl iscale vring vdd 0 bbpd

* VOTES
* Levels of D0 E0 D1 E1 in turn: late first 1000, none 0000, early first 1101. The held votes that
* follow them in the bbpd bench are left out, and the run ends with the early-first window.
* Late first has a late first half vote (D0 E0 D1) and an early second one (D1 E1 D0). Every level
* changes in the settling time before a window opens, so no window holds a vote of mixed levels.
vd0 vd0_src 0 pwl(0 {vdd} 82.8n {vdd} 82.85n 0 97.4n 0 97.45n {vdd})
ve0 ve0_src 0 pwl(0 0 97.4n 0 97.45n {vdd})
vd1 vd1_src 0 dc 0
ve1 ve1_src 0 pwl(0 0 97.4n 0 97.45n {vdd})
rd0 vd0_src vd0 1k
re0 ve0_src ve0 1k
rd1 vd1_src vd1 1k
re1 ve1_src ve1 1k

* START
* Stage 0 is held apart at 1.45 V, within vring at every corner. A start at vdd, above vring,
* perturbed the regulator's operating point and the ring crept for some 100 ns.
.ic v(ck_p0)=1.45 v(ck_n0)=0

.control
set num_threads=1
let vd = @vslice[dc]
let half = vd / 2
if vd < 1.75
  alter vband4 dc=0
  alter vband3 dc=$&vd
  alter vband2 dc=$&vd
  alter vband1 dc=$&vd
end
tran 10p 106.905n 0 20p

* WINDOWS
* The deserialisers and the divider load ck0 in a pattern that repeats every eight periods, so the
* window with no vote, which both alternating figures share, times eight and the others four. On
* its regulator the ring still creeps by about 0.5 % between 20 and 55 ns after its kick at ss,
* while the regulator's damping capacitor charges, so the alternating windows open from 76 ns,
* either side of the one with no vote.
let late_first_start = 0
let late_first_end = 0
let none_start = 0
let none_end = 0
let early_first_start = 0
let early_first_end = 0
meas tran late_first_start when v(ck0)=$&half rise=1 td=76n
meas tran late_first_end when v(ck0)=$&half rise=5 td=76n
meas tran none_start when v(ck0)=$&half rise=1 td=85.3n
meas tran none_end when v(ck0)=$&half rise=9 td=85.3n
meas tran early_first_start when v(ck0)=$&half rise=1 td=99.9n
meas tran early_first_end when v(ck0)=$&half rise=5 td=99.9n

* FIGURES
* A measure that failed keeps its starting zero, and its figures are not printed.
if none_start > 0 and none_end > none_start
  let period_none = (none_end - none_start) / 8
  let ring_mhz = 1e-6 / period_none
  print ring_mhz
  let both = 0
  if late_first_start > 0 and late_first_end > late_first_start
    let alternating_late_first_pct = 100 * (4 * period_none / (late_first_end - late_first_start) - 1)
    print alternating_late_first_pct
    let both = both + 1
  end
  if early_first_start > 0 and early_first_end > early_first_start
    let alternating_early_first_pct = 100 * (4 * period_none / (early_first_end - early_first_start) - 1)
    print alternating_early_first_pct
    let both = both + 1
  end
  if both = 2
    let alternating_step_pct = alternating_late_first_pct
    if abs(alternating_early_first_pct) > abs(alternating_late_first_pct)
      let alternating_step_pct = alternating_early_first_pct
    end
    print alternating_step_pct
  end
end
.endc

.end
