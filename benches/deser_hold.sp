deserializer held levels: both halves on runs of three and two with the real divider and clock buffers
* SUPPLIES
Vdd_clock vdd_clock 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}
Vdd_deser vdd_deser 0 {vdd}

* RING TAPS
* Stages 0 and 2 at 750 MHz, 0.3 V to 1.5 V with 150 ps edges through 2 kohm. Tap 0 crosses at 1.0 ns + k * 1.333 ns.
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
* Full-swing steps with 60 ps edges through 1 kohm, a slicer clock to q after each buffered clock rises
* (buffer delays 211, 253 and 176 ps at tt, ss and ff). Bit n of d0 holds from first + n * period.
* Every stream repeats one 28-bit cycle of runs of three and two. At every slot and level, whatever the
* phase of the slot counter, it holds the two worst cases: a bit followed by exactly three of the other
* level, so that the input steps back and lifts the shared input node past the rail just before the slot
* reopens, and a bit whose next word has the other level there, so that the word latch input turns over
* while the word is held. The odd half gets the cycle rotated by 8 bits and the edge streams get the
* complements, so that swapped outputs read as errors.
.param tbuf={vdd < 1.75 ? 253p : (vdd > 1.85 ? 176p : 211p)}
.param tq={vdd < 1.75 ? 350p : (vdd > 1.85 ? 200p : 250p)}
.param first={1n+tbuf+tq}
.param ramp=60p
Vd0 d0_src 0 PWL(
+ 0 0 {1*period-ramp/2} 0 {1*period+ramp/2} {vdd} {4*period-ramp/2} {vdd} {4*period+ramp/2} 0
+ {7*period-ramp/2} 0 {7*period+ramp/2} {vdd} {10*period-ramp/2} {vdd} {10*period+ramp/2} 0
+ {13*period-ramp/2} 0 {13*period+ramp/2} {vdd} {15*period-ramp/2} {vdd} {15*period+ramp/2} 0
+ {18*period-ramp/2} 0 {18*period+ramp/2} {vdd} {21*period-ramp/2} {vdd} {21*period+ramp/2} 0
+ {24*period-ramp/2} 0 {24*period+ramp/2} {vdd} {27*period-ramp/2} {vdd} {27*period+ramp/2} 0
+ {28*period} 0 ) r=0 td={first}
Ve0 e0_src 0 PWL(
+ 0 {vdd} {1*period-ramp/2} {vdd} {1*period+ramp/2} 0 {4*period-ramp/2} 0 {4*period+ramp/2} {vdd}
+ {7*period-ramp/2} {vdd} {7*period+ramp/2} 0 {10*period-ramp/2} 0 {10*period+ramp/2} {vdd}
+ {13*period-ramp/2} {vdd} {13*period+ramp/2} 0 {15*period-ramp/2} 0 {15*period+ramp/2} {vdd}
+ {18*period-ramp/2} {vdd} {18*period+ramp/2} 0 {21*period-ramp/2} 0 {21*period+ramp/2} {vdd}
+ {24*period-ramp/2} {vdd} {24*period+ramp/2} 0 {27*period-ramp/2} 0 {27*period+ramp/2} {vdd}
+ {28*period} {vdd} ) r=0 td={first+period/4}
Vd1 d1_src 0 PWL(
+ 0 {vdd} {2*period-ramp/2} {vdd} {2*period+ramp/2} 0 {5*period-ramp/2} 0 {5*period+ramp/2} {vdd}
+ {7*period-ramp/2} {vdd} {7*period+ramp/2} 0 {10*period-ramp/2} 0 {10*period+ramp/2} {vdd}
+ {13*period-ramp/2} {vdd} {13*period+ramp/2} 0 {16*period-ramp/2} 0 {16*period+ramp/2} {vdd}
+ {19*period-ramp/2} {vdd} {19*period+ramp/2} 0 {21*period-ramp/2} 0 {21*period+ramp/2} {vdd}
+ {24*period-ramp/2} {vdd} {24*period+ramp/2} 0 {27*period-ramp/2} 0 {27*period+ramp/2} {vdd}
+ {28*period} {vdd} ) r=0 td={first+period/2}
Ve1 e1_src 0 PWL(
+ 0 0 {2*period-ramp/2} 0 {2*period+ramp/2} {vdd} {5*period-ramp/2} {vdd} {5*period+ramp/2} 0
+ {7*period-ramp/2} 0 {7*period+ramp/2} {vdd} {10*period-ramp/2} {vdd} {10*period+ramp/2} 0
+ {13*period-ramp/2} 0 {13*period+ramp/2} {vdd} {16*period-ramp/2} {vdd} {16*period+ramp/2} 0
+ {19*period-ramp/2} 0 {19*period+ramp/2} {vdd} {21*period-ramp/2} {vdd} {21*period+ramp/2} 0
+ {24*period-ramp/2} 0 {24*period+ramp/2} {vdd} {27*period-ramp/2} {vdd} {27*period+ramp/2} 0
+ {28*period} 0 ) r=0 td={first+3*period/4}
Rd0 d0_src d0 1k
Re0 e0_src e0 1k
Rd1 d1_src d1 1k
Re1 e1_src e1 1k

* DIVIDER AND DESERIALIZERS
Xdiv ck0 clk_div2 clk_div4 vdd_divider 0 divider
Xeven d0 e0 ck0 clk_div2 clk_div4 even_d3 even_d2 even_d1 even_d0 even_e3 even_e2 even_e1 even_e0 vdd_deser 0 deserializer
Xodd d1 e1 ck180 clk_div2 clk_div4 odd_d3 odd_d2 odd_d1 odd_d0 odd_e3 odd_e2 odd_e1 odd_e0 vdd_deser 0 deserializer

* LOADS
* Each clock phase drives its own slicer and a second one, about 14 fF of clock gate each.
* ck90 and ck270 carry 10 fF more of bbpd clock. The bbpd adds 3 fF on each slicer output.
* The logic input is 5 fF on each word bit, beside the 5 fF of route inside the cell.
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
tran 20p 54.5n
meas tran vsup avg v(vdd_deser) from=1n to=2n
let half = vsup/2
let gate_off = 0.1*vsup
let gate_on = 0.9*vsup

* capture edges, every falling clk_div4 crossing
let words = 10
let capture = vector(words)
let missing_edges = 0
let k = 1
while k le words
  let t_fall = 0
  meas tran t_fall when v(clk_div4)=$&half fall=$&k
  if k gt 1
    if t_fall le capture[k - 2]
      let missing_edges = missing_edges + 1
    end
  end
  let capture[k - 1] = t_fall
  let k = k + 1
end

* bits sent on each stream, the cycle repeated
compose cycle_d0 values 0 1 1 1 0 0 0 1 1 1 0 0 0 1 1 0 0 0 1 1 1 0 0 0 1 1 1 0
compose cycle_d1 values 1 1 0 0 0 1 1 0 0 0 1 1 1 0 0 0 1 1 1 0 0 1 1 1 0 0 0 1
let pattern_d0 = vector(4*words + 12)
let pattern_d1 = vector(4*words + 12)
let n = 0
while n lt 4*words + 12
  let pattern_d0[n] = cycle_d0[n - 28*floor(n/28)]
  let pattern_d1[n] = cycle_d1[n - 28*floor(n/28)]
  let n = n + 1
end
let pattern_e0 = 1 - pattern_d0
let pattern_e1 = 1 - pattern_d1

* words read at each capture edge
let even_d = vector(4*words)
let even_e = vector(4*words)
let odd_d = vector(4*words)
let odd_e = vector(4*words)
let k = 0
while k lt words
  let ts = capture[k]
  foreach j 0 1 2 3
    let index = 4*k + $j
    meas tran sample find v(even_d$j) at=$&ts
    let even_d[index] = sample gt half
    meas tran sample find v(even_e$j) at=$&ts
    let even_e[index] = sample gt half
    meas tran sample find v(odd_d$j) at=$&ts
    let odd_d[index] = sample gt half
    meas tran sample find v(odd_e$j) at=$&ts
    let odd_e[index] = sample gt half
  end
  let k = k + 1
end

* latency from the even data over words 3 to 10, the best one taken even with misses
let first_bit = 8
let latency = 0
let fewest = 4*words
let trial = -12
while trial le 8
  let miss = 0
  let i = first_bit
  while i lt 4*words
    let miss = miss + (even_d[i] ne pattern_d0[i - trial])
    let i = i + 1
  end
  if miss lt fewest
    let fewest = miss
    let latency = trial
  end
  let trial = trial + 1
end

* every stream checked at that latency
let word_errors = 16*missing_edges
let word_bits = 0
let i = first_bit
while i lt 4*words
  let n = i - latency
  let word_errors = word_errors + (even_d[i] ne pattern_d0[n]) + (even_e[i] ne pattern_e0[n])
  let word_errors = word_errors + (odd_d[i] ne pattern_d1[n]) + (odd_e[i] ne pattern_e1[n])
  let word_bits = word_bits + 4
  let i = i + 1
end
print latency word_bits word_errors

* held levels over words 2 to 10
* A node counts as held while both gates of the stage that drives it are within 10 % of their off rail.
* Each group keeps the lowest held 1 and the highest held 0, and counts the nodes that held each level.
let window = (time gt capture[1]) * (time lt capture[words - 1])
let nodes = 0
let nodes_held_high = 0
let nodes_held_low = 0
let slot_high = 10
let slot_low = -10
let word_high = 10
let word_low = -10
let state_high = 10
let state_low = -10
let even = 1
foreach side even odd
  foreach slot 0 1 2 3
    let floating = window * (v(x{$side}.en$slot) lt gate_off) * (v(x{$side}.enb$slot) gt gate_on)
    foreach node da$slot ea$slot
      let level = v(x{$side}.$node)
      let ones = floating * (level gt half)
      let zeros = floating * (level le half)
      let slot_high = min(slot_high, vecmin(level + 10*(1 - ones)))
      let slot_low = max(slot_low, vecmax(level - 10*(1 - zeros)))
      let nodes_held_high = nodes_held_high + (mean(ones) gt 0)
      let nodes_held_low = nodes_held_low + (mean(zeros) gt 0)
      let nodes = nodes + 1
    end
  end

  let floating = window * (v(x{$side}.wen3) lt gate_off) * (v(x{$side}.enb3) gt gate_on)
  foreach node d0 d1 d2 d3 e0 e1 e2 e3
    let level = v({$side}_$node)
    let ones = floating * (level gt half)
    let zeros = floating * (level le half)
    let word_high = min(word_high, vecmin(level + 10*(1 - ones)))
    let word_low = max(word_low, vecmax(level - 10*(1 - zeros)))
    let nodes_held_high = nodes_held_high + (mean(ones) gt 0)
    let nodes_held_low = nodes_held_low + (mean(zeros) gt 0)
    let nodes = nodes + 1
  end

  let clock = even*v(ck0) + (1 - even)*v(ck180)
  let clock_floating = window * (clock lt gate_off) * (v(x{$side}.clkb) gt gate_on)
  let divider_floating = window * (v(clk_div2) gt gate_on) * (v(x{$side}.div2b) lt gate_off)
  let latch = 0
  foreach node ns2 q4l nq4
    let floating = (latch lt 2)*clock_floating + (latch ge 2)*divider_floating
    let latch = latch + 1
    let level = v(x{$side}.$node)
    let ones = floating * (level gt half)
    let zeros = floating * (level le half)
    let state_high = min(state_high, vecmin(level + 10*(1 - ones)))
    let state_low = max(state_low, vecmax(level - 10*(1 - zeros)))
    let nodes_held_high = nodes_held_high + (mean(ones) gt 0)
    let nodes_held_low = nodes_held_low + (mean(zeros) gt 0)
    let nodes = nodes + 1
  end
  let even = 0
end
let held_high_v = min(slot_high, min(word_high, state_high))
let held_low_v = max(slot_low, max(word_low, state_low))
let held_margin_v = min(held_high_v - half, half - held_low_v)

* a node that never held one of its levels leaves the pattern unproven
if nodes_held_high lt nodes
  let held_margin_v = -half
end
if nodes_held_low lt nodes
  let held_margin_v = -half
end
print slot_high slot_low word_high word_low state_high state_low
print nodes nodes_held_high nodes_held_low
print held_high_v held_low_v held_margin_v
.endc
.end
