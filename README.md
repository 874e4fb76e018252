# nitideye

nitideye is a 1.5 Gb/s NRZ receiver slice for chiplets on an organic package. It is SKY130 IP for a
1.8 V supply (±5 %) over a junction range of -40 to 125 °C. The slice takes scrambled data from the
package bump through a 100 Ω res_high_po termination, one CML CTLE stage and a resistor-loaded CML
limiter into four StrongARM slicers, which sample data and edge at half rate. A four-stage ring at
750 MHz, tuned by a band DAC, a fine DAC and the proportional current of an Alexander bang-bang
phase detector, recovers the clock. Two 1:4 latch deserialisers deliver 8 data and 8 edge bits to
the logic on clk_div4 (187.5 MHz), which captures them on its falling edge, gears them into 16-bit
words at 93.75 MHz, closes the integral path of the clock recovery and brings the slice up from
reset. Continuous offset cancellation closes a loop around the amplifier chain: an RC network
averages the limiter output into an integrator on cap_mim_m3_1, and a buffer and an injector feed
the correction back into the CTLE loads. A signal detect on the limiter input tells data from an
idle far end.

The slice locks on any scrambled payload. In mission mode, the reset mode, the lock evidence is the
signal detect, the vote activity, a clock watchdog that counts clk_div4 against the reference and
the tracking of the integral path, which a loop that slips on data far off the reference fails.
PRBS7 is a check mode, in which the logic's checker runs and must also be locked, and only there
are errors counted. After a loss or a failed bring-up the logic restarts by itself, and its
registers keep the first failure code, the counts of losses and attempts, the codes at the loss
and the errors counted in check mode until the host clears them.

```
bench TX 50 ohm/side, 800 mVppd, 100 ps edges
  -> pad 200 fF -> 25 mm route with bumps (channel/channel.spice) -> pad 200 fF
  -> termination -> ctle --------> limiter ---+--> strongarm x4 (ck0 D0, ck90 E0, ck180 D1, ck270 E1)
          ^            |                      |      -> deserializer even, odd -> dout[7:0] eout[7:0]
   offset_injector     +--> signal_detect     |         @ clk_div4 -> logic
          ^                   -> sd -> logic  |
   offset_buffer <- offset_integrator <-------+

  ring (4 x ring_stage, shared start net) <- band_dac + fine_dac + bbpd
    -> clock_buffer x4 -> ck0..ck270 -> divider
  ring_regulator: vdd -> vring for the stages, both DACs and the bbpd's sources,
    referenced to the bias block's DAC current

  logic (rtl/): gearbox, cdr_integral, freq_acquire, clock_watchdog, sequencer, prbs7_checker,
    registers -> word[15:0] @ 93.75 MHz, and band[4:0] fine[7:0] cdr_en back to the ring and bbpd
```

The logic is described, with its register map, in `doc/logic.md`, and its flow in `doc/flow.md`.
The model's equations are in `model/plant.md` and `model/statistics.md`, and the noise and jitter
that the model assumes in `doc/noise_jitter.md`. The IBIS-AMI package is described in
`ibis/README.md`. `make datasheet` writes `doc/datasheet.md` from the last sign-off run.

## Results

The amplifier chain (ctle, limiter and offset injector) and the StrongARM slicer are drawn in
Magic (`layout/amp_chain.tcl` and `layout/strongarm.tcl`, `doc/amp_chain_layout.png` and
`doc/strongarm_layout.png`). Every bench and the lane simulate their extracted netlists,
capacitance only, with Magic's parallel fingers merged into counted devices, so the four slicers
of every lane are the drawn cell. The other blocks are schematic netlists with junction areas and
estimated wire loads. Every model figure comes from the C++ plant
with the logic in Icarus, and the logic's own figures from its RTL and from its netlist routed by
the stock OpenROAD flow on sky130hd. All figures below are from one `.ci/run` on a clean clone of commit a367f39 with
an empty HOME, which runs `signoff run` on `signoff/amp_chain.toml`, `signoff/nitideye.toml` and
`signoff/strongarm.toml` side by side (29 min 43 s on 8 cores). `signoff/amp_chain.toml` and
`signoff/strongarm.toml` ended SIGNOFF PASS and `signoff/nitideye.toml` SIGNOFF OPEN, with 51 of its
58 rows met and the other seven standing in `signoff/pending`. Each lane
sends 184 bits of PRBS7 and compares 127 of them, so it proves no low error rate. The error ratio below is an estimate of the model, with the noise and jitter of
`doc/noise_jitter.md`.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| bit errors in the lane | 0 of 127 | 0 of 127 | 0 of 127 | 0 of at least 127 | extracted chain and slicers, bench `lane` |
| inner eye at the slicer input | 1118 mVppd, 0.98 UI | 1316 mVppd, 0.97 UI | 947 mVppd, 0.98 UI | 160 mVppd and 0.5 UI at ss | extracted chain and slicers, `lane` |
| sampling phase at the first preamble bit | 0.142 UI late | 0.140 UI late | 0.133 UI late | at least 0.12 UI late | extracted chain and slicers, `lane` |
| sampling phase at the last compared bit | -0.042 UI | -0.072 UI | -0.021 UI | within 0.1 UI | extracted chain and slicers, `lane` |
| least setup of dout and eout before the falling edge of clk_div4 | 2.71 ns | 2.68 ns | 2.73 ns | 1.0 ns | extracted chain and slicers, `lane` |
| least hold of dout and eout after it | 1.76 ns | 1.75 ns | 1.78 ns | 1.0 ns | extracted chain and slicers, `lane` |
| model eye height at the slicer input against the transistors | 0.28 % | 0.19 % | 0.83 % | 20 % | model and extracted chain and slicers, `lane` |
| model eye height at the limiter input against the transistors | 0.26 % | 0.22 % | 0.25 % | 20 % | model and extracted chain and slicers, `lane` |
| rms difference of the limiter output's zero crossings, model against transistors | 3.86 ps (64 crossings) | 5.63 ps | 2.39 ps | 10 ps | model and extracted chain and slicers, `lane` |
| TX bit rate over twice the ring, both timed in the lane's idle time | 0.100 % | 0.100 % | 0.100 % | 0.07 to 0.13 % | extracted chain and slicers, `lane` |
| ring in the lane's idle time against the model's ring at the same codes | +0.016 % | +0.012 % | -0.057 % | ±0.1 % | model and extracted chain and slicers, `lane` |
| energy, whole slice supply, the ring's regulator included | 8.61 pJ/bit (12.94 mW) | 8.05 pJ/bit | 9.21 pJ/bit | 28 pJ/bit at tt | extracted chain and slicers, `lane` |
| ring frequency per 100 mV of vdd from 1.71 to 1.89 V, ring on its regulator at band 16 and fine 128, at -40 and 125 °C (row `ring_supply`) | 0.501 % (missed), 0.039 % | 0.807 % (missed), 0.084 % | 0.170 %, 0.058 % | 0.25 % (pending) | schematic ring, DACs, bias and regulator, bench `ring_supply` |
| regulated ring supply at the corner's vdd, -40 and 125 °C | 1.635 V, 1.444 V | 1.680 V, 1.500 V | 1.581 V, 1.387 V | | schematic, `ring_supply` |
| regulator's supply rejection at 1, 10 and 100 MHz, -40 °C (the 10 MHz figure is row `regulator_rejection`) | 29.3, 15.6, 8.8 dB | 3.4, 0.45 (missed), 0.62 dB | 29.7, 20.0, 12.2 dB | 12 dB at 10 MHz (pending) | schematic, `ring_supply` |
| the same at 125 °C | 29.3, 16.8, 10.9 dB | 28.6, 13.6, 9.5 dB | 29.2, 17.9, 13.4 dB | 12 dB at 10 MHz | schematic, `ring_supply` |
| signal detect over the compared bits, least level | 1.80 V (asserted) | 1.71 V (asserted) | 1.89 V (asserted) | | extracted chain and slicers, `lane` |
| lock from reset, worse of +300 and -300 ppm | 27.46 µs | 27.27 µs | 26.99 µs | 40 µs | model with the RTL, bench `model` |
| relock from the return of data after 5 µs of static input, lost as no signal (failure 7) | 24.93 µs | 24.85 µs | 24.55 µs | 40 µs | model with the RTL, `model` |
| codes held at lock (+300 ppm), band and fine | 15, 146 | 13, 137 | 16, 126 | | model with the RTL, `model` |
| bands calibrated settled before the logic | 15, 16, 17 | 13, 14, 15 | 15, 16, 17 | | extracted slicers, `model` |
| ring at those codes in the lane's idle time | 750.75 MHz | 750.07 MHz | 750.16 MHz | | extracted chain and slicers, `lane` |
| ring step with held late and held early votes | +0.401 %, -0.659 % | +0.439 %, -0.340 % | +0.455 %, -0.682 % | | extracted slicers, `model` |
| edge shift of the limited output, PRBS7 and the integrator at ±3 mV | 0.0033 UI | 0.0037 UI | 0.0030 UI | 0.04 UI | model, `model` |
| shipped AMI library, Init's eye against GetWave's at the limiter input | 5.58 % (452 against 478 mV) | 5.41 % | 7.35 % | 10 % | model through `dlopen`, `model` |
| noise at the limiter input, chain simulated and slicer stated | 0.65 mV rms | 0.71 mV rms | 0.62 mV rms | | extracted chain `.noise`, `model` |
| ring random jitter from its device noise, behind the loop (row `ring_jitter`) | 2.04 ps rms, missed | 2.41 ps rms, missed | 1.73 ps rms | 2 ps rms (pending) | schematic ring and regulator on the extracted slicers, `model` |
| ring jitter from 2 mV rms of supply noise, behind the loop (row `ring_supply_jitter`) | 0.41 ps rms | 0.40 ps rms | 0.53 ps rms | 1 ps rms | schematic ring and regulator on the extracted slicers, `model` |
| period jitter of the free ring | 1408 fs | 718 fs | 1202 fs | | schematic ring and regulator on the extracted slicers, `model` |
| small-signal corner of the clock recovery, where its error transfer reaches 0.707 | 39.1 MHz | 2.85 MHz | 47.2 MHz | | model estimate, `model` |
| slicer offset and hysteresis as a bounded threshold at the limiter input | 8.39 mV | 6.44 mV | 8.87 mV | | offset sigma of `doc/mismatch.md` and the 2 mV hysteresis bound, `model` |
| statistical eye at the limiter input at 1e-12 | 434 mV, 0.87 UI | 510 mV, 0.86 UI | 367 mV, 0.88 UI | | model estimate, `model` |
| estimated BER at the eye centre | 1e-2469 | 1e-2043 | 1e-2853 | 1e-12 (stretch) | model estimate, `model` |
| sinusoidal jitter tolerance at 10 MHz | 0.724 UIpp | 0.744 UIpp | 0.734 UIpp | 0.3 UIpp (stretch) | model estimate, `model` |
| closed-loop corner of the offset loop | 21.4 kHz | 14.4 kHz | 30.5 kHz | 100 kHz | extracted chain, bench `loop` |
| phase margin of the offset loop | 85.2° | 86.0° | 84.7° | 60° | extracted chain, `loop` |
| CTLE peaking at 750 MHz against DC | 5.20 dB | 5.87 dB | 4.46 dB | 4 to 6 dB (own row) | extracted chain, bench `chain_ac` |
| ring start from p equal to n with a 10 mV kick, on the regulator | 5.67 ns | 4.70 ns | 5.79 ns | 20 ns (own row) | schematic, bench `ring_kick` |
| least PRBS7 amplitude at the limiter input that asserts the signal detect, and over 10 mismatch samples | 78.4 mVppd | 98.1 mVppd (91.6 to 106.6) | 64.4 mVppd (58.8 to 71.9) | 30 to 150 mVppd | schematic detector on the extracted chain, bench `signal_detect` |
| sd 1 µs after a 600 mVppd PRBS7 burst on an idle line with 20 mV of DC, and the worst of 10 samples | 67 µV | 1.43 mV (1.89 mV) | 11 µV (15 µV) | 0.3 V | schematic detector on the extracted chain, `signal_detect` |
| offset loop settled within 1 mV at the limiter input after power-up, 30 mV at the pins | 86.4 µs | 115.0 µs | 65.8 µs | | extracted chain, bench `loop` |
| CPU of the `model` bench, one thread a deck | 511.6 s | 480.3 s | 671.7 s | 550 s (plan, missed at ff) | `model` |
| CPU of the `lane` bench, one thread a deck | 775.6 s | 710.1 s | 1160.1 s | 700 s (plan, missed at ss and ff) | `lane` |
| slicer hysteresis, two decisions of one sign before a bisected threshold | 0.05 mV | 0.20 mV | 0.05 mV | 2 mV | extracted slicer, bench `slicer` |
| slicer decision at 10 mV and 1 mV behind the lane's clock buffer | 311 ps, 423 ps | 418 ps, 547 ps | 238 ps, 320 ps | 400 ps at 10 mV at ss (plan, pending) | extracted slicer, `slicer` |
| slicer decision at 10 mV with a 40 ps clock edge | 307 ps | 392 ps | 236 ps | 400 ps (own row) | extracted slicer, `signoff/strongarm.toml` |
| ring step of alternating late and early votes, the worse order | -0.046 % | -0.005 % | -0.016 % | ±0.05 % | schematic bbpd with extracted slicers, bench `bbpd_pattern` |
| ring step with held late and held early votes (rows `bbpd_late_step`, `bbpd_early_step`) | +0.484 %, -0.607 % | +0.399 %, -0.354 % | +0.573 %, -0.658 % | +0.35 to +0.8 %, -0.8 to -0.35 % | schematic bbpd with extracted slicers, bench `bbpd` |

| figure | value | limit | source |
|---|---|---|---|
| DRC of the drawn chain, the kit's KLayout deck and Magic's full rules | 0 errors | 0 | layout, `signoff/amp_chain.toml` |
| LVS of the drawn chain | match, 13 ports | match | layout, `signoff/amp_chain.toml` |
| area of the drawn chain | 10,171 µm² | | layout |
| DRC of the drawn slicer, the kit's KLayout deck and Magic's full rules | 0 errors | 0 | layout, `signoff/strongarm.toml` |
| LVS of the drawn slicer | match, 7 ports | match | layout, `signoff/strongarm.toml` |
| area and extracted wiring of the drawn slicer | 537.7 µm², 84.2 fF | | layout |
| logic bench around the plant at tt | 35 cases, 0 failures, 1 listed miss (`nearest_band`) | 0 failures of at least 4 cases | RTL in Icarus, bench `logic` |
| reset test | 0 unknown of 52 output bits | 0 unknown | RTL in Icarus, bench `reset` |
| worst setup slack, slow and fast corners, 5 % derate | 0.123 ns, 0.827 ns | 0 | routed logic, bench `flow` |
| worst hold slack, slow and fast corners, 5 % derate | 0.330 ns, 0.149 ns | 0 | routed logic, `flow` |
| worst slack of the 36 bounded crossings, slow and fast corners | 3.632 ns, 4.825 ns | 0 (own rows) | routed logic, `flow` |
| detailed-route DRC markers, derate applied | 0, 5.00 % | 0, at least 5 % | routed logic, `flow` |
| reset test on the routed netlist with the kit's cell models | 0 unknown of 52 output bits | 0 unknown (own row) | routed logic in Icarus, `flow` |
| routed logic: cells without fill and tap, flip-flops, area | 4,119, 751, 43,759 µm² at 46 % | | routed logic, `flow` |
| planted faults caught | 7 of 7 (2 in the circuits, 3 in the logic, 2 in the layouts) | every one | `signoff run`, faults |
| residual offset after the loop settles, 10 mismatch samples at tt | at most 0.45 mV | 5 mV | extracted chain and slicer, bench `amp` |
| raw slicer offset in the same samples (reported) | -11.1 to 8.0 mV | none (stretch row) | extracted slicer, `amp` |
| differential return loss, 10 to 750 MHz | at least 22.1 dB (ss) | 12 dB | extracted chain, bench `rl` |
| fine margin of the best ring band, -40 and 125 °C | at least 7.04 % (ff, 125 °C) | 3 % | schematic ring and regulator, bench `ring` |
| deserialiser held levels, -40 and 125 °C | margin at least 0.698 V (ff, 125 °C), 0 word errors | 0.5 V, 0 errors (own rows) | schematic, bench `deser_hold` |

The IBIS-AMI library passes its host test at tt, ss and ff (`make test-ami`, 103 checks a corner in the CI run): the library is loaded with `dlopen`, its returned impulse at the limiter input and its statistical eye agree with the model library's own functions, a unit step gives a bit of exactly ±0.5 of its pulse, `AMI_GetWave` returns increasing clock times at that node, one a bit and ended by -1, and 26 malformed or out-of-range parameter strings are each refused with a message. pyibis-ami's parsers and loader read the .ibs and .ami files, the receiver's reserved parameters included, and drive the library (74 checks).

The whole run took 1783 s (29 min 43 s) on 8 cores, with 8966 s of user and 154 s of system CPU against the plan's total of about 10,400 s, within the plan's 30 minutes and past the 25 minutes that CI aims at. The nitideye sign-off took 1689 s, its spec check 1175 s and its faults check 513 s, and the drawn blocks' runs, side by side with it, took 43 and 29 s. The `lane` bench at ff ends the spec check: it took 1000.8 CPU s against the plan's 700 s, with 221.4 s for the settled calibration of three bands, 166.8 s for the snapshot, 93.7 s for the idle run and 383.9 s for the transistor lane deck, and the lane took 657.0 and 629.3 s at tt and ss. The `model` bench took 465.3, 434.0 and 585.4 s at tt, ss and ff against its 550 s, the flow 1562.7 s within its 1800 s and the logic bench, with its 35 cases, 162.4 s within its 250 s. The planted bbpd fault reruns the `bbpd` bench at three corners, and its runs end the faults check, while the two logic faults rerun the logic bench beside them. The same run of the commit before it (7b9ac4d, whose logic bench read its signals more slowly and took 232.0 CPU s) took 2044 s (34 min 4 s), with 10,422 s of user CPU, and every figure of its rows was the same; its lane at ff took 1217.4 CPU s, so the machine's speed moved the whole run by about a sixth between the two. On two cores (`taskset -c 0,1`) the run of a367f39 took 4770 s (79 min 30 s), with 8891 s of user and 130 s of system CPU and the same figures, within the 120 minutes that CI may take there. The lines still over stand in `signoff/pending` (`cpu_budget`). `doc/datasheet.md` is generated from this run, and `doc/design_notes.md` ("Cost of the proof") says what each bench was changed to cost.

The ring's regulator (`xschem/ring_regulator.sch`) feeds the four stages, both DACs and the bbpd's sources from vdd through an 800/0.35 µm pfet and holds vring at 1.500 V at ss and 125 °C and 1.581 V at ff and -40 °C, and at tt from 1.444 V at 125 °C to 1.635 V at -40 °C (bench `ring_supply`). At ss, with vdd at 1.71 V and 125 °C, 0.21 V stays across the pass device, and the ring moved -0.011 % from 1.71 to 1.80 V. The locked rows `ring_supply` and `regulator_rejection` now run at -40 and 125 °C at every corner, and on a cool die at low supply the pass device leaves saturation: at -40 °C the ring moves 0.501 % per 100 mV at tt and 0.807 % at ss, and vring's rejection at 10 MHz falls to 0.45 dB at ss, so both rows stand in `signoff/pending` until the regulator is redesigned for the whole temperature range. No bench breaks the regulator's loop yet, because it closes inside the cell, so row `regulator_phase_margin` stands there too.

The slicer's 10 mV decision at ss takes 392 ps with the 40 ps clock edge of `benches/slicer_timing.sp`, within the 400 ps of its own row, but 418 ps behind the lane's clock buffer in the `slicer` bench, so the plan's 400 ps stands in `signoff/pending` (`slicer_decision_lane`). With resistance extracted as well, the drawn slicer was some 50 ps slower again in runs outside CI (`doc/design_notes.md`), which the capacitance-only extraction that signoff simulates leaves out.

The 60-sample sweep of `make mismatch` (extracted chain and slicer, recorded in `doc/mismatch.md`,
run outside CI on the design of commit 302da88) gives a raw chain offset of 6.91 mV sigma at ss and
6.61 mV at ff, so the injector range of ±60.1 and ±41.9 mV covers 8.7 and 6.3 sigma. The raw slicer
offset there has a sigma of 6.24 and 7.62 mV, against 14.2 and 18.1 mV before the slicer's repair.
The worst residual is 1.79 mV at ss, and three samples at ff (34, 36 and 57) settle on an operating
point with the integrator at a rail, which the sweep lists as failed samples; the design notes say
what is known of them. The lane with `cdr_en` held low ended 0.19, 0.30 and 0.27 UI late
at tt, ss and ff on the schematic chain, before the lane had its idle time (`make lane-open`, in
`doc/design_notes.md`). With the idle time, the same run outside CI at tt ended 0.168 UI late and missed row
`phase_end`, a walk of only 0.040 UI, because with data at the slicers the ring runs about 0.05 %
faster than in the idle time. The proportional path is what holds the phase in both.

The plots were drawn by make targets in runs of their own outside CI:

- `doc/eye_ss.png`, the lane's eye at ss beside the model's statistical eye and bathtub
  (`make eye CORNER=ss`, 127 bits compared, extracted chain; the lane is the same design as in the
  table),
- `doc/eye_tt.png`, the lane's eye at tt (`make eye CORNER=tt`, before the statistical panels were
  added),
- `doc/jtol_ss.png` and `doc/jtol_ss.md`, the jitter tolerance at ss (`make jtol CORNER=ss`, model
  estimate),
- `doc/train_tt.png`, band, fine code and phase against time at tt (`make train CORNER=tt`),
- `doc/amp_chain_layout.png` and `doc/strongarm_layout.png` (`make layout`), `doc/logic_layout.png` (`make logic-layout` settings,
  see `doc/flow.md`) and `doc/channel_loss.png` (`make channel-plot`, `channel/fit.py`).

The channel model loses 5.0 dB at 750 MHz. The CTLE that the `model` bench fits from the front
end's transient peaks 4.89, 5.47 and 4.21 dB at 750 MHz at tt, ss and ff, within 1.00, 1.44 and
0.73 mV rms of the extracted chain. The offset loop is written up in `doc/offset_loop.md` from the
`loop` and `amp` benches.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. It
holds the rows of the locked limits that no bench builds yet (the clock's phase error, the
regulator's phase margin and the clock recovery's dither), four measured misses (the ring's random
jitter, which the model bench still measures from the stages' noise alone and which misses at tt
and ss, the ring's supply sensitivity and the regulator's rejection on a cool die at low supply,
and the balance of the held late and early votes), and eleven lines of the project's own (the
phase detector's switching patterns, the slicer's decision time, hysteresis and layout symmetry
in the lane's context, the plan's CPU budgets, the `ring_supply` bench's loads, the logic bench's
band search, listed as a miss on the present ring, the amp bench's false root, the BER at the lock
point, the AMI corner and the plots that predate the design). The ring runs on its regulator since the third
attempt; the first two were built and left out of the ring (`doc/design_notes.md`, sections "First
ring regulator", "Ring regulator, second attempt" and "Ring regulator, third attempt").

## From a fresh clone

Every target installs what it needs on first use (the Python venv from `requirements.txt`, the
netlists, the layout and the C++ library). `.ci/run` installs the system packages it needs and then
runs `make setup` and `make test`.

| command | what it runs | what it prints or writes |
|---|---|---|
| `make lane CORNER=ss` | the `model` bench's characterisation and the logic's +300 ppm lock on the model, then the transistor lane from the logic's codes through pads and channel | `bit_errors`, `bits_compared`, the level of `sd`, the eye at the slicer input, the phases, the word setup and hold, the model's eye error and the energy, each as `name = value`; the run is in `build/signoff/nitideye.sim.lane/` |
| `make eye CORNER=ss` | `make lane` and `make model`, then the plot | `doc/eye_ss.png`: the lane's eye beside the model bench's statistical eye and bathtub at the same corner |
| `make ami` | the IBIS-AMI library from the model's C++ sources | `build/ami/` with `nitideye.ibs`, `nitideye_rx.ami`, `nitideye_rx.so` and the plant data of tt, ss and ff; `make test-ami` loads it with `dlopen` as a channel tool does |
| `make layout` | the amp_chain and strongarm layout scripts in Magic, their extraction and the merge of their fingers | `build/layout/amp_chain.gds`, `build/layout/strongarm.gds`, `build/extracted/`, `doc/amp_chain_layout.png` and `doc/strongarm_layout.png` |
| `make datasheet` | the datasheet generator on the reports that the last sign-off run left in `build/signoff/` | `doc/datasheet.md`; it refuses a partial or missing run |
| `make jtol CORNER=ss` | the `model` bench, then a sweep of sinusoidal jitter from 100 kHz to 100 MHz on the model's loop | `doc/jtol_ss.md` (the table, with every point that ran or failed) and `doc/jtol_ss.png` |
| `make test` | the builds and every unit test in parallel, then `signoff run` on each configuration in `signoff/`, the three side by side | each run's wall time, then its sign-off tables and its verdict as its last line, and `signoff/pending`; `.ci/run` then prints its own wall time and user and system CPU |

Other targets:

| command | what it does |
|---|---|
| `make model CORNER=ss` | the `model` bench alone; prints `lock_time_us`, `relock_time_us`, the noise, the statistical eye, `ber_log10` and `jtol_10mhz_uipp` |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, each corner timed alone, then the reset test on the routed netlist; prints the slacks, the route violations and the derate |
| `make logic-layout` | `doc/logic_layout.png` from the last `make flow` |
| `make train CORNER=ss` | the `model` bench, then `doc/train_ss.png` (band, fine code and phase against time) |
| `make lane-open CORNER=ss` | the lane with `cdr_en` held low, a bench control for the design notes |
| `make mismatch` | the `amp` bench over 60 mismatch samples at ss and ff and the `loop` bench at both, then `doc/mismatch.md` |
| `make plant-case`, `make ami-plant CORNER=ss` | the `model` bench, then the logic bench's plant `tests/cases/model/plant_tt.txt` or the package's `ibis/plant_ss.txt` |
| `make logic-bench`, `make reset-test`, `make rtl-check` | the cocotb logic bench (exits non-zero when a case fails), the Icarus reset test, Icarus and Yosys on the RTL with the structure of every synchroniser in the flattened netlist (`make test-rtl-check` for the check's own tests) |
| `make test-ami-memory` | the AMI host under valgrind (not run in CI) |

## How the lane is run

The `model` and `lane` benches are one script, `scripts/lane.tcl`. At each corner it characterises
the blocks on the netlists that signoff supplies (the extracted amplifier chain and the other
blocks' schematics): the front end's pulse response, CTLE and limiter from one transient and one DC
sweep (`scripts/plant_fit.py`), the chain's noise from a `.noise` run in the same session as the
DC sweep, the ring's band and fine tables on a light fixture of ring, clock buffers and slicers,
and one settled run on the slice's own loads (both deserialisers, the divider and the bbpd). That
run calibrates the band that the light table predicts and both its neighbours, so the band that
the logic locks in is always a calibrated one, and measures the proportional step and its sign
with held votes from bench sources. The band table runs beside the front end's decks. Every
transient deck solves with KLU, and the limiter deck, which runs `.noise`, with the default
solver. The script writes the plant's
parameter file and runs the logic from reset on the model at +300 and -300 ppm in Icarus under
cocotb (`tb/lock.py`), the two runs side by side. `lock_time_us` is the worse of the two. The +300 ppm
run goes on after its lock with 5 µs of static input, and `relock_time_us` is the time from the
return of the data to LOCKED again. Beside the settled run, two seeded transients of the light
fixture give the ring's period jitter from its device noise and its supply sensitivity, and
`nitideye_model jitter_transfer` measures the loop's error transfer at the lock codes, behind
which both are integrated (`doc/noise_jitter.md`). The statistical eye, the estimated error ratio
and the jitter tolerance at 10 MHz then come from `nitideye_model` on the same plant file, with
that jitter, the stated TX jitter and the slicer's offset and hysteresis as a bounded threshold,
and with the edge shift
of the offset loop with data (`nitideye_model edge_shift`) and the agreement of the shipped AMI
library's Init and GetWave eyes (`nitideye_ami_check`, loaded with `dlopen`). The `lane` bench runs
the +300 ppm lock alone, without the relock, and leaves the ring's jitter decks, the chain's noise,
the statistical eye, the jitter tolerance and the two checks to the `model` bench, because it prints
none of their rows.

The `lane` bench goes on to the transistor slice at the band and fine codes that the logic held at
lock in its +300 ppm run, with the integrator started at the model's value. A settled snapshot of
the whole slice at those codes, with the bench TX idle and `cdr_en` low, sets the TX rate 0.1 %
above twice the ring frequency, and the lane restarts from its ring nets. The lane idles for 20 ns
in the same way, times ck0 over the last ten periods of the idle (`tx_gap_pct`, and
`ring_model_error_pct` against `nitideye_model ring` at the same codes), and then raises `cdr_en`.
The TX start puts the sampling 0.15 UI late at the first preamble bit, so the clock recovery must
pull in. The pattern is 184 bits of PRBS7 (32 preamble, 127 compared, 25 flush), aligned on the
last 16 preamble bits seen at dout. The model's own front end (`nitideye_model agreement`) runs the
same pad waveform and is compared with the lane at the limiter input and output.

## Tools

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on `signoff/pending`, the list of rows and parts not met or not built yet.

Besides `signoff`, the build uses ngspice 45, xschem, Magic 8.3 (the layout script), Netgen and
KLayout (which `signoff` runs for LVS and DRC), OpenROAD with the stock flow scripts in
`$FLOW_HOME`, Icarus Verilog 13, Yosys with `read_slang`, g++ (C++17), GNU make, Tcl 8.6 with
tcllib, Python 3.11 with a venv (scikit-rf, numpy, scipy, matplotlib, cocotb, klayout and
pyibis-ami from PyPI, pinned in `requirements.txt`) and the SKY130 kit (sky130A) in `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a block |
| `spice/` | hand-written levels above the leaves: amp_chain, ring, front_end, sampler, rx_slice |
| `layout/` | the Magic script of the drawn amp_chain and its make rules |
| `benches/` | ngspice benches of the blocks |
| `channel/` | the channel fit (`fit.py`) and its generated ladder |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the OpenROAD flow script of the logic, its configuration, SDC and report reader |
| `tb/` | the cocotb bench around the plant, the lock runner and the reset test |
| `model/` | the C++ library: measurements, the plant, its C interface, the statistical eye, the jitter tolerance and the AMI entry points |
| `ibis/` | the IBIS file, the AMI parameter file and the plant data of the shipped model |
| `scripts/` | the lane script, the front-end fit, the noise budget, the extracted-netlist merge, the mismatch table, the jitter sweep, the datasheet and the plots |
| `signoff/` | the slice's sign-off configuration, the drawn chain's analog configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review, design notes, the logic and its flow, the offset loop analysis, the noise and jitter budget, the datasheet and plots |
