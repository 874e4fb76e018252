bbpd proportional step and sign on the ring

.include $ROOT/spice/ring.spice

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* 20 uA as from the bias mirror, with 10 Mohm of output resistance
iref vdd iref 20u
rref vdd iref 10meg

* CODES
* Band 14 and fine 128, the band nearest 750 MHz at ss on the regulator. Static CMOS levels
* through 1 kohm.
vband4 sband4 0 0
vband3 sband3 0 {vdd}
vband2 sband2 0 {vdd}
vband1 sband1 0 {vdd}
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

* DETECTOR
vd0 sd0 0 0
ve0 se0 0 0
vd1 sd1 0 0
ve1 se1 0 0
ven sen 0 0
rd0 sd0 d0 1k
re0 se0 e0 1k
rd1 sd1 d1 1k
re1 se1 e1 1k
ren sen en 1k
xpd d0 e0 d1 e1 ck0 en ictl iscale vring vdd 0 bbpd

* START
.ic v(ck_p0)={vdd} v(ck_n0)=0

.control
set num_threads=1
let vd = @vdd[dc]
set vd = "$&vd"
let half = vd / 2
set half = "$&half"

* VOTES
* Held levels stand for alternating data. The late case has each edge sample equal to the bit after it
* (D0 0, E0 1, D1 1, E1 0), so the clock samples after the data edge and must speed up.
* Cases: 0 detector off, 1 late, 2 early (D0 0, E0 0, D1 1, E1 1), 3 no transition.
foreach case 0 1 2 3
  alter ven dc=0
  alter vd0 dc=0
  alter ve0 dc=0
  alter vd1 dc=0
  alter ve1 dc=0
  if $case = 1
    alter ven dc=$vd
    alter ve0 dc=$vd
    alter vd1 dc=$vd
  end
  if $case = 2
    alter ven dc=$vd
    alter vd1 dc=$vd
    alter ve1 dc=$vd
  end
  if $case = 3
    alter ven dc=$vd
  end
  tran 10p 10n
  meas tran t1 when v(ck_p0)=$half rise=3
  meas tran t2 when v(ck_p0)=$half rise=6
  let f = 3 / (t2 - t1)
  set f$case = "$&f"
end

* FIGURES
let step_late_pct = 100 * ($f1 / $f0 - 1)
let step_early_pct = 100 * ($f2 / $f0 - 1)
let step_none_pct = 100 * ($f3 / $f0 - 1)
let f_mhz = $f0 / 1e6
print f_mhz step_late_pct step_early_pct step_none_pct
.endc

.end
