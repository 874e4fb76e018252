# Offset loop

The offset loop follows the offset feedback of the optoelectronic amplifier thesis (A 2.5 GHz Optoelectronic Amplifier in 0.18 μm CMOS, Chapter 5, Offset Feedback). We do not use a peak rectifier. An RC network averages the limiter's differential output, and a transconductor integrates that average on cap_mim_m3_1. A buffer copies the integrator voltage to the injector, and the injector steers a differential current out of the CTLE loads. The loop drives the limiter's average output to zero, so its DC gain divides the chain's own offset.

Every simulated figure below is printed by a `signoff sim` run of the sign-off configuration's `loop` bench (`benches/loop.sp`) or `amp` bench (`benches/amp_offset.sp`), with the drawn amplifier chain: `amp_chain` is its extracted layout (capacitance only, parallel fingers merged), and the integrator, buffer and slicer are schematics with junction areas and estimated wire loads. Each section names its run. The first version of this note took its figures from plain ngspice runs of two decks outside the sign-off configuration, without the kit's ngspice mode (hsa) that signoff sets, and under that mode the loop's DC gain and crossovers read differently.

## Wiring and polarity

Every block is non-inverting from its `_p` input to its `_p` output, and the injector sinks more current from `inj_p` when `ctl_p` rises. The loop is therefore closed `_p` to `_p` at every joint. A positive offset at the limiter output raises `int_p` and `ctl_p`, and the injector pulls `ctle out_p` down. That is negative feedback.

| from | to |
|---|---|
| amp_chain out_p, out_n | offset_integrator in_p, in_n |
| offset_integrator int_p, int_n | offset_buffer in_p, in_n |
| offset_buffer out_p, out_n | amp_chain ctl_p, ctl_n |
| offset_injector inj_p, inj_n (inside amp_chain) | ctle out_p, out_n |

The `loop` bench closes the loop with both inputs at the TX common mode, and its operating point converges at every corner. The integrator state is the pair of nets `int_p` and `int_n`, and with no input offset both settle at the values below (`signoff sim signoff/nitideye.toml loop amp --corner tt,ss,ff -j 8`). With mismatch they split by -106 to +46 mV over the 10 samples a corner of the `amp` run in the section on the residual offset, mostly to cancel the buffer's own offset.

| corner | int_p = int_n (`int_p_v`) | ctl common mode (`ctl_cm_v`) | limiter output common mode (`out_cm_v`) |
|---|---|---|---|
| tt | 1.074 V | 1.200 V | 1.320 V |
| ss | 1.021 V | 1.021 V | 1.150 V |
| ff | 1.127 V | 1.381 V | 1.477 V |

## Blocks

| block | circuit | bias |
|---|---|---|
| offset_integrator | RC average of two res_xhigh_po sections (W 0.35 µm, L 40 µm) with a 16 µm by 16 µm cap_mim_m3_1 each, into an nfet pair (W 3 µm, L 20 µm, 60 µm² each) with stacked pfet loads (L 40 µm) on three 26 µm by 26 µm cap_mim_m3_1 a side. A second pair senses each output against 0.6 vdd and sets the load gates, so no resistor loads the integrating capacitors. | tail of two L 20 µm devices in series |
| offset_buffer | nfet pair with split tails, res_xhigh_po between the sources (W 0.69 µm, L 17.7 µm) and as loads (W 0.69 µm, L 10.1 µm). Its inputs are gates only. | 2 × 20 µA |
| offset_injector | nfet pair with split tails and 1 kΩ of res_high_po_1p41 between the sources, drains on the CTLE outputs | 2 × 75 µA |

The integrator's input pair runs in moderate inversion on a small tail current, so its gm and the integrating capacitors set the crossover without a large capacitor. The load stack is 40 µm long because the load's share of the input-referred offset scales with 1/L at a fixed current.

## Loop model

The open loop is

T(s) = T_DC / ((1 + s/ω_i)(1 + s/ω_1)(1 + s/ω_2)(1 + s/ω_f))

with T_DC = A_int · A_buf · A_fwd. A_fwd is the gain from `ctl` to the limiter output through the injector, the CTLE loads and the limiter. ω_i is the integrator's own pole (finite DC gain), ω_1 and ω_2 are the averaging poles, and ω_f is the forward pole of the chain. The crossover is close to T_DC · f_i because the other poles lie far above it.

## Measured gains and poles

The `loop` bench keeps the loop closed at DC and puts a test source with no DC in series with each buffer input. With the test sources at zero, an AC run from the chain's inputs gives the closed-loop response of the chain, and its high-pass corner is where the gain falls 3 dB below its value at 10 MHz. With the input at zero, an AC run from the test sources gives the return ratio -v(int)/v(test), which is exact because the buffer input is a gate. The phase margin is read from it at the 0 dB crossing. The averaging poles are taken from the -90° point of the RC network (ω0² = ω_1·ω_2 and |H(ω0)| = 1/(ω0(1/ω_1 + 1/ω_2))), and they include the input pair's gate capacitance. The integrator pole is the return ratio's -3 dB point, and the forward pole is the -3 dB point of A_fwd.

The table is from `signoff sim signoff/nitideye.toml loop amp --corner tt,ss,ff -j 8` (extracted chain). The last column names the figure that the bench prints.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| T_DC | 67.5 | 81.5 | 54.7 | `t_dc` |
| A_int | 155 | 171 | 137 | `a_int` |
| A_buf | 0.965 | 0.993 | 0.947 | `a_buf` |
| A_fwd | 0.450 | 0.479 | 0.422 | `a_fwd` |
| integrator pole f_i | 343 Hz | 189 Hz | 608 Hz | `integrator_pole_hz` |
| averaging poles f_1, f_2 | 282 kHz, 2.46 MHz | 227 kHz, 1.91 MHz | 357 kHz, 3.25 MHz | `averaging_pole1_khz`, `averaging_pole2_khz` |
| forward pole f_f | 1.96 GHz | 1.63 GHz | 2.33 GHz | `forward_pole_mhz` |
| crossover f_c | 23.1 kHz | 15.4 kHz | 33.2 kHz | `crossover_khz` |
| f_1 over f_c | 12.2 | 14.8 | 10.8 | `pole_ratio` |
| phase margin, from the return ratio | 85.2° | 86.0° | 84.7° | `phase_margin_deg` |
| phase margin, from the poles | 85.6° | 86.4° | 85.2° | `model_margin_deg` |
| closed-loop high-pass corner | 21.4 kHz | 14.4 kHz | 30.5 kHz | `corner_khz` |
| A_chain, loop closed, at 10 MHz | 2.46 | 2.74 | 2.33 | `a_chain` |
| settling of a 100 mV integrator step to 1 mV | 28.1 µs | 43.1 µs | 19.2 µs | `settle_us` |

The highest loop gain is at ss, but the highest crossover is at ff (33.2 kHz), because the integrator pole moves further than T_DC does. The lowest averaging pole at any corner is 227 kHz (ss), which is 6.9 times that crossover, so the rule of at least four times holds with margin at every pairing of corners. The step response does not overshoot by more than 10⁻⁷ mV at any corner (the least integrator error, `int_error_min_mv`). The high-pass corner stays below the specification's 100 kHz at every corner (row `offset_corner`), and the phase margin is above the row's 60° (row `offset_phase_margin`).

## Stability

With τ_k = 1/ω_k the characteristic polynomial 1 + T(s) = 0, multiplied out, is

a4 s⁴ + a3 s³ + a2 s² + a1 s + a0

- a4 = τ_i τ_1 τ_2 τ_f
- a3 = τ_i τ_1 τ_2 + τ_i τ_1 τ_f + τ_i τ_2 τ_f + τ_1 τ_2 τ_f
- a2 = the sum of the six products of two time constants
- a1 = τ_i + τ_1 + τ_2 + τ_f
- a0 = 1 + T_DC

Every coefficient is positive. The Routh-Hurwitz conditions for a quartic are a3·a2 > a4·a1 and a3·a2·a1 > a4·a1² + a3²·a0. Note that the thesis prints a4·a2² in the second condition, and we use the standard a4·a1². The bench prints both as ratios, which must exceed 1 (same run as the table above).

| corner | a3·a2 / (a4·a1) (`routh_first`) | a3·a2·a1 / (a4·a1² + a3²·a0) (`routh_second`) | stable |
|---|---|---|---|
| tt | 7.76e3 | 115 | yes |
| ss | 8.03e3 | 135 | yes |
| ff | 7.23e3 | 105 | yes |

Routh-Hurwitz shows stability only. The margin is 180° - Σ atan(ω_c τ_k) at the measured crossover, from the poles in the table, and it agrees with the phase of the return ratio to within 0.5° at every corner.

## Residual offset and range

The residual input-referred offset is V_os,int / A_chain + V_os,raw / (1 + T_DC). The `amp` bench reads it with the loop settled and both inputs at the TX common mode, then holds `ctl` at the settled common mode with the loop open and reads the raw chain offset. Both are referred to the ctle pins. The sign-off rows run it on 10 mismatch samples a corner. The figures below come from `signoff sim signoff/nitideye.toml amp --corner tt,ss,ff --samples 10` (extracted chain and slicer) and the `loop` bench.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| residual offset, worst of 10 samples | 0.45 mV | 0.41 mV | 0.45 mV | `offset_residual_mv` |
| raw chain offset, worst of 10 samples | -11.3 mV | -11.5 mV | -11.1 mV | `raw_offset_mv` |
| raw chain offset, sigma of 10 samples | 6.16 mV | 6.23 mV | 6.03 mV | `raw_offset_mv` |
| injector range at the ctle pins | ±51.0 mV | ±60.1 mV | ±41.9 mV | `injector_range_mv` (`loop` bench) |

The injector range is the offset at the ctle pins where the input-referred residual leaves 1 mV, the lesser of the two sides. The `loop` bench sweeps a DC offset at the source out from zero on each side, to 250 mV at the pins in steps of 2 mV, with the n side mirrored about the common mode, and reads the offset at the pins, behind the 2:1 divider of the source into the termination. Under the kit's ngspice mode every point of such a sweep falls back to gmin stepping, and a few points a sweep land on a solution with a node far outside the rails (`range_points_rejected`, 2 or 3 a corner, none of them next to the 1 mV crossing). The bench leaves out every point with `int` or `ctl` outside the rails or with a residual larger than the applied offset, and interpolates between the valid points on either side of the crossing.

`make mismatch` runs the `amp` bench over 60 samples at ss and ff and writes the result into the note "Mismatch sweep of the amplifier chain". There the raw chain offset has a sigma of 6.90 mV at ss and 6.60 mV at ff, so the injector range covers 8.7 and 6.3 sigma. The worst raw offset is -18.8 mV at ss and -16.4 mV at ff, well inside the range. The worst residual of the 120 samples is 0.79 mV (ff).

## Slicer offset

The `amp` bench also measures the raw offset of one StrongARM in each mismatch sample. The slicer is driven from bench sources at the limiter's output common mode, read from the settled operating point (`slicer_cm_v`), through 400 Ω and 30 fF a side like the limiter's output, and its outputs carry the 16 fF of a deserializer and the bbpd. Its clock is a 750 MHz source with 40 ps edges behind 50 Ω. The threshold is found by bisection on the differential input to within 0.2 mV, with one decision from a known previous decision in each trial. The bench searches twice, after a decision at -100 mV and after one at +100 mV, so that a threshold that follows the last decision shows. It prints the centre of the two thresholds as `slicer_offset_mv` (positive when the slicer needs a positive input to flip) and their distance as `slicer_hysteresis_mv`. The row `slicer_offset` is a stretch row and only reports.

| figure (10 samples a corner, same run as above) | tt | ss | ff |
|---|---|---|---|
| slicer offset, mean | -1.68 mV | -1.41 mV | -2.05 mV |
| slicer offset, sigma | 6.17 mV | 5.77 mV | 6.83 mV |
| slicer offset, worst | -11.1 mV | -10.9 mV | -11.5 mV |
| slicer hysteresis, least to greatest | 0 mV | 0 to 0.39 mV | 0 to 0.39 mV |

The hysteresis is within one step of the search. Over 60 samples the slicer offset has the sigma that "Mismatch sweep of the amplifier chain" records. Before the slicer's repair it was 14.2 mV at ss and 18.1 mV at ff, with 7.0 to 18.0 mV of hysteresis, because the output pull-ups took their gates from the regeneration nodes and the 1.5/0.15 latch nfets added their own mismatch. Both the offset and the hysteresis lie outside the offset loop and come straight off the eye at the slicer input.

## Data present

With data, the limiter is saturated, so the loop sets the duty cycle of the limited output rather than its threshold. The residual is therefore read with no data. The eye at the slicer input with the loop closed is judged by the lane, through the rows `eye_height` and `eye_width`.

## Not run

- Noise of the loop, and the edge shift with data, which the model takes from its own runs.
- The transient through the channel model with this bench. The lane carries the chain and its loop through the channel.
- Mismatch beyond 10 samples at tt and 60 samples at ss and ff.
- The slicer offset with the lane's own clock buffer and four slicers on the limiter output. The bench drives one slicer from a 50 Ω clock source.
