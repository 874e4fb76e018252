# Offset loop

The offset loop follows the offset feedback of the optoelectronic amplifier thesis (A 2.5 GHz Optoelectronic Amplifier in 0.18 μm CMOS, Chapter 5, Offset Feedback). We do not use a peak rectifier. An RC network averages the limiter's differential output, and a transconductor integrates that average on cap_mim_m3_1. A buffer copies the integrator voltage to the injector, and the injector steers a differential current out of the CTLE loads. The loop drives the limiter's average output to zero, so its DC gain divides the chain's own offset.

## Wiring and polarity

Every block is non-inverting from its `_p` input to its `_p` output, and the injector sinks more current from `inj_p` when `ctl_p` rises. The loop is therefore closed `_p` to `_p` at every joint. A positive offset at the limiter output raises `int_p` and `ctl_p`, and the injector pulls `ctle out_p` down. That is negative feedback.

| from | to |
|---|---|
| amp_chain out_p, out_n | offset_integrator in_p, in_n |
| offset_integrator int_p, int_n | offset_buffer in_p, in_n |
| offset_buffer out_p, out_n | amp_chain ctl_p, ctl_n |
| offset_injector inj_p, inj_n (inside amp_chain) | ctle out_p, out_n |

The closed loop is written out in `benches/amp_loop.sp`. Its DC operating point converges at every corner with both inputs at the TX common mode. The integrator state is the pair of nets `int_p` and `int_n`, and with no input offset both settle at the values below. With mismatch they split by up to about ±110 mV in the 10-sample runs, mostly to cancel the buffer's own offset.

| corner | int_p = int_n | ctl common mode |
|---|---|---|
| tt | 1.074 V | 1.199 V |
| ss | 1.022 V | 1.022 V |
| ff | 1.127 V | 1.379 V |

## Blocks

| block | circuit | current |
|---|---|---|
| offset_integrator | RC average of two 295 kΩ res_xhigh_po sections with 0.52 pF each, into an nfet pair (W 3 µm, L 20 µm, 60 µm² each) with stacked pfet loads (L 40 µm) on 4.1 pF a side. A second pair senses each output against 0.6 vdd and sets the load gates, so no resistor loads the integrating capacitors. | 135 nA tail, 1.2 µA reference divider |
| offset_buffer | nfet pair with split tails, 56 kΩ between the sources and 32 kΩ loads, gain 0.95 to 0.99. Its inputs are gates only. | 2 × 20 µA |
| offset_injector | nfet pair with split tails and 1 kΩ between the sources, drains on the CTLE outputs | 2 × 75 µA |

The integrator's input pair runs at about 70 nA a device, so its gm (1.4 µS at tt) and the 4.1 pF set the crossover without a large capacitor. The load stack is 40 µm long because the load's share of the input-referred offset scales with 1/L at a fixed current.

## Loop model

The open loop is

T(s) = T_DC / ((1 + s/ω_i)(1 + s/ω_1)(1 + s/ω_2)(1 + s/ω_f))

with T_DC = A_int · A_buf · A_fwd. A_fwd is the gain from `ctl` to the limiter output through the injector, the CTLE loads and the limiter. ω_i is the integrator's own pole (finite DC gain), ω_1 and ω_2 are the averaging poles, and ω_f is the forward pole of the chain. The crossover is close to T_DC · f_i because the other poles lie far above it.

## Measured gains and poles

All figures come from the schematic netlists with junction areas and the estimated wire loads. `benches/amp_loopgain.sp` opens the loop for AC only, with a test source in series with each buffer input, and reads the return ratio -v(int)/v(test). This is exact because the buffer input is a gate. The averaging poles are taken from the -90° point of the RC network (ω0² = ω_1·ω_2 and |H(ω0)| = 1/(ω0(1/ω_1 + 1/ω_2))), and they include the input pair's gate capacitance.

| figure | tt | ss | ff | deck |
|---|---|---|---|---|
| A_int | 161 | 174 | 142 | amp_loopgain.sp |
| A_buf | 0.966 | 0.993 | 0.946 | amp_loopgain.sp |
| A_fwd | 0.437 | 0.425 | 0.489 | amp_loopgain.sp |
| T_DC | 67.8 | 73.6 | 65.6 | amp_loopgain.sp |
| integrator pole f_i | 331 Hz | 187 Hz | 583 Hz | amp_loopgain.sp |
| averaging poles f_1, f_2 | 282 kHz, 2.45 MHz | 227 kHz, 1.91 MHz | 357 kHz, 3.24 MHz | amp_loopgain.sp |
| forward pole f_f | 2.79 GHz | 2.39 GHz | 3.12 GHz | amp_loopgain.sp |
| crossover f_c | 22.4 kHz | 13.8 kHz | 38.1 kHz | amp_loopgain.sp |
| phase margin, measured | 85.4° | 86.6° | 83.6° | amp_loopgain.sp |
| phase margin, from the poles | 85.8° | 86.9° | 84.1° | amp_loopgain.sp |
| closed-loop high-pass corner | 20.8 kHz | 13.0 kHz | 34.4 kHz | amp_loop.sp |
| A_chain (ctle and limiter, DC) | 2.24 | 2.28 | 2.62 | amp_ac.sp |
| settling of a 100 mV integrator step to 1 mV | 29 µs | 49 µs | 16 µs | amp_loop.sp |

The highest-gain corner is ff, with its crossover at 38.1 kHz. The lowest averaging pole at any corner is 227 kHz (ss), which is 6.0 times that crossover, so the rule of at least four times holds with margin. The step response shows no overshoot at any corner. The high-pass corner stays below 50 kHz at every corner, against the specification's 100 kHz.

## Stability

With τ_k = 1/ω_k the characteristic polynomial 1 + T(s) = 0, multiplied out, is

a4 s⁴ + a3 s³ + a2 s² + a1 s + a0

- a4 = τ_i τ_1 τ_2 τ_f
- a3 = τ_i τ_1 τ_2 + τ_i τ_1 τ_f + τ_i τ_2 τ_f + τ_1 τ_2 τ_f
- a2 = the sum of the six products of two time constants
- a1 = τ_i + τ_1 + τ_2 + τ_f
- a0 = 1 + T_DC

Every coefficient is positive. The Routh-Hurwitz conditions for a quartic are a3·a2 > a4·a1 and a3·a2·a1 > a4·a1² + a3²·a0. Note that the thesis prints a4·a2² in the second condition, and we use the standard a4·a1². The bench prints both as ratios, which must exceed 1.

| corner | a3·a2 / (a4·a1) | a3·a2·a1 / (a4·a1² + a3²·a0) | stable |
|---|---|---|---|
| tt | 1.10e4 | 119 | yes |
| ss | 1.18e4 | 151 | yes |
| ff | 9.71e3 | 91.9 | yes |

Routh-Hurwitz shows stability only. The margin is 180° - Σ atan(ω_c τ_k) at the measured crossover, from the poles in the table, and it agrees with the measured phase of T to within 0.5°.

## Residual offset and range

The residual input-referred offset is V_os,int / A_chain + V_os,raw / (1 + T_DC). `benches/amp_offset.sp` reads it with the loop settled and both inputs at the TX common mode, then holds `ctl` at the settled common mode with the loop open and reads the raw chain offset. We ran it on 10 mismatch samples a corner (the corner header with mismatch switched on and seeds 1 to 10).

| figure | tt | ss | ff | deck |
|---|---|---|---|---|
| residual offset, worst of 10 samples | 0.78 mV | 0.75 mV | 0.68 mV | amp_offset.sp |
| raw chain offset, worst of 10 samples | 26.3 mV | 28.4 mV | 22.0 mV | amp_offset.sp |
| residual with 30 mV applied at the ctle pins | 0.45 mV | 0.41 mV | 0.48 mV | amp_loop.sp |
| injector range at the ctle pins (residual reaches 1 mV) | ±55.0 mV | ±60.5 mV | ±47.3 mV | amp_loop.sp |

The range is read by sweeping a DC offset at the source and finding where the input-referred residual leaves 1 mV. Note that the source sees a 2:1 divider into the termination, so the bench applies twice the offset at the source.

## Data present

With data, the limiter is saturated, so the loop sets the duty cycle of the limited output rather than its threshold. The residual is therefore read with no data. In `benches/amp_tran.sp` a clean PRBS7 at 300 mVppd on the CTLE pins gives an inner eye of 643 mVppd and 0.96 UI at the limiter output at tt (658 mVppd at ss, 732 mVppd at ff), with the loop closed from its settled state.

## Not run

- Noise of the loop, and the edge shift with data, which the model takes from its own runs.
- The transient through the channel model. The eye above uses a clean pattern at the post-channel amplitude.
- Mismatch beyond the 10 samples a corner listed above.
