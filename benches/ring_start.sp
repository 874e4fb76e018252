ring start-up, phase spacing and duty

.include $ROOT/spice/ring.spice

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* 20 uA as from the bias mirror, with 10 Mohm of output resistance
iref vdd iref 20u
rref vdd iref 10meg

* CODES
* Band 16 and fine 128, the band nearest 750 MHz at tt on the regulator. Static CMOS levels through 1 kohm.
vband4 sband4 0 {vdd}
vband3 sband3 0 0
vband2 sband2 0 0
vband1 sband1 0 0
vband0 sband0 0 0
rband4 sband4 band4 1k
rband3 sband3 band3 1k
rband2 sband2 band2 1k
rband1 sband1 band1 1k
rband0 sband0 band0 1k
vfine7 sfine7 0 {vdd}
vfine6 sfine6 0 0
vfine5 sfine5 0 0
vfine4 sfine4 0 0
vfine3 sfine3 0 0
vfine2 sfine2 0 0
vfine1 sfine1 0 0
vfine0 sfine0 0 0
rfine7 sfine7 fine7 1k
rfine6 sfine6 fine6 1k
rfine5 sfine5 fine5 1k
rfine4 sfine4 fine4 1k
rfine3 sfine3 fine3 1k
rfine2 sfine2 fine2 1k
rfine1 sfine1 fine1 1k
rfine0 sfine0 fine0 1k

* RING
xring band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ictl
+ ck_p3 ck_p2 ck_p1 ck_p0 ck_n3 ck_n2 ck_n1 ck_n0 iref iscale vring vdd 0 ring

* LOADS
* clock_buffer on every stage as in the slice, stages 1 and 3 as dummies. Their own supply keeps them
* out of the ring power. 60 fF on each buffer output stands for two slicer clocks and a flop.
vbuffer vbuffer 0 {vdd}
xbuffer0 ck_p0 ck_n0 ck0 ck180 vbuffer 0 clock_buffer
xbuffer1 ck_p1 ck_n1 ck45 ck225 vbuffer 0 clock_buffer
xbuffer2 ck_p2 ck_n2 ck90 ck270 vbuffer 0 clock_buffer
xbuffer3 ck_p3 ck_n3 ck135 ck315 vbuffer 0 clock_buffer
cslicer0 ck0 0 60f
cslicer180 ck180 0 60f
cslicer45 ck45 0 60f
cslicer225 ck225 0 60f
cslicer90 ck90 0 60f
cslicer270 ck270 0 60f
cslicer135 ck135 0 60f
cslicer315 ck315 0 60f

* START
* Stage 0 is held apart at the operating point, so the ring leaves the metastable point at once.
.ic v(ck_p0)={vdd} v(ck_n0)=0

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd / 2
set half = "$&half"
tran 5p 14n

* PERIODS
meas tran r1 when v(ck_p0)=$half rise=1
meas tran r2 when v(ck_p0)=$half rise=2
meas tran r3 when v(ck_p0)=$half rise=3
meas tran r8 when v(ck_p0)=$half rise=8
meas tran r9 when v(ck_p0)=$half rise=9
meas tran f9 when v(ck_p0)=$half fall=9
meas tran q9 when v(ck_p2)=$half rise=9
meas tran n9 when v(ck_n0)=$half rise=9
meas tran low min v(ck_p0) from=8n to=14n
meas tran high max v(ck_p0) from=8n to=14n
meas tran supply avg i(vdd) from=8n to=14n

* FIGURES
let period_ps = (r9 - r8) * 1e12
let first_period_ps = (r2 - r1) * 1e12
let second_period_ps = (r3 - r2) * 1e12
let f_mhz = 1e6 / period_ps
let spacing_p0_p2_ps = q9 - r9
if spacing_p0_p2_ps lt 0
  let spacing_p0_p2_ps = spacing_p0_p2_ps + (r9 - r8)
end
let spacing_p0_p2_ps = spacing_p0_p2_ps * 1e12
let quarter_error_ps = spacing_p0_p2_ps - period_ps / 4
let spacing_p0_n0_ps = n9 - r9
if spacing_p0_n0_ps lt 0
  let spacing_p0_n0_ps = spacing_p0_n0_ps + (r9 - r8)
end
let spacing_p0_n0_ps = spacing_p0_n0_ps * 1e12
let duty_pct = 100 * (f9 - r9) / (r9 - r8)
if duty_pct lt 0
  let duty_pct = duty_pct + 100
end
let swing_v = high - low
let power_mw = -supply * vd * 1e3
print f_mhz period_ps first_period_ps second_period_ps spacing_p0_p2_ps quarter_error_ps spacing_p0_n0_ps duty_pct swing_v power_mw
.endc

.end
