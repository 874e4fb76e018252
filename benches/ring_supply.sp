ring frequency against vdd on the ring regulator and the bias block

.include $ROOT/spice/ring.spice

* SUPPLIES
* The control block steps vdd, which feeds the regulator, the bias block, the clock buffers and
* the code drivers. The reference current's own source stays at the corner's vdd, because it
* stands for a reference from outside the slice.
vdd vdd 0 dc {vdd} ac 1
vbench vbench 0 dc {vdd}

* BIAS
iiref vbench iref 20u
riref vbench iref 10meg
xbias iref ib_ctle ib_lim ib_int ib_buf ib_inj ib_dac ib_sd vdd 0 bias
xload_ctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_lim ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_int ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_inj ib_inj ib_inj 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_sd ib_sd ib_sd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* CODES
* Band 16 and fine 128, the band nearest 750 MHz at tt on the regulator (754.65 MHz here at tt in
* the clean-clone CI run of 7d61a03). Each code is driven from vdd or ground through 1 kohm.
rband4 vdd band4 1k
rband3 0 band3 1k
rband2 0 band2 1k
rband1 0 band1 1k
rband0 0 band0 1k
rfine7 vdd fine7 1k
rfine6 0 fine6 1k
rfine5 0 fine5 1k
rfine4 0 fine4 1k
rfine3 0 fine3 1k
rfine2 0 fine2 1k
rfine1 0 fine1 1k
rfine0 0 fine0 1k

* RING
xring band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ictl
+ ck_p3 ck_p2 ck_p1 ck_p0 ck_n3 ck_n2 ck_n1 ck_n0 ib_dac iscale vring vdd 0 ring

* LOADS
xbuffer0 ck_p0 ck_n0 ck0 ck180 vdd 0 clock_buffer
xbuffer1 ck_p1 ck_n1 ck45 ck225 vdd 0 clock_buffer
xbuffer2 ck_p2 ck_n2 ck90 ck270 vdd 0 clock_buffer
xbuffer3 ck_p3 ck_n3 ck135 ck315 vdd 0 clock_buffer
cslicer0 ck0 0 60f
cslicer180 ck180 0 60f
cslicer45 ck45 0 60f
cslicer225 ck225 0 60f
cslicer90 ck90 0 60f
cslicer270 ck270 0 60f
cslicer135 ck135 0 60f
cslicer315 ck315 0 60f

* START
* Stage 0 is held apart at 1.45 V, within vring at every corner.
.ic v(ck_p0)=1.45 v(ck_n0)=0

.control
set num_threads=1
let corner_vdd = @vdd[dc]
set corner_vdd = "$&corner_vdd"
set failed = 0

* SUPPLY STEPS
* Each point starts from its own operating point. A vdd step inside one run is not used, because
* the bias block's pgate node then settles over about 100 ns. Eight periods are timed from 26 ns.
* The step is 15 ps, because with 20 ps the ff frequencies moved by up to 0.13 % against 5 ps.
set point = 0
foreach supply 1.71 1.80 1.89
  alter vdd dc=$supply
  tran 15p 40n
  let half = $supply / 2
  let wave = v(ck0)
  let last = length(wave) - 1
  let later = wave[1,last]
  let earlier = wave[0,last-1]
  let settled = time[1,last] gt 26e-9
  let rises = (later gt half) * (earlier le half) * settled
  let count = mean(rises) * length(rises)
  let f = 0
  if count ge 9
    meas tran t1 when v(ck0)=half rise=1 td=26n
    meas tran t2 when v(ck0)=half rise=9 td=26n
    let f = 8 / (t2 - t1)
  end
  meas tran level avg v(vring) from=26n to=38n
  meas tran highest max v(vring)
  meas tran lowest min v(vring)
  if highest gt $supply + 0.05
    set failed = 1
  end
  if lowest lt -0.05
    set failed = 1
  end
  set f$point = "$&f"
  set v$point = "$&level"
  let next = $point + 1
  set point = "$&next"
end

* FIGURES
* A ring that stopped counts as 100 %/100 mV.
let step_low_pct = 0
let step_high_pct = 0
let sensitivity_pct = 100
if $f0 gt 0
  if $f1 gt 0
    if $f2 gt 0
      let step_low_pct = 100 * ($f1 - $f0) / (($f1 + $f0) / 2) / 0.9
      let step_high_pct = 100 * ($f2 - $f1) / (($f2 + $f1) / 2) / 0.9
      let sensitivity_pct = abs(step_low_pct)
      if abs(step_high_pct) gt sensitivity_pct
        let sensitivity_pct = abs(step_high_pct)
      end
    end
  end
end
let vring_low_mv = 1000 * ($v1 - $v0) / 0.9
let vring_high_mv = 1000 * ($v2 - $v1) / 0.9
let freq_mhz = $f1 / 1e6
let vring_v = $v1
if $corner_vdd lt 1.75
  let freq_mhz = $f0 / 1e6
  let vring_v = $v0
end
if $corner_vdd gt 1.85
  let freq_mhz = $f2 / 1e6
  let vring_v = $v2
end

print sensitivity_pct freq_mhz vring_v step_low_pct step_high_pct vring_low_mv vring_high_mv

* REJECTION
* vring over vdd at the corner's vdd, with the ring at its DC operating point
alter vdd dc=$corner_vdd
op
let vring_op_v = v(vring)
print vring_op_v
if vring_op_v gt $corner_vdd + 0.05
  set failed = 1
end
ac dec 10 1e5 1e9
let rejection = -db(v(vring))
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_10mhz_db find rejection at=10e6
meas ac psrr_100mhz_db find rejection at=100e6
print psrr_1mhz_db psrr_10mhz_db psrr_100mhz_db
if $failed = 1
  echo "vring left the rails"
  quit 1
end
.endc

.end
