amp chain eye at the limiter output, PRBS7 at 1.5 Gb/s and 300 mVppd at the ctle pins

.include $ROOT/spice/amp_chain.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Ictle vdd bias_ctle 20u
Rctle vdd bias_ctle 10meg
Ilim vdd bias_lim 20u
Rlim vdd bias_lim 10meg
Iinj vdd bias_inj 20u
Rinj vdd bias_inj 10meg
Iint vdd bias_int 20u
Rint vdd bias_int 10meg
Ibuf vdd bias_buf 20u
Rbuf vdd bias_buf 10meg

* STIMULUS
* PRBS7 (x^7 + x^6 + 1), 140 bits, 100 ps edges, 50 ohm a side into the 100 ohm termination.
* Bit 0 is held at zero difference so that the operating point is the settled, balanced loop.
* The open-circuit swing is 600 mVppd, so 300 mVppd reaches the ctle pins.
Vcm cm 0 {vdd-0.4}
Vdata_p src_p cm pwl(
+ 0.000p +0.000 616.667p +0.000 716.667p -0.150 4000.000p -0.150 4100.000p +0.150 4666.667p +0.150
+ 4766.667p -0.150 8000.000p -0.150 8100.000p +0.150 9333.333p +0.150 9433.333p -0.150 12000.000p -0.150
+ 12100.000p +0.150 12666.667p +0.150 12766.667p -0.150 13333.333p -0.150 13433.333p +0.150 14000.000p +0.150
+ 14100.000p -0.150 16000.000p -0.150 16100.000p +0.150 18666.667p +0.150 18766.667p -0.150 20000.000p -0.150
+ 20100.000p +0.150 20666.667p +0.150 20766.667p -0.150 22666.667p -0.150 22766.667p +0.150 23333.333p +0.150
+ 23433.333p -0.150 24000.000p -0.150 24100.000p +0.150 25333.333p +0.150 25433.333p -0.150 26666.667p -0.150
+ 26766.667p +0.150 28666.667p +0.150 28766.667p -0.150 29333.333p -0.150 29433.333p +0.150 30000.000p +0.150
+ 30100.000p -0.150 30666.667p -0.150 30766.667p +0.150 31333.333p +0.150 31433.333p -0.150 32666.667p -0.150
+ 32766.667p +0.150 36000.000p +0.150 36100.000p -0.150 36666.667p -0.150 36766.667p +0.150 37333.333p +0.150
+ 37433.333p -0.150 40000.000p -0.150 40100.000p +0.150 42000.000p +0.150 42100.000p -0.150 44000.000p -0.150
+ 44100.000p +0.150 44666.667p +0.150 44766.667p -0.150 46000.000p -0.150 46100.000p +0.150 46666.667p +0.150
+ 46766.667p -0.150 48000.000p -0.150 48100.000p +0.150 49333.333p +0.150 49433.333p -0.150 50000.000p -0.150
+ 50100.000p +0.150 51333.333p +0.150 51433.333p -0.150 52000.000p -0.150 52100.000p +0.150 52666.667p +0.150
+ 52766.667p -0.150 53333.333p -0.150 53433.333p +0.150 54666.667p +0.150 54766.667p -0.150 55333.333p -0.150
+ 55433.333p +0.150 58000.000p +0.150 58100.000p -0.150 58666.667p -0.150 58766.667p +0.150 60000.000p +0.150
+ 60100.000p -0.150 62000.000p -0.150 62100.000p +0.150 63333.333p +0.150 63433.333p -0.150 64000.000p -0.150
+ 64100.000p +0.150 64666.667p +0.150 64766.667p -0.150 66000.000p -0.150 66100.000p +0.150 66666.667p +0.150
+ 66766.667p -0.150 67333.333p -0.150 67433.333p +0.150 69333.333p +0.150 69433.333p -0.150 70000.000p -0.150
+ 70100.000p +0.150 72000.000p +0.150 72100.000p -0.150 73333.333p -0.150 73433.333p +0.150 74666.667p +0.150
+ 74766.667p -0.150 76000.000p -0.150 76100.000p +0.150 76666.667p +0.150 76766.667p -0.150 77333.333p -0.150
+ 77433.333p +0.150 78000.000p +0.150 78100.000p -0.150 78666.667p -0.150 78766.667p +0.150 79333.333p +0.150
+ 79433.333p -0.150 80000.000p -0.150 80100.000p +0.150 84666.667p +0.150 84766.667p -0.150 88666.667p -0.150
+ 88766.667p +0.150 89333.333p +0.150 89433.333p -0.150 92666.667p -0.150 92766.667p +0.150
+ )
Vdata_n src_n cm pwl(
+ 0.000p +0.000 616.667p +0.000 716.667p +0.150 4000.000p +0.150 4100.000p -0.150 4666.667p -0.150
+ 4766.667p +0.150 8000.000p +0.150 8100.000p -0.150 9333.333p -0.150 9433.333p +0.150 12000.000p +0.150
+ 12100.000p -0.150 12666.667p -0.150 12766.667p +0.150 13333.333p +0.150 13433.333p -0.150 14000.000p -0.150
+ 14100.000p +0.150 16000.000p +0.150 16100.000p -0.150 18666.667p -0.150 18766.667p +0.150 20000.000p +0.150
+ 20100.000p -0.150 20666.667p -0.150 20766.667p +0.150 22666.667p +0.150 22766.667p -0.150 23333.333p -0.150
+ 23433.333p +0.150 24000.000p +0.150 24100.000p -0.150 25333.333p -0.150 25433.333p +0.150 26666.667p +0.150
+ 26766.667p -0.150 28666.667p -0.150 28766.667p +0.150 29333.333p +0.150 29433.333p -0.150 30000.000p -0.150
+ 30100.000p +0.150 30666.667p +0.150 30766.667p -0.150 31333.333p -0.150 31433.333p +0.150 32666.667p +0.150
+ 32766.667p -0.150 36000.000p -0.150 36100.000p +0.150 36666.667p +0.150 36766.667p -0.150 37333.333p -0.150
+ 37433.333p +0.150 40000.000p +0.150 40100.000p -0.150 42000.000p -0.150 42100.000p +0.150 44000.000p +0.150
+ 44100.000p -0.150 44666.667p -0.150 44766.667p +0.150 46000.000p +0.150 46100.000p -0.150 46666.667p -0.150
+ 46766.667p +0.150 48000.000p +0.150 48100.000p -0.150 49333.333p -0.150 49433.333p +0.150 50000.000p +0.150
+ 50100.000p -0.150 51333.333p -0.150 51433.333p +0.150 52000.000p +0.150 52100.000p -0.150 52666.667p -0.150
+ 52766.667p +0.150 53333.333p +0.150 53433.333p -0.150 54666.667p -0.150 54766.667p +0.150 55333.333p +0.150
+ 55433.333p -0.150 58000.000p -0.150 58100.000p +0.150 58666.667p +0.150 58766.667p -0.150 60000.000p -0.150
+ 60100.000p +0.150 62000.000p +0.150 62100.000p -0.150 63333.333p -0.150 63433.333p +0.150 64000.000p +0.150
+ 64100.000p -0.150 64666.667p -0.150 64766.667p +0.150 66000.000p +0.150 66100.000p -0.150 66666.667p -0.150
+ 66766.667p +0.150 67333.333p +0.150 67433.333p -0.150 69333.333p -0.150 69433.333p +0.150 70000.000p +0.150
+ 70100.000p -0.150 72000.000p -0.150 72100.000p +0.150 73333.333p +0.150 73433.333p -0.150 74666.667p -0.150
+ 74766.667p +0.150 76000.000p +0.150 76100.000p -0.150 76666.667p -0.150 76766.667p +0.150 77333.333p +0.150
+ 77433.333p -0.150 78000.000p -0.150 78100.000p +0.150 78666.667p +0.150 78766.667p -0.150 79333.333p -0.150
+ 79433.333p +0.150 80000.000p +0.150 80100.000p -0.150 84666.667p -0.150 84766.667p +0.150 88666.667p +0.150
+ 88766.667p -0.150 89333.333p -0.150 89433.333p +0.150 92666.667p +0.150 92766.667p -0.150
+ )
Rsp src_p in_p 50
Rsn src_n in_n 50
Rterm in_p in_n 100

* LOOP
Xchain in_p in_n out_p out_n ctl_p ctl_n bias_ctle bias_lim bias_inj vdd vss amp_chain
Xintegrator out_p out_n int_p int_n bias_int vdd vss offset_integrator
Xbuffer int_p int_n ctl_p ctl_n bias_buf vdd vss offset_buffer

* LOAD
* Four StrongARM input pairs at about 15 fF a side each, plus 20 fF of route.
Cslicer_p out_p 0 80f
Cslicer_n out_n 0 80f

* MEASURES
* The eye is read on a 1/50 UI grid over bits 10 to 129. For each phase the inner eye is the
* lowest sample of a sent 1 minus the highest sample of a sent 0, so a closed eye reads negative.
* The width counts the phases whose inner eye is above 20 % of the best one.
.control
set num_threads=1
tran 13.3333p 92.000n
let in_pp_mv = 1000*(vecmax(v(in_p)-v(in_n)) - vecmin(v(in_p)-v(in_n)))
print in_pp_mv
linearize v(out_p) v(out_n)
let vd = v(out_p)-v(out_n)
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1
let swing_mv = 1000*(vecmax(vd) - vecmin(vd))
let best = -1
let best_phase = 0
let heights = vector(100)
let j = 0
while j < 100
  let top = 10
  let bottom = -10
  let k = 10
  while k < 130
    let sample = vd[k*50 + j]
    if bits[k] > 0.5
      if sample < top
        let top = sample
      end
    else
      if sample > bottom
        let bottom = sample
      end
    end
    let k = k + 1
  end
  let height = top - bottom
  let heights[j] = height
  if height > best
    let best = height
    let best_phase = j
  end
  let j = j + 1
end
let open_phases = 0
let j = 0
while j < 100
  if heights[j] > 0.2*best
    let open_phases = open_phases + 1
  end
  let j = j + 1
end
let eye_height_mv = 1000*best
let eye_width_ui = open_phases/50
let sample_phase_ps = best_phase*13.3333
print swing_mv eye_height_mv eye_width_ui sample_phase_ps
.endc

.end
