ring band coverage and fine margin around 750 MHz

.include $ROOT/spice/ring.spice

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
* 20 uA as from the bias mirror, with 10 Mohm of output resistance
iref vdd iref 20u
rref vdd iref 10meg

* CODES
* Static CMOS levels, each through 1 kohm of driver resistance.
vband4 sband4 0 0
vband3 sband3 0 0
vband2 sband2 0 0
vband1 sband1 0 0
vband0 sband0 0 0
rband4 sband4 band4 1k
rband3 sband3 band3 1k
rband2 sband2 band2 1k
rband1 sband1 band1 1k
rband0 sband0 band0 1k
vfine7 sfine7 0 0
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
* Stage 0 is held apart at the operating point, so the ring leaves the metastable point at once,
* at 1.45 V, within vring at every corner.
.ic v(ck_p0)=1.45 v(ck_n0)=0

.control
set num_threads=1

let vd = @vdd[dc]
set vd = "$&vd"
let half = vd / 2
set half = "$&half"
set target = 750e6
alter vfine7 dc=$vd

* BAND SEARCH
* Bits are tried from the MSB down and a bit is kept while f stays at or under 750 MHz. The band
* above the kept code is always among the rejected trials, so the nearest band is among the points run.
* Shell variables carry the search, because every tran starts a new plot. Each point is read over
* rises 7 to 9, because the stage bias nodes take about five periods to settle after the kick.
* The nearest point's own run gives f_mid and the power, so that band is not run again.
set nearest = 1e12
set below = 0
set above = 1e12
set l4 = 0
set l3 = 0
set l2 = 0
set l1 = 0
set l0 = 0
foreach bit 4 3 2 1 0
  alter vband$bit dc=$vd
  tran 10p 15n
  meas tran t1 when v(ck_p0)=$half rise=7
  meas tran t2 when v(ck_p0)=$half rise=9
  meas tran supply avg i(vdd) from=8n to=15n
  let f = 2 / (t2 - t1)
  let error = abs(f - $target)
  set l$bit = $vd
  if error < $nearest
    set nearest = "$&error"
    set fmid = "$&f"
    let power = -supply * $vd
    set power = "$&power"
    set best4 = $l4
    set best3 = $l3
    set best2 = $l2
    set best1 = $l1
    set best0 = $l0
  end
  if f > $target
    alter vband$bit dc=0
    set l$bit = 0
    if f < $above
      set above = "$&f"
    end
  else
    set below = "$&f"
  end
end

* CODE ZERO
if $below = 0
  tran 10p 15n
  meas tran t1 when v(ck_p0)=$half rise=7
  meas tran t2 when v(ck_p0)=$half rise=9
  meas tran supply avg i(vdd) from=8n to=15n
  let f = 2 / (t2 - t1)
  let error = abs(f - $target)
  set below = "$&f"
  if error < $nearest
    set fmid = "$&f"
    let power = -supply * $vd
    set power = "$&power"
    set best4 = 0
    set best3 = 0
    set best2 = 0
    set best1 = 0
    set best0 = 0
  end
end

* NEAREST BAND
alter vband4 dc=$best4
alter vband3 dc=$best3
alter vband2 dc=$best2
alter vband1 dc=$best1
alter vband0 dc=$best0

* FINE ENDS
alter vfine7 dc=0
tran 10p 15n
meas tran t1 when v(ck_p0)=$half rise=7
meas tran t2 when v(ck_p0)=$half rise=9
let f = 2 / (t2 - t1)
set flow = "$&f"
foreach k 7 6 5 4 3 2 1 0
  alter vfine$k dc=$vd
end
tran 10p 15n
meas tran t1 when v(ck_p0)=$half rise=7
meas tran t2 when v(ck_p0)=$half rise=9
let fhigh = 2 / (t2 - t1)

* FIGURES
let band_code = 16 * ($best4 gt 0) + 8 * ($best3 gt 0) + 4 * ($best2 gt 0) + 2 * ($best1 gt 0) + ($best0 gt 0)
let f_mid_mhz = $fmid / 1e6
let band_step_pct = 100 * ($above / $below - 1)
let fine_low_pct = 100 * (1 - $flow / $fmid)
let fine_high_pct = 100 * (fhigh / $fmid - 1)
let margin_low = 100 * (1 - $flow / $target)
let margin_high = 100 * (fhigh / $target - 1)
let fine_margin_pct = margin_low
if margin_high < margin_low
  let fine_margin_pct = margin_high
end
let power_mw = $power * 1e3
print band_code f_mid_mhz band_step_pct fine_low_pct fine_high_pct fine_margin_pct power_mw
.endc

.end
