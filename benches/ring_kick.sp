ring start-up from the dead state with a 10 mV kick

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
* Both outputs of a stage start at the same level, stages 0 and 2 at even_start and stages 1 and 3
* at odd_start, except that stage 0 is kicked apart by 10 mV. Each case sets the levels with alterparam.
.param even_start={vdd/2}
.param odd_start={vdd/2}
.param kick=0.01
.ic v(ck_p0)={even_start} v(ck_n0)={even_start-kick}
.ic v(ck_p1)={odd_start} v(ck_n1)={odd_start}
.ic v(ck_p2)={even_start} v(ck_n2)={even_start}
.ic v(ck_p3)={odd_start} v(ck_n3)={odd_start}

.control
set num_threads=1
let vd = @vdd[dc]
set vd = "$&vd"
let low = 0.1 * vd
set low = "$&low"
let high = 0.9 * vd
set high = "$&high"
let middle = vd / 2
set middle = "$&middle"
* The run ends 30 ns after the row's 20 ns limit. A later start prints its own time, and a ring
* that never starts, stops or re-kicks prints the run's length, so every start that the row fails
* fails here too. In 100 ns runs of the three cases at tt, ss and ff the start net was within
* 20 mV of its running level by 20 ns and the kick stayed off, and the skew of ck0 against ck180
* at 40 ns was within 1 ps of that at 90 ns, so the window from 40 ns sees the ring's final mode.
set limit_ns = 50
set stop = 50e-9
set window = 10e-9
set worst = 0
set overlap_worst = 0

* CASES
* 1 all at vdd/2, 2 stage 0 high and stage 1 low, 3 stage 0 low and stage 1 high. The two rail cases
* are the states of the eight-inverter loop, in which each stage holds p equal to n.
foreach case 1 2 3
  if $case = 1
    alterparam even_start=$middle
    alterparam odd_start=$middle
    alterparam kick=0.01
  end
  if $case = 2
    alterparam even_start=$vd
    alterparam odd_start=0
    alterparam kick=0.01
  end
  if $case = 3
    alterparam even_start=0
    alterparam odd_start=$vd
    alterparam kick=-0.01
  end
  reset
  tran 10p $stop 0 20p

* MEASURES
* The start is the end of the first full cycle of ck0 (between two rises through 90 %, with a dip
* under 10 % and at most 3 ns long) after which every cycle is full up to the end of the run. Rises
* are counted from the samples first, because a meas that finds no crossing stops the bench.
  let wave = v(ck0)
  let last = length(wave) - 1
  let later = wave[1,last]
  let earlier = wave[0,last-1]
  let rises = (later gt $high) * (earlier le $high)
  let count = mean(rises) * length(rises)
  let start = $limit_ns
  let previous = -1
  let k = 1
  while k le count
    set index = "$&k"
    meas tran rise_time when v(ck0)=$high rise=$index
    if k gt 1
      set from = "$&previous"
      set to = "$&rise_time"
      meas tran dip min v(ck0) from=$from to=$to
      let full = (rise_time - previous le 3e-9) * (dip lt $low)
      if full = 0
        let start = $limit_ns
      end
      if full = 1
        if start = $limit_ns
          let start = rise_time * 1e9
        end
      end
    end
    let previous = rise_time
    let k = k + 1
  end
  if previous lt $stop - 3e-9
    let start = $limit_ns
  end

* MODE
* In the wanted mode ck0 and ck180 are complementary. A ring that keeps re-kicking itself, or runs
* with p and n of a stage out of step, spends much of each period with both on the same side of
* vdd/2. Over 15 % of the last 10 ns counts as not started. A running ring reads 3 to 12 % here,
* because ck0 and ck180 cross 30 to 70 ps apart and the levels are read on the time points.
  let same = 1 - abs((v(ck0) gt $middle) - (v(ck180) gt $middle))
  let tail = time gt ($stop - $window)
  let same_time = integ(same * tail)
  let overlap = 100 * same_time[last] / $window
  if overlap gt 15
    let start = $limit_ns
  end
  if overlap gt $overlap_worst
    set overlap_worst = "$&overlap"
  end
  set start$case = "$&start"
  if start > $worst
    set worst = "$&start"
  end
end

* FIGURES
let start_mid_ns = $start1
let start_even_high_ns = $start2
let start_even_low_ns = $start3
let start_ns = $worst
let overlap_pct = $overlap_worst
print start_mid_ns start_even_high_ns start_even_low_ns start_ns overlap_pct
.endc

.end
