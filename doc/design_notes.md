# Design notes

Each entry is a failure met while designing the slice, with its cause and the fix. Figures come
from schematic simulations unless an entry says otherwise.

## Channel

- The first ladder fit missed the target by 0.8 dB and 19° at 750 MHz at any section count. The
  target itself was not causal: a real-only R_s·√f with constant L, and G ∝ f with constant C. We
  wrote the skin term as R_s(1+j)√f, which adds the matching internal inductance, and the
  dielectric as a wideband Debye model. Twelve sections then match to 0.1 dB
  (`channel/fit.py`).
- Moving more than about 20 % of the delay into the lossless T line cost accuracy (0.37 dB at
  20 % without a refit, 0.86 dB at 50 %), because on a line this resistive little of the delay is
  flat. The T line is held at 35.4 ps and the rest of the ladder is refitted around it.
- The bump capacitors were written as `3e-14F`, which SPICE reads as femto-farad times 1e-14. The
  target checks could not see it, so `fit.py` now also compares the netlist against its own
  Python model of the same ladder, and writes bare numbers.

## Termination and bias

- A leg written as one fixed-width res_high_po instance with `m=8` simulated as a single segment,
  eight times too high. Every segment is now its own instance with `mult=1`.
- The first bias mirror (nfet 4/2, pfet 8/2) ran its pfet gate at 0.41 V and delivered 0.93 of
  20 µA. Widening to 20/2 and 40/2 fixed it.
- A `meas` whose window lies outside the sweep returns exactly 0 instead of failing, so
  `benches/rl.sp` tests for a non-positive result and prints an error line.

## Amplifier chain and offset loop

- An integrator input pair at L = 30 µm gave "could not find a valid modelname" at every corner,
  because nfet_01v8 bins stop at L = 20 µm. The pair is W 3 µm, L 20 µm (60 µm²), and the pfet
  loads are two L = 20 µm devices in series.
- W 0.42 µm, L 20 µm mirrors stopped ngspice at ss with "Pclm is not positive" (one BSIM4 bin).
  W = 0.6 µm, the next bin, fixed it.
- The first integrator (3.75 pF, 240 nA tail) crossed over at 60.5 kHz at ff against the 50 kHz
  target, because the moderate-inversion pair gains gm at -40 °C. A tail of two devices in
  series (135 nA) and 4.1 pF give 38 kHz at ff.
- The first CTLE (RL 460 Ω, Rs 700 Ω, Cs 0.58 pF) peaked 5.2 dB at tt but 3.2 dB at ff, because
  750 MHz sat on the rising slope where the resistor and capacitor corners move the zero. RL
  330 Ω, Rs 400 Ω and Cs 1.37 pF give 4.4 to 5.6 dB at every corner.
- The limiter with a W 20 µm pair and 300 Ω loads had only 5 dB of gain at tt. A W 40 µm pair,
  350 Ω loads and a common 85 Ω resistor for the output common mode give 8.6 dB.
- In the PRBS bench the integrator stayed railed, because the pattern started on its first bit
  and the operating point saw 150 mV of DC, beyond the injector range. Bit 0 is now held at zero
  difference, as the lane's TX is held at its common mode before the first bit.
- Power read from device currents (`@m...[id]`) would break once amp_chain is extracted, because
  devices are renumbered. The early block power deck read each leaf from its own supply instead,
  and the lane's energy row now reads the whole slice supply.
- The short W 2 µm loads carried about half their resistance in the poly heads, and head
  mismatch set most of the raw chain offset (σ 14.0 mV at ff and 17.5 mV at ss over 60 samples,
  against an injector range of ±41.7 mV at ff, 3.0 σ). Every chain resistor is now a set of
  res_high_po segments at the kit's 1.41 µm width, with bodies 3.2 to 5.3 times longer than wide
  and each value within 1 % of the old one. The raw σ fell to 5.96 mV at ff and 6.47 mV at ss, so
  the injector covers 6.9 σ and 9.3 σ (`signoff sim signoff/nitideye.toml amp --corner ss,ff
  --samples 60` on the schematic). Transistors now set the raw offset: the same run at ff on a
  copy with resistor mismatch switched off still gave σ = 5.50 mV.
- The first repair gave each load one instance with `mult=4`, and the chain lost 22 dB of gain
  with its CTLE output common mode at 0.5 V at tt. The kit's fixed-width resistor passes `mult`
  only into its mismatch term and calls the scalable resistor without `m`, and ngspice then
  drops the multiplier two subcircuit levels down, so a 330 Ω load simulated as one 1.32 kΩ
  segment. Each segment is now its own instance.
- In the first redraw of the limiter the shared load node touched only vector instances, so
  xschem made it a bus and wrapped the 16 common-load segments onto four nets. The split loads
  are drawn segment by segment. xschem also orders a subcircuit's pins as the pin symbols lie in
  the file, which once put vdd first. A netlist comparison against the size-only schematics
  (devices, sizes, nets and the `.subckt` line) caught both.

- The first `loop` bench was voided at ff. Its DC sweep of the input offset started saturated at
  -0.4 V and overflowed in gmin stepping ("out of range for ^" in the buffer). Each side is now
  swept out from zero.
- The same sweep then read an injector range of 12 mV at tt. Under the kit's ngspice mode every
  point of the sweep falls back to gmin stepping, and a few land on solutions with a node far
  outside the rails (ctl_p at 159 V). The bench drops such points and any whose residual exceeds
  the applied offset, interpolates across them, and prints their count as
  `range_points_rejected` (2 or 3 a corner, none next to the 1 mV crossing).
- Magic extracts every finger as its own device, 273 transistors for the schematic's 14, and the
  extracted chain made the benches that hold it slower. In `signoff sim
  signoff/nitideye.toml lane --corner ff` the front end's transient took 24.5 CPU s on Magic's
  netlist. `scripts/merge_extracted.tcl` merges fingers that share their nets and size into one
  device with `mult` and drops shorted dummies, and the same run on the merged netlist took
  10.8 s for that step. signoff's LVS matched the merged netlist against the schematic (53
  devices and 11 ports) in a trial configuration, and it is the project's extraction in every
  bench.

## Amplifier chain layout

- The first LVS of the drawn chain found 20 nets in the layout against 19 in the schematic, with
  the MIM top plate alone. Its metal2 lead stopped 0.25 µm short of the via2 and via3 landing.
  The lead now covers the landing.
- Magic's full rules gave 15 met3.6 (minimum area) markers on the channel columns of nets that
  have a single track, which were 0.5 µm by 0.4 µm. Every column is now at least 1.2 µm long.
- The layout script stopped with "the tracks of source_n and source_p meet", then with "ctle_p
  and tail meet", from its own check of where the two stacks' tracks enter the channel. The
  columns are now ordered left-only nets, shared nets, then right-only nets.
- The extracted chain peaked 6.04 dB at 750 MHz at ss against the 6 dB top of the CTLE's target
  (`signoff run signoff/amp_chain.toml`, Cs 26 µm), as did the repaired schematic with its wire
  estimates in a scratch configuration (6.04 dB). The repair moved more of each
  resistor into its body, which follows the resistor corner more than the heads. Cs went from
  26 µm to 25 µm square (1.37 to 1.27 pF), and the extracted chain peaks 4.46 to 5.88 dB over the
  corners (`signoff run signoff/amp_chain.toml`). The smaller Cs moved the limiter rows down, so
  they start 1 µm higher to keep the limiter's gate tracks clear of the ctle pair's.

## Ring, DACs and phase detector

- One 4/0.5 diode put ictl at 0.94 V at every corner, too little headroom for the DAC pfets at
  1.71 V. Each stage now has three diodes in parallel (ictl 0.72 to 0.83 V).
- At ss the frequency flattened against current (d ln f / d ln I of 0.5 with 3/1.5 inverters),
  so ±6 % of fine range would have needed ±12 % of current. The main inverters are now 6/0.15 and
  3/0.15, wide against the starving devices.
- A 2/1 cross-coupled latch stopped the ring at 200 µA at ss, 125 °C. It is 1/0.15 and 0.5/0.15
  on the starved rails, so its strength follows ictl.
- The band DAC was re-centred twice as the ring's load estimate was replaced by real
  clock_buffer cells (ss -40 °C first landed at band 22, then at band 31; ff 125 °C ran at
  1018 MHz at band 0). An output ratio of 3.6 puts the best band between 5 and 16 at every corner.
- After re-centring, the proportional step was 0.67 % at ss. The source is now 6 iscale units,
  0.50 % at ss.
- Driving the bbpd clock straight from the ring tap added about 25 fF and slowed the ring by 6 %.
  The bbpd takes ck0 from the clock buffer.
- With minimum gates the bbpd needed D within 300 ps of its clock at ss. Larger gates and an
  internal clock delay accept D 450 ps after its clock.
- A string comparison in ngspice's control language never matched, so a bench ran every case
  with the detector disabled and printed a step of 0 %. Numeric case indices fixed it.
- The ring had a stable dead state. With every stage at p equal to n, a 10 mV kick died out at
  tt, ss and ff (`ring_kick.start_ns` printed its 100 ns limit at every corner). When a stage's
  inputs are both low, its 6/0.15 main pfets are fully on and tie `out_p` to `out_n` through vtop
  (the nfets do the same through vbot when both are high), and the latch, a sixth of the main
  inverters, cannot split them. Four repairs were rejected on the way, each at tt, band 10, in
  plain ngspice runs on the kit's models rather than through signoff:
  - A 2/1 latch started in 21 to 23 ns but slowed the ring from 751.5 to 596.6 MHz, and a 3/1.5
    latch gave 13 to 14 ns at 496.9 MHz.
  - Separate starving devices for each half left the ring dead at 607.5 MHz.
  - A self-timed pull-down on `out_n` did not start at ss 125 °C band 10 or at ff 125 °C band 31,
    and it conducts at every crossing.
  - A detector and held kick in each stage released the stages at different times, so the ring
    kept kicking itself (235.7 MHz at tt, 125 °C).

  The four stages now share one `start` net. Each stage pulls it low while both its outputs are
  high, and a low `start` holds `out_n` low and `out_p` high in every stage until the ring runs.
  `signoff sim signoff/nitideye.toml ring_kick` printed a start of 4.07 ns at tt, 4.81 ns at ss
  and 3.60 ns at ff from the worst of three dead states. The ring is about 4 to 6 % slower at mid
  code, and bench `ring` printed a worst fine margin of 8.22 % (ss, -40 °C, band 19).
- A dead ring could not print its limit, because signoff stops a bench whose `meas` finds no
  crossing. `benches/ring_kick.sp` counts crossings from the samples instead.
- Open: in a timed run, early pulses carry about 30 % more charge than late ones (held votes match
  within 3 %). The expected effect in lock is a small static phase offset. The cause is not found.

## Slicers, clock buffers, divider and deserialisers

- With a NAND SR latch fed straight from the StrongARM's latch nodes, a ±10 mV input always
  resolved the same way at tt, because the NAND inputs load the two nodes differently in its two
  states. The latch nodes are now buffered before the output stage.
- A NOR SR latch behind those buffers resolved 10 mV in 434 ps at ss, over the 400 ps target,
  because the rising q went through two gates and a series pfet stack. The output stage now pulls
  q up with a pfet straight from the latch node and down with an nfet from the inverted opposite
  node, with a weak keeper (283 ps at ss).
- A 6 µm nfet in 3 or 4 fingers stopped ngspice at tt ("u0 at current temperature is not
  positive"), and in 2 fingers at ff. The clock buffer's last nfet is one 6 µm finger, and every
  size is checked at all three corners.
- In ngspice `.control` lines, `>` and `<` are shell redirections. A bench compared voltages with
  them, wrote a file named `half` and reported 0 errors. Comparisons use `gt`, `lt`, `eq` and `ne`.
- The first deserialiser (a shift register on the falling clock and a word register on clk_div4,
  200 transistors in true single-phase flops) made the lane too costly. It is now a slot demux
  with dynamic latches, 100 transistors. Two problems were met on the way:
  - At ss, clk_div4 moves 582 ps after ck0 rises, under 100 ps before ck0 falls, so it could not
    be sampled in the clk domain. A latch on clk_div2 low moves it onto clk_div2's falling edge
    first (337 ps of setup at ss).
  - With NAND3 slot enables the hold margin of the slot-3 latch was 38 ps at ff, because two to
    three gates lay between clk rising and the latch closing. Every slot enable is now a NOR on
    clk with larger clock nfets (109 ps at ff).
- Three of the four word outputs of each stream are dynamic. They float for about 4.7 ns on
  about 10 fF, and coupling from the enable edges moves them by about ±0.1 V. They held through
  the bench at ss, 125 °C; leakage at ff was not run.

- `benches/deser_hold.sp` holds every dynamic node of the deserialiser high and low for its
  longest float and reads the words at the falling edge of clk_div4. At ff the held 0 on a slot
  node rises to 0.314 V at 125 °C, which leaves 0.631 V of margin from vdd/2, and the held 1 sags
  only to 1.849 V. The same bench found that at ss, -40 °C the slot-3 enable, a NOR3 with three
  1.26 µm pfets in series into the eight word latches, ramps to only 1.51 V (node voltages read
  from the bench's waveforms), so the word outputs
  were left at about 0.62 V for a 1 and 32 word bits were read wrong. Neither lane corner is slow
  and cold, so the lane never showed it.
  We moved the six word-latch nfets, with their 5 fF route, to a new net wen3 driven from enb3 by
  a 1.26/0.42 inverter, so en3 carries only the two slot-3 latches and the enb3 inverter and
  reaches 1.84 V. A held 1 then still reached only 1.21 V through the two 0.84 µm pfets of each
  word latch, so those twelve pfets are now 1.26 µm. The cell went from 100 to 102 transistors,
  and `signoff sim signoff/nitideye.toml deser_hold --corner C --at temp=-40,125` printed no
  word error and a held margin of at least 0.698 V (ff, 125 °C) at every corner and temperature.

- The StrongARM's threshold follows its last decision. In the `amp` bench the thresholds after a
  low and after a high decision lie 7.0 to 8.2 mV apart at tt, 1.6 to 2.0 mV at ss and 16.4 to
  18.0 mV at ff (`slicer_hysteresis_mv`). Runs on a copy with the output stage and keepers
  removed lost the effect, so the held outputs couple back onto the regeneration nodes. The bench
  searches from both sides and reports the centre. Buffering the regeneration nodes before the
  output stage is left for the drawn slicers.
- The raw slicer offset has a sigma of 14.2 mV at ss and 18.1 mV at ff over 60 samples (`make
  mismatch`), about twice the estimate for the 3 µm by 0.15 µm input pair alone, with a worst
  sample at -48.4 mV. It lies outside the offset loop. The eye at the slicer input is 943 mVppd
  or more at every corner, so it does not threaten the lane, but the cause was not diagnosed.

## Lane script

- ngspice's `meas ... when` does not take `v(a,b)`. Differences are formed with `let` first.
- The bump-to-slicer delay read at the first crossing after the idle time was meaningless,
  because the differential starts at exactly zero. It is read at the first edge after a run of
  three equal bits.
- A lane forced to a 2 ps step ran far over its CPU budget. The netlist expansion of the kit's
  devices also costs about 25 ms a transistor on every ngspice start, so the ring search runs in
  one ngspice session, in ngspice's control language, on a fixture that holds only what the ring
  sees (ring, clock buffers and slicers).
- The first lane that closed at tt (0 errors in 127 bits) cost 565 CPU seconds against 300.
  Device evaluation is about 70 % of it, and a 30 ns cut of the lane with the two deserialisers
  removed ran in half the time, so the deserialisers (200 transistors each) and the bbpd (98)
  are the cells to make lean. Loosening the time-step tolerance (trtol 20) cut another fifth;
  reltol 2e-3 gave the same gain, and vntol, abstol, a larger maximum step and Gear integration
  gave none.
- In that lane the crossing phase drifted by 0.33 UI over 110 ns, so the CDR was not tracking.
  The ring ran about 0.2 % faster in the lane than in the search, because the search used 10 ps
  steps and the lane up to 20 ps, and the simulated ring frequency moves by about 0.1 % between
  them. The early votes then asked for more than the proportional path can pull (about 0.5 % of
  f for half of the bits). The search now uses 20 ps steps as well, and the crossing phase holds
  within 0.53 to 0.56 UI over the run.
- The slicer decision after the snapshot was measured on d0 alone, which did not always toggle in
  the run, so the measure failed. The final run is long enough for d0 to change at least once.
- Restarting the ring from its stage outputs alone was not periodic (first rise 67 ps late, first
  period 3.3 % long at tt). The snapshot also holds each stage's bias nets and ictl.
- Open: with the lean deserialiser the lane at tt cost 273 and 320 CPU seconds in two runs on
  an idle machine (`make lane CORNER=tt`), and 314 s and 340 s in two full `signoff run`s, where
  the three lanes and the other benches share the machine. The 300 s budget is therefore not met
  reliably. The ring search is about a quarter of the cost.
- With the drawn chain the `lane` bench took 974.3 CPU seconds at ff and the `model` bench 325.7 s
  in the clean-clone sign-off run (25 min 56 s in all), over the plan's 900 s and 300 s. The
  merged netlist already halves the chain's share (the entry above). The rest is load: the model
  bench's ring steps, which hold no part of the chain, took 35.6 s at tt in the sign-off run and
  18.8 s in a lone `signoff sim signoff/nitideye.toml model --corner tt`. In the next clean-clone
  run, with the flow bench added, the same analog design and the noise, statistical eye and jitter
  tolerance steps in the model bench, the lane took 701.9 s and the model bench 225.9 s at ff,
  and the whole run 21 min 26 s, so both budgets were met there. The final clean-clone run read
  734.9 s and 228.4 s at ff, in 21 min 42 s. The figures move with the
  machine's load, so this entry stays a note rather than a row.
- The first clean-clone run of the drawn chain took 30 min 2 s, over the 30 minutes that CI aims
  at, because the builds and unit tests ran one after another ahead of the sign-off. `make test`
  now runs them in parallel (`make -j 8`), and the run took 25 min 56 s.

## Characterisation and model

- The settled calibration on the slice's loads first read the fine step 4 ns after it, and gave
  +6.8 % from fine 128 to 192 at ss against +5.4 % on the light fixture (the lane script run by
  hand with signoff's ss header and netlist, not through signoff). A period-by-period read of the
  same deck in plain ngspice showed why: a fine step overshoots to 816 MHz and settles towards 775 MHz with a time constant
  of about 8 ns, while a held vote settles within 4 ns. The fine step is now the last segment of
  the run and is read 20 ns after it.
- The long fixture runs of the fine table (12 ns, rises 6 to 9) ran out of interval at fine 0 at
  ss, where the ring runs at 655 MHz, and the short band runs (6.5 ns) did the same at band 0 at
  tt. They are now 16 ns (rises 6 to 10) and 10 ns (rises 2 to 5).
- The limiter's DC sweep first covered ±0.8 V at the TX, which drove the limiter input only to
  ±348 mV at ss while the PRBS in the transient reached ±442 mV. The curve was held at its ends,
  the model's tops were cut at 710 mV, and the limiter fit left 24 mV rms. The sweep now covers
  ±1.6 V.
- The word timing measure refuses a transition without a capture edge on each side, and the
  lane's window first ran to the end of the run. It now keeps a word period clear of both ends.
- A snapshot run cut to 2.5 ns after the snapshot failed at tt and ff, because d0 can hold for a
  few periods while its square wave beats with ck0, so no decision came in time. The decision
  is now read from 25 ns on and referred to the ck0 edge before it.
- The first full lane bench on the characterised model cost 1142 CPU s at ff (`signoff sim
  signoff/nitideye.toml lane --corner tt,ss,ff -j 3`), of which 480 s was the model's part,
  against budgets of 900 s and 300 s. The ring's light fixture and the settled calibration cost
  three times as much a simulated ns at ff as at tt (1.5 and 3.3 CPU s a ns on the fixture and
  the slice's loads). We cut the band table from nine codes to five (0, 8, 16, 24, 31) with
  quadratic interpolation on the frequency's logarithm, which stays within 0.2 % of the
  nine-code table at ff, took the fine table at 128 and 192 only, moved the fine step out of the
  calibration, and read three periods a window. The lane bench then cost 871 s at ff with the
  calibration still reading four periods (`signoff sim signoff/nitideye.toml lane --corner tt,ff
  -j 2`), 313 s of it the model's part; the CI run's figures are in `README.md`.

## Clock recovery held off

With `cdr_en` held low (`make lane-open`, which sets NITIDEYE_CDR=off for the lane script), the
lane starts at the same phase and codes, and the clock walks away from the eye centre because
the TX runs 0.1 % fast. Every corner ends outside the 0.1 UI of row `phase_end`, so the
proportional path is what holds the phase in the signed-off lane.

| corner | initial_phase_ui | end_phase_ui, cdr_en low | end_phase_ui, cdr_en high | run |
|---|---|---|---|---|
| tt | 0.148 | 0.194 | -0.018 | `NITIDEYE_CDR=off signoff sim signoff/nitideye.toml lane --corner tt,ff -j 2`, and the same without NITIDEYE_CDR |
| ss | 0.145 | 0.302 | -0.046 | the same with `--corner tt,ss,ff -j 3` |
| ff | 0.151 | 0.273 | 0.006 | as tt |

The walk at tt is 0.046 UI over 158 bits, not the 0.158 UI that the 0.1 % gap predicts, so the
ring in the whole slice ran about 0.07 % faster than in its snapshot on the sampler alone. Every
lane with `cdr_en` low still compared 127 bits without error, because the eye is 0.97 UI wide.

## IBIS-AMI model and statistics

The failures below were met in unit tests and trial runs of `make test-ami`, `make test-model`
and `nitideye_model`, not in sign-off runs, so they carry no figures.

- `model/ami.hpp` declared `AMI_Init` with the memory handle ahead of `AMI_parameters_out`. The
  IBIS order is the other way round, so a channel tool calling the library would have written its
  parameter string into the handle. The header now follows the IBIS order, and the dlopen host
  (`make test-ami`) calls the library through its own prototype of the three entry points.
- The channel impulse for the host first came from an inverse FFT grid shorter than the skin
  branch's slow tail, so the impulse wrapped round and did not start at 0. The grid is now 2 µs,
  and `channel/fit.py --impulse` writes the first 40 ns.
- `fit.py` first wrote the impulse's time column with six digits, and the host refused it as a
  non-uniform grid. It now writes twelve.
- The host first passed 1024-sample blocks to `AMI_GetWave`, which never fill `clock_times`, so a
  library writing past `wave_size` went unseen. It now mixes blocks of 1 to 4 samples.
- The pyibisami checks took minutes on a loaded machine, against about a second alone, because
  OpenBLAS threads spin on a busy machine. Its recipes hold OpenBLAS to one thread.
- The statistical eye centred on the main cursor's peak lost its right wall on the tt plant,
  whose eye lies well after the peak. The centre is now the middle of the phases under the target
  BER at threshold 0.
- A zero noise gave NaN in the eye, because a per-bin noise term broke the pruning of small
  terms. A noise of 0 is now taken as 1e-9 of the largest pulse sample.
- Random-jitter tails cut at 14 sigma left the BER at the eye centre at the limit of a double.
  The tails now reach 16 sigma, and every log10 BER is floored at -50.
- Two constants of the inverse Q function in the tests were wrong, and the tests failed against
  correct code. They were replaced by values computed to full precision.
- Near the corner of the proportional path the clock lags a 10 MHz sinusoid by about a quarter
  period, so the tracking error exceeds the jitter itself and the tolerance at 100 MHz can lie a
  few per cent above the one at 10 MHz. The unit tests therefore hold only that the tolerance
  falls from 1 to 10 MHz and that 100 MHz gains at most one search step.
- A Tcl pattern in the datasheet generator used `\b`, which is a backspace in Tcl and not a word
  boundary, so the logic's port list was not found. It uses `\M` now.

## Logic flow

- The platform's adder map turned the counters and the vote sum into ripple chains of the kit's
  full and half adder cells, and the worst clk_div4 path before placement at the slow corner was
  several times longer with it than without it. `SYNTH_ARGS = -noabc` alone gained little.
  `flow/config.mk` leaves `ADDER_MAP_FILE` empty. These were trial syntheses outside signoff.
- With the first RTL the routed logic missed setup at the slow corner by 3.92 ns (`signoff sim
  signoff/nitideye.toml flow --corner tt`), in 65 endpoints of `cdr_integral` (votes, their sum
  and the saturating accumulator in one cycle) and `prbs7_checker` (prediction, comparison,
  count and decision in one cycle). We then ran the flow script alone (`tclsh flow/run.tcl`) on
  each RTL step. Registering the pairs' votes and their sum and judging each word a cycle after
  its comparison still missed, in the sum of eight votes, the fine code's limits and the
  accumulator. The integral path now registers the pairs, the sums of four pairs and the group's
  sum, holds the accumulator as a high part and a 6-bit low part with a one-step carry (which
  saturates exactly as one 14-bit register did), and forms the fine code's sum in two registered
  halves before its limits, because the flow mapped the 11-bit sum in one cycle to a ripple of
  maj3 carry cells that still missed after global routing. The checker registers the word's
  equality with its prediction and counts its errors in halves. The integral path's latency grew
  by five clk_div4 cycles, against the 64 votes that one fine step takes. The C++ copy of the
  integral path in the jitter tolerance has the same latency, and it matched the RTL in Icarus on
  every one of 8400 cycles of a recorded vote stream that reaches both ends of the accumulator
  (a check run by hand, not in CI). The sign-off run's slacks are in `doc/flow.md`.
- The first split accumulator stepped its high part by `1'sd1`, a one-bit signed literal whose
  value is -1. Yosys's warning on the literal's width showed it in `make rtl-check`, and the step
  is now a constant of the high part's width.
- Skipping the detailed router's second pin-access pass gave identical routes in one trial run,
  but in another, after the antenna repair had added diodes, the router stopped with DRT-0218
  ("Guide is not connected to design"). The setting is not used.
- Some flow steps write scratch files into the folder that make runs in, so `flow/run.tcl` runs
  make in its own work folder and never in `$FLOW_HOME`.
- OpenSTA's `write_sdc` merges equal cell and net derates into one line with no type flag, so the
  report reader counts such a line for both.

## Noise run

- The first model runs with the `.noise` step failed, because ngspice's `dec 20` sweep stops at its
  last grid point below 20 GHz and the integral did not cover the band. The band now ends at
  10 GHz, a point of the grid.

## Generated documents

- `make datasheet` in a shell without LANG wrote "1.8 V Â±5 %", "125 Â°C", "100 Î©" and "20 ÂµA".
  tclsh reads a script in the system encoding (ISO 8859-1 when no locale is set), so each sign of
  the script's own text became two characters, which the UTF-8 output channel then encoded twice.
  The signs in `scripts/datasheet.tcl` and `scripts/mismatch_table.tcl` are now `\u` escapes, and
  every channel that reads or writes document text is set to UTF-8. Running tclsh with
  `-encoding utf-8` from the make rules would not cover the test suites, which `source` the
  scripts. The test `locale-1` of `make test-datasheet` showed it, with the sheet generated with
  LANG, LC_ALL and LC_CTYPE unset and with LANG=C.UTF-8.
- The mismatch table came out right without a locale before the fix, because its source and its
  output channel both used the system encoding and the two errors cancelled. Its reader still
  decoded a UTF-8 file as ISO 8859-1 (test `locale-2` of `make test-mismatch`), and fixing only
  one of the two would have broken the table, so `locale-1` guards the pair.

## Clock crossings in the flow

- With the two clocks in asynchronous groups, the `set_max_delay` bounds on the Gray bits and the
  held words had no effect. In OpenSTA an asynchronous clock group outranks a path delay, and in a
  session on the synthesised netlist `report_checks` gave the held words as unconstrained and found
  no Gray path at all. The groups are replaced by
  false paths from each clock to the register pins and output ports of the other domain, with the
  bounded endpoints left out. The bench run `signoff sim signoff/nitideye.toml flow` then listed all
  44 bounded endpoints with their slack at both corners.
- On the RTL with the signal detect and the clock watchdog, the same bench run missed setup at the
  slow corner by 0.36 ns. The five failing endpoints are bits of `integral.accumulator_high`, at the
  end of the accumulator's one-cycle loop in `cdr_integral`: `net_vote` into `low_sum`, the carry
  out of the low part, then the increment or decrement of the high part. The module did not change,
  and on the routed database of the bench run before the change the same endpoint kept 0.31 ns, so
  the loop lost its margin in the placement of the larger netlist (4,287 cells against 3,601). No
  crossing is on the path. The high part's two neighbours and its end flags are now registers of
  their own, so the carry only selects among them. The same bench run then met setup at the slow
  corner with 0.168 ns. To win margin beyond that, the carry is decided from the low three bits and
  the vote, the vote activity counts only up to its floor, and the checker's running error count
  is 8 bits wide. Each of these keeps the module's outputs as they were: an Icarus run of the old
  and new `cdr_integral` side by side over 160,000 cycles of random and sparse votes, which reached
  both ends of the accumulator and moved the activity 49 times, found no difference (run by hand,
  not in CI), and the logic bench passed its 18 cases.

## Signal detect

- The first cut was DC-coupled: a preamplifier into two followers and a reference that shared one
  pfet-diode load. At ff the followers' drains sat close to their sources at zero signal, because
  the pfet diode needs a large gate drive when cold. The followers now drain to vdd, only the
  reference's current is compared, with a mirrored threshold current as its load.
  `signoff sim signoff/nitideye.toml signal_detect --corner ss` reads 107.5 mVppd.
- With its hysteresis, the DC-coupled detector could hold sd asserted on a DC input of the size of
  the preamplifier's own offset plus the residual offset after the CTLE, so on such a die an idle
  line after data would never release sd. The preamplifier now drives the followers through
  0.52 pF, with 258 kΩ to its own common mode (a 1.2 MHz corner), so no DC level asserts or holds
  sd, and its pair shrank to 4/0.15, which loads each CTLE output with less gate. The bench's idle
  line carries 20 mV of DC and leaves sd at or below 11 µV at every corner (`signoff sim
  signoff/nitideye.toml signal_detect --corner tt`, and the same at ss and ff).
- Drawing the 8 µm reference and both tails as two 4 µm fingers lowered the threshold, because the
  reference then behaves as two followers. The threshold current's mirror went from 6/8 to 5.5/8,
  and the bench reads 80.3, 107.5 and 56.9 mVppd at tt, ss and ff.
- In the bench, `let flag = sd_rise > 0` wrote `sd_rise` into a file named `0`, because `>` in an
  ngspice control line is output redirection. Every comparison in the deck is now written with
  `gt` or `lt`. `meas tran ... avg v(ctle_p, ctle_n)` was refused as bad syntax, so the
  difference is formed as a vector first (`signoff sim signoff/nitideye.toml signal_detect
  --corner tt`).
- At ff, sd had not released 40 ns after the burst's last bit. The run of 31 equal bits leaves a
  charge on the coupling capacitors that decays over 134 ns and holds the followers apart once
  the line is idle. The burst run now goes on for 160 ns after the last bit, and sd releases 47 ns
  after it at ff, 33 ns at ss and 38 ns at tt (`signoff sim signoff/nitideye.toml signal_detect
  --corner ff`).
- One die in 24 mismatch samples at ff latched on after a burst, holding sd high on an idle line
  (mode review, finding M1), and sample 8 at ff asserted down to 10.9 mVppd in our own runs. The comparison node was the drain of the reference device, loaded by a pfet
  current source. Once the reference carried more than that current, its drain fell to the
  rectifier's common source and the device went into triode, so the node's low level sat at
  about 0.6 V, a common mode less a Vgs, close to the inverter's threshold at ff and -40 °C. With
  the hysteresis device that gave two stable states at zero input. We now mirror the reference
  current through a pfet pair onto a comparison node that an nfet threshold sink pulls down, so
  the node swings to a rail and the idle margin is a current difference: the reference, which
  takes two thirds of the rectifier's 40 µA tail by width on an idle line, against 18.5 µA of
  threshold and 2 µA of hysteresis. The bench now reads the release
  1 µs after a 600 mVppd PRBS7 burst on an idle line with 20 mV of DC (row
  `signal_detect_release`).
- The first mirror of standard pfets latched at ff in a trial deck, for the reason of the first
  cut above: at ff and -40 °C the pfet diode takes so much of the supply that the reference
  device is again left in triode. The mirror is now of low-Vt pfets at L = 1 µm, which leaves the
  reference device about 0.3 V of drain at every corner.
- Without degeneration the low-Vt pair left sample 8 at ff with about half the idle margin of
  the other samples in a trial, because the low-Vt devices match worse than the standard ones.
  About 10 kΩ under each side (0.2 V) brought that sample back among the others. Every nfet
  mirror now runs at L = 1 µm from one 8/1 diode.
- A version that biased the rectifier from a diode of its own, 0.35 V above ground, passed the
  detector's bench but stopped the lane at ff: the snapshot deck's operating point failed gmin
  and source stepping and ran on in ngspice's transient operating point for more than 28 CPU
  minutes, until we stopped the CI run. With the rectifier biased from the preamplifier's common
  mode, as before, the same deck converges by gmin stepping, and the low-Vt mirror leaves enough
  drain without the lower bias.
- A comparison capacitor of 0.1 pF made the detector slow to assert near its threshold, so the
  bench's trial, which reads sd from 60 ns after the data start, needed more signal. It is now
  50 fF.
- The threshold moved from 80.3, 107.5 and 56.9 mVppd to 78.4, 98.1 and 64.4 mVppd at tt, ss and
  ff, and over 10 mismatch samples it spreads from 91.6 to 106.6 mVppd at ss and 58.8 to 71.9 mVppd
  at ff, against 89.7 to 122.5 and 10.9 to 70.9 before (`signoff sim signoff/nitideye.toml
  signal_detect --corner ss`, and the same at ff). sd is at most 1.9 mV 1 µs after the burst in
  every sample, and it falls 27.2 to 36.5 ns after the last bit.
- The threshold rises with temperature, because the rectifier's swing scales with kT/q and the
  preamplifier's gain falls. With a threshold sink of 18 µA the worst of 10 samples at ff and
  125 °C read 147.8 mVppd (`signoff sim signoff/nitideye.toml signal_detect --corner ff --at
  temp=125`), 2.2 mVppd inside the row's limit, so the sink went to 18.5 µA, which narrows by
  0.5 µA the idle margin against the reference plus hysteresis. It now reads 130.9 mVppd at ff
  and 125 °C (122.5 to 140.3 over 10 samples) and 55.9 mVppd at ss and -40 °C (51.3 to 63.4), the
  two ends of the range (the same command with `--at temp=125` and `--at temp=-40`).

## Plant's detector and offset drift

- The plant's signal detect was a peak of the limiter input against a fixed 80 mVppd, so it held
  sd on static data, where the AC-coupled transistor detector releases within tens of ns. The
  logic's cases that stop the data therefore expected the static-input failure code (4) where the
  silicon reports no signal (7), and the relock row never saw the detector. The lane script now
  measures the detector on the corner's own netlist in one transient (assert and release levels on
  an exponential PRBS7 ramp, assert and release times on data at 500 mVppd and an idle line with
  20 mV of DC), and the plant follows those four figures on the swing of its limiter input over
  blocks of 8 bits, so static data and zero input read as no signal.
- A ramp reads the levels late by the detector's slow response near its threshold, so the
  plant's assert level sits a few percent above the bench's bisected threshold. We kept a ramp
  of 2000 bits each way because longer ones cost more CPU than the lane bench has to spare.
- With the new plant, `static_input`, `static_after_lock` and `no_auto_restart` report 7, which is
  what `sequencer.sv` gives: `signal_filter` drops its signal 16 ref_clk cycles after sd, long
  before a 256-cycle activity window is judged. The static code is kept covered by two cases on a
  plant whose detector is held high (`sd_latched`), the die of the latched detector above.
- While the input is static the offset integrator slews. The lane script steps a closed copy of
  the loop to the TX's static bit and gives the plant the drift, the end of range, the loop's
  small-signal corner and the integrator's averaging pole, so the relock after a gap starts from
  the offset that the transistors would have.
- The new plant moved the committed `tests/cases/model/plant_tt.txt` from an older ring table to the
  present one. Two model tests had read band 12 of that file as a known frequency, and they now
  take their own case file or the band nearest 750 MHz from the file.

## Offset loop at power-up

- The `loop` bench now ramps the supply and the bias currents from zero in 1 µs with the
  integrator discharged and 30 mV of offset at the pins, and times the limiter output until it
  stays within 1 mV of its final value, referred to the limiter input. That is under a quarter of
  the residual that row `offset_residual` allows there. It takes 86 µs at tt, 115 µs at ss and 66 µs
  at ff, and 22 µs after power-up, where the link can already be locked, 25.6 to 26.3 mV of offset
  still stand at the limiter input (`signoff sim signoff/nitideye.toml loop --corner C`).
- The time is set by the integrator's common-mode start-up, not by the loop's crossover. Its
  outputs start at ground and their common mode rises slowly on the integrator's small tail
  current, and the buffer drives the injector only once that common mode is most of the way up.
  Bringing the integrator's outputs to their common mode at power-up would shorten it. We have not
  tried that, and no row judges the figure, which the datasheet states.
- The existing kick of the step response became `.param kick`, set to 0 with `alterparam` for the
  power-up run, because a resistor that cut the kick off changed the gmin-stepping path of the
  injector sweep and moved `injector_range_low_mv` at ss.

## IBIS-AMI package at the limiter input

These failures were met in unit tests and trial runs of `make test-ami`, `make test-model` and
`nitideye_ami_check`, not in sign-off runs, so they carry no figures.

- The statistical eye of `AMI_Init` stood above anything the limiter can produce at every corner.
  Init applied the limiter linearised at 0 V, with its gain of about 3, and took a bit as ±1 of
  its pulse, while channel tools take the impulse as a unit-step response and drive bits of ±0.5.
  Both entry points now give the limiter input, the last linear node: Init applies the CTLE alone,
  its eye takes half the pulse and the noise unscaled, and GetWave's clock ticks are moved back by
  the limiter path's delay. `channel/fit.py --impulse` writes the full TX swing as the step, and
  `nitideye_ami_check` on the committed plant files showed the two eyes in agreement.
- The first reading of Ignore_Bits in the check took the `)` of `(Usage Info)` as the end of the
  parameter and refused the shipped `.ami`. It now finds the parenthesis that closes the
  parameter (`make test-ami`).
- The package test compared GetWave's output with the bits through Init's impulse over the whole
  pattern and failed after the first 40 ns. The CTLE's tail runs on past the end of Init's
  window, so the comparison now covers that window, where the two agree to rounding.
- A sign-off run sweeps the `amp` bench at tt alone, so its folder holds no slicer hysteresis at
  ss or ff. `scripts/ami_file.tcl` takes the mean of the mismatch table for those corners.

## Ring calibration and the gap timed in the lane

The settled calibration on the slice's loads now covers the band that the light table predicts and
both its neighbours in one run, so the band that the logic locks in is always a calibrated one.
The run starts at the lower neighbour, steps to the predicted band for the windows with no vote,
held late votes and held early votes, and ends at the upper neighbour. Each neighbour's window
opens 15 ns after its band step, the settling of a one-band step at ss. Every other band is the
light table scaled at the nearest calibrated band. The snapshot runs on the lane's own circuit
(the whole slice, the bench TX idle at its common mode, `cdr_en` low, the lock codes and the
integrator's operating point). The lane deck starts with 20 ns of the same idle, times ck0 over
its last ten periods and raises `cdr_en` at its end, before the first bit leaves the TX. The
`lane` bench prints `ring_lane_mhz`, `tx_gap_pct`, `ring_model_mhz` (from `nitideye_model ring`)
and `ring_model_error_pct`, and saves the limiter input for the agreement rows.

| figure | tt | ss | ff |
|---|---|---|---|
| predicted band, lock band | 13, 12 | 11, 11 | 13, 12 |
| calibrated below, at, above the prediction (MHz) | 748.944, 763.942, 778.290 | 735.902, 751.672, 767.268 | 751.762, 769.262, 786.765 |
| ring in the snapshot (MHz) | 750.124 | 750.203 | 750.424 |
| ring in the lane's idle time (MHz) | 750.294 | 750.210 | 750.447 |
| model ring at the lock codes (MHz) | 750.180 | 750.444 | 750.372 |
| `tx_gap_pct` (row `lane_tx_gap`, 0.07 to 0.13) | 0.0774 | 0.0990 | 0.0969 |
| `ring_model_error_pct` (row `ring_model`, ±0.1) | 0.0151 | -0.0312 | 0.0100 |
| `initial_phase_ui` (row `phase_initial`, at least 0.12) | 0.1269 | 0.1481 | 0.1446 |

The runs are `signoff sim signoff/nitideye.toml lane --corner tt`, the same at ss and ff, on the
extracted amp_chain and the other cells' schematics, as every run in this section. Every
other row of the `lane` bench held at all three corners, and the `model` bench at ff met all of its
rows, with `edge_shift_ui` 0.0029 and `ami_eye_error_pct` 7.29.

- KLU. Every transient deck of the script now solves with KLU, and the limiter deck, which runs
  `.noise`, keeps the default solver. With nothing else changed, `signoff sim
  signoff/nitideye.toml lane --corner ff` gave the same codes, calibration and snapshot as the
  clean sign-off run at commit f0db334, and the lane's figures moved at the level of numerical
  noise. The decks that hold little more than the ring gained least, because device evaluation
  dominates them.

  | figure at ff | default solver | KLU |
  |---|---|---|
  | `bit_errors`, `eye_width_ui` | 0, 0.984375 | 0, 0.984375 |
  | `eye_height_mv` | 943.605 | 943.869 |
  | `initial_phase_ui`, `end_phase_ui` | 0.1533, -0.0061 | 0.1533, 0.0022 |
  | `word_setup_ns`, `word_hold_ns` | 2.6618, 1.8570 | 2.6609, 1.8570 |
  | `energy_pj_per_bit` | 8.3954 | 8.4006 |
  | `eye_model_error_pct` | 0.463 | 0.489 |
  | CPU s: band table, calibration, snapshot, lane deck | 86.0, 154.0, 124.0, 586.1 | 69.0, 125.6, 92.9, 397.2 |
  | CPU s, `lane` bench | 1018.4 | 755.0 |

- The first three-band runs at ss, run by hand with signoff's ss header and netlist, read the
  predicted band well below its settled frequency, which put row `ring_model` within a few
  hundredths of a percent of its limit. Two causes added up. The square waves at the slicer
  inputs beat with the clock, so a window of three periods read the ring at a different point of
  the beat each time, and the divider's load makes alternate periods unequal, so an odd count of
  periods is biased. The slicer inputs now toggle only over the first 10 ns, where the tap delay
  and the word launch are read, and hold still through every window, as in the lane's idle time,
  and each window times four periods. Row `ring_model` then read -0.0312 % at ss (the ss run
  above).
- In the same hand runs, the calibration at ss stopped with a time step too small at exactly its
  stop time. Its PWL corners sit on a 10 ps grid, and a stop on that grid can leave a last step
  far below the least step. The calibration and the snapshot now stop 5 ps off the grid, and the
  ss run above ran through.
- In the first sign-off runs of the new sequence, row `lane_tx_gap` missed at tt with 0.0400 % and
  at ss with 0.1309 % (`signoff sim signoff/nitideye.toml lane --corner tt`, and the same at ss).
  The snapshot timed four periods from 25 ns. At tt and ss the ring's frequency still creeps
  there, and with the TX idle the slicers decide on a near-zero input, so the deserialisers'
  activity moves single periods by a few hundredths of a percent. The snapshot now settles for
  35 ns at tt and ss and times ten periods, as the lane's idle time does, and the rows read
  0.0774 % and 0.0990 % (the runs above). At ff the ring settles within 12 ns, so its snapshot
  and calibration start there.
- At tt the ring in the lane's idle time still runs about 0.02 % faster than in the snapshot. A
  restart from the snapshot's ring nets starts the lane's ring a few hundredths of a percent fast
  and decays over some 10 ns, and adding the DAC and bbpd nets to the restart did not change it.
  This is what is left of the gap's margin at tt, and of `phase_initial`, whose TX start is
  placed from the snapshot's ring over the 20 ns of idle time.
- At ff the decks keep ngspice's default time-step tolerance (trtol 7) instead of the loosened 20
  that tt and ss use. At ff the loosened tolerance made the clock buffers' cross-coupled pair take
  many more Newton iterations a time point, so it cost more than it saved. Every deck of a corner
  keeps the same numerics.

CPU of the final runs, one thread a run, with the three lane corners and the `model` bench at ff
running side by side:

| CPU s | tt | ss | ff | budget at ff |
|---|---|---|---|---|
| calibration of three bands | 156.8 | 142.5 | 186.7 | 140 |
| snapshot | 102.7 | 95.3 | 105.9 | |
| lane deck, 20 ns of idle time and 184 bits | 292.2 | 237.0 | 446.4 | 340 |
| `lane` bench | 650.4 | 567.1 | 875.7 | 900 |
| `model` bench | | | 332.6 | 300 |

- Open: the calibration, the lane deck and the `model` bench miss their budgets at ff. The
  calibration spends two band settlings of 15 ns, taken from ss, on the neighbours, and the lane
  deck is 138 ns of simulated time against 119 ns before, of which the idle time is the increase.
  The `model` bench already stood at 332.8 s in the clean sign-off run at commit f0db334, and the
  third band adds to it what KLU and the default tolerance at ff take away. An earlier run of the
  same `lane` bench at ff, with the snapshot timing four periods, read 811.4 s, so the 900 s of
  the `lane` bench is met with little margin under load.
- `word_launch_ps` now reads 4598.3, 4555.6 and 4593.2 at tt, ss and ff, against 4344.7, 4372.6
  and 4358.9 in the clean sign-off run, because the slicers toggle over the first 10 ns only and
  fewer word transitions are seen. Every value lies in the second half of the word period, where
  the model captures a word one period later, so the logic's run on the model is unchanged.
- With `cdr_en` held low through the whole lane (`NITIDEYE_CDR=off signoff sim
  signoff/nitideye.toml lane --corner tt`), the phase walked from 0.1282 to 0.1679 UI over the
  158 bits, a walk of 0.040 UI where the idle time's gap of 0.0774 % predicts about 0.12 UI. With
  data at the slicers the ring runs some 0.05 % faster than in the idle time, so a dead
  proportional path ends less late than the gap suggests. Row `phase_end` still misses in that run
  (0.1679 UI against 0.1), and 127 bits were compared without error.
- In the clean-clone sign-off run of commit 0610a29 (`.ci/run`, 27 min 28 s on 8 cores) every row
  above read as in the single-bench runs. The `lane` bench took 611.4, 539.5 and 833.1 CPU s at
  tt, ss and ff and the `model` bench 250.5, 233.4 and 302.0 s. At ff the calibration of three
  bands took 183.7 s of the `lane` bench, the snapshot 98.3 s and the lane deck 410.1 s, so the
  `model` bench, the calibration and the lane deck stay over their budgets in `signoff/pending`
  (`cpu_budget_ff`), while the `lane` bench keeps within its 900 s.

## StrongARM repair

All figures in this section come from the slicer's schematic netlist. Runs marked "scratch" used
copies of `signoff/nitideye.toml` with the `slicer_timing` and `slicer_input_cap` benches added
and, while sizing, the `strongarm` cell pointed at a candidate netlist.

- The threshold followed the last decision (18.1 mV at ff, 7.5 at tt, 1.7 at ss) because the
  output pull-ups took their gates from o_p and o_n. Each regeneration node now drives one
  inverter and nothing else, and a second inverter drives the pull-up of q and qb. The `slicer`
  bench reads 0.05 mV of hysteresis at tt, ss and ff, which is one step of its search
  (`signoff sim signoff/nitideye.toml slicer --corner tt,ss,ff -j 3`).
- The first sizes against the kit's mismatch (input pair 6/0.3, latch nfets 3/0.3, reset pfets
  1.0 and 0.84 µm as before) resolved 10 mV in 434 ps at ss in `slicer_timing`, over the 400 ps
  target, and left 2.1 mV of hysteresis at ss behind a clock buffer (scratch). The 3/0.3 latch
  nfets put four times the old gate capacitance on o, and the old reset pfets no longer brought o
  back to vdd within the 0.66 ns low phase at ss (o_p and o_n were still 2.8 mV apart at the next
  edge). Reset pfets of 2.0 and 1.5 µm brought the hysteresis to 0.6 mV. With latch nfets of
  4/0.2, an input pair of 8/0.2, a 10 µm tail, second inverters of 2.5/1.2 and a 4/2 µm output
  stage, `slicer_timing` read 322 ps at ss, 256 at tt and 203 at ff (scratch).
- Longer latch nfets did not pay. At 4/0.25 the 10 mV decision at ss took 346 ps against 322 ps,
  and on the same 20 mismatch samples at ff the slicer offsets moved by 0.8 mV at most, because
  the input pair dominates the offset at the lane's common mode (scratch).
- The slicer offset sigma is now 5.75 mV at ss and 6.61 mV at ff over 60 samples (`make mismatch
  MISMATCH_JOBS=3`, `doc/mismatch.md`), against 14.2 and 18.1 mV before. A 20 mV shift on one
  latch nfet gate moves the threshold by 11.1 mV at ff at the chain's common mode of 1.48 V,
  where a scratch bench at 1.2 V read 2.6 mV for a 10 mV shift. The latch's share of the offset
  grows with the common mode, so offset runs must use the chain's own output level.
- Open: with the other three slicers clocked on ck90, ck180 and ck270 on the same inputs, the
  `slicer` bench read 1.81 mV of hysteresis at tt, 2.59 at ss and 0.54 at ff on the final sizes
  (scratch), against 0.05 mV without them. The d1 slicer resets as ck0 rises, and the two input
  drains of a slicer recover at different rates after its decision, so its kickback into the
  shared input lands in this slicer's aperture with the sign of the previous bit. An input pair
  of 6/0.25 gave 0.34 mV at ss but 2.49 mV at tt, so the effect follows the timing of the kick
  rather than one device size. The bench models the three neighbours as their input capacitance
  (30 fF), because row `slicer_hysteresis` is the slicer's own memory. In the lane the neighbours'
  kick acts like a small ISI term at the slicer input, and it is not yet in the statistical eye.
- The `slicer` bench first read its decision 0.6 periods after the third edge. A trial near the
  threshold at ss had not reached q by then and counted as the previous decision, which showed
  5.9 mV of false hysteresis on the first sizes. The decision is now read after the evaluation
  phase, while the keepers hold it.
- With the deserializer and the bbpd as instances and the chain in every transient, the `slicer`
  bench took 115 CPU s at tt. Their data pins measured 1.6 fF (deserializer) and 13.4 to 14.4 fF
  (the old bbpd) as charge over a full swing, so q and qb carry 16 fF in `slicer`,
  `slicer_timing` and `amp`, where 6 fF had been assumed. The bench takes 36 to 40 CPU s a corner.
- The redrawn schematic first netlisted its ports as vdd vss in_p in_n clk q qb, because xschem
  orders ports as the pin symbols appear in the file. netgen matched it with the label-drawn
  netlist all the same, since it pairs pins by name, while every slicer bench lost its
  decisions. The pin symbols are now in port order. The wired schematic matches the label-drawn
  one in netgen ("Circuits match uniquely", 27 devices and 16 nets on the LVS netlists).
- The input capacitance is 15.1 fF a side while evaluating and 6.5 fF in reset at tt (scratch),
  so the 80 fF slicer load of the chain benches (four slicers at 15 fF and 20 fF of route) stands.
- Open: in `make mismatch` the closed-loop operating point of the `amp` bench at ff settled on a
  non-physical solution for sample 36 (ctl_p at 155.1 V, a residual of 40.8 mV), which
  `doc/mismatch.md` lists as a failed sample. Holding the slicer's supply at 0 V during the
  chain's operating points cleared sample 36 but failed sample 16 in the same way. Sample 16 gave
  0.07 mV with the slicer removed from the deck and 0.28 mV with the old slicer, so the solution
  depends on unrelated devices in the deck through gmin stepping. The bench was left as it was.
  With the drawn slicer in the same sweep (`make mismatch MISMATCH_JOBS=8`) samples 34 and 57 at ff
  land on such solutions as well (1.0 V and 0.56 V across int_p and int_n, residuals of 20.3 and
  17.3 mV), and `doc/mismatch.md` lists the three. The slicer offset sigma there is 6.24 mV at ss
  and 7.62 mV at ff on the extracted slicer.

## Phase detector repair

The bbpd forms each half-period vote in a C2MOS master at the clk_late edge that ends its half
period, and a slave holds it for one whole period. Each half (D0 E0 D1, and D1 E1 D0) has its own
cell of 3.4 iscale units of source and sink, steered between `ictl` and an idle node, so a vote
carries 3.4 units for exactly one period whatever the clock duty. The idle node is driven to the
`ictl` level by an nfet-input follower (20 µA tail) with 200 fF on it, every switch that faces
`ictl` has a half-size shorted dummy driven against it, and each slicer output sees one 1.26/0.64
inverter instead of 11.8 µm of gate. All figures below come from the schematic.

- On the new `bbpd` bench the old bbpd failed the alternating row at every corner: -0.086 % at
  tt, -0.107 % at ss and -0.076 % at ff (plain ngspice runs of the bench deck with the old netlist
  and signoff's start-up file). The new one reads -0.0144, -0.0058 and -0.0059 % (`signoff sim
  signoff/nitideye.toml bbpd --corner C`), with held steps of +0.585/-0.597, +0.526/-0.516 and
  +0.633/-0.643 % at tt, ss and ff.
- The first idle follower had a pfet input pair. At ss its tail sat 75 mV below vdd, and with held
  late votes the idle node fell 34 mV below `ictl`. An nfet pair of 40/1 in weak inversion keeps
  the tail above 0.1 V at every corner, and a 20 µA tail holds the idle node within 8.1 mV of
  `ictl` in every held state (an exploration deck of the bbpd alone).
- With dummies in place, late and early votes in alternate whole periods still lost 14 % of a
  held vote's charge at tt, because an inverter after the vote gate let both switches of a pair
  open for some 40 ps, so the current source's node ran towards the rail and dumped into `ictl`.
  Cross-coupled NOR pairs now drive every steering pair so that it makes before it breaks, and
  the pattern error fell to +0.8 %.
- A cross-coupled NAND pair on the nfet side then left early votes 3 to 7 % weaker than late ones
  (worst at ss), because the NAND pair shortens its window by about as much as the NOR pair
  stretches it. The sinks now take the same NOR pair through two inverters, and votes in
  alternate periods carry within 1 % of half a held vote at every corner, where the old bbpd gave
  -6.9 % and +9.4 % at tt.
- Once the votes stopped switching inside a held vote, 6 units in two cells stepped the ring only
  0.455 % at ss. Each cell now has 3.4 units.
- The bench first timed windows of six periods, which do not average out the eight-period pattern
  in which the deserialisers and the divider load ck0. The window with no vote now times eight
  periods and the others four. At tt the ring still creeps by 0.05 % between 25 and 40 ns after
  its kick, so the alternating windows open from 36 ns on, and the held votes come last because
  they leave a tail of a few hundredths of a percent for some 10 ns.
- A 103 ns deck took 127 CPU s at ff. The deck is now 87 ns and took 82 CPU s at ff.
- The wired schematic first netlisted with vdd and vss as its first ports, as the slicer's did.
  It matches the label-drawn repair in netgen ("Circuits match uniquely", 184 devices after
  merging, 104 nets).
- The model applies a vote at its full step for one UI, one UI after it forms, while the new
  bbpd applies half the current for two UI, about half a period later. The charge a vote is the
  same, and the held steps that the plant takes are measured on the slice's loads.
- The bbpd has 183 transistors against 98 before. In the tt lane deck of the same run (plain
  ngspice with `rusage`), the new bbpd took 116.8 s of analysis against 100.3 s with the old one,
  at the same 7554 time points, because the time step sits at the lane's 20 ps maximum almost
  everywhere and the device evaluation grows with the count. A 30 ps or 40 ps maximum step gave
  5459 and 4835 time points and 102.8 and 95.0 s, and was not taken, because a step near a fifth
  of a clock edge moves the ring's frequency.

## Slicer layout

`layout/strongarm.tcl` draws the slicer from the kit's Magic generators in three rows, each in its
own tap ring: the input pair with the tail between its halves, the latch nfets with the nfets of
the inverter chain, and in the nwell the latch and reset pfets with the chain's pfets. The pfet row
is turned over, so that its gates face the latch nfets. The script draws the left half and paints
every shape again in the mirror, so that the right half is its exact image with each net replaced
by its partner. The input pair (A B tail A B) and the latch nfets (A B | A B) are interdigitated
with a dummy at each end, and the latch pfets sit side by side at the axis between dummies. A net
joins its partner's image only at the axis, where the two tracks cross on two layers; the o nets
cross twice with the layers swapped. The paint, via, tap-strip, device and place procedures of the
chain's script moved into `layout/primitives.tcl`, which both scripts source. The chain's GDS is
unchanged (`strmcmp` against the GDS built before the move) and its extracted and merged netlists
are identical.

- The first drawing had the pairs as common-centroid rows (A B B A) with full-width tracks at
  different heights for the two nets of a pair. Its extracted netlist never decided 10 mV at tt:
  tail to x_n took 1.52 fF against 0.85 fF to x_p, and in_p to x_p 0.78 fF against 0.27 fF from
  in_n to x_n. The halves are now mirror images.
- The first mirrored drawing failed LVS with 31 nets against 16, because Magic writes no via3 cut
  for a contact under 0.32 µm, so every metal4 bridge floated. Narrower 0.34 µm tracks likewise
  left via2 without cuts. Contacts and tracks keep the sizes that Magic cuts.
- Metal3 columns at a 0.65 µm pitch gave 356 Magic `met3.2` and 24 KLayout `m3.2` markers, the
  crossings' end pads 6 `m3.2` and 10 `m3.6` in KLayout and 60 `met3.2` and 30 `met3.6` in Magic,
  and a diffusion-to-ring clearance of 0.15 µm failed `difftap.3` and `poly.5`. The columns are at
  0.75 µm, only the crossing ends that change layer have a via2, and the ring keeps 0.3 µm on the
  diffusion side.
- The first drawing (every net in a full-height m3 column, stub columns and m4 bridges, 21.1 by
  18.7 µm) carried 97.7 fF of wiring, 11.3 fF on o_p and 11.7 fF on x_p against the schematic's
  estimates of 2 and 1 fF, and decided 10 mV in 462.5 ps at ss (`signoff run
  signoff/strongarm.toml`). Removing single couplings from a copy of signoff's ss deck showed that
  o_p to o_n and each inverter's input to output cost two to three times a capacitance to ground.
  The redrawn floorplan cut the wiring to 79.7 fF (o_p 7.9, x_p 9.6, q 7.9 fF) and the decision to
  412.8 ps, still over 400 ps. Inverter B, which drives the r node from o and lies after the latch,
  so that it leaves the offset alone, went from 1.68/0.84 to 3.36/1.68, and the slicer decides in
  306.7, 391.8 and 235.5 ps at tt, ss and ff (`signoff run signoff/strongarm.toml`, 84.2 fF of
  wiring, 537.7 µm²).
- Stripes of bare li on every device looked faster with capacitance only (392.8 ps at ss) but took
  480.2 ps with resistance extracted (`parasitics = "rc"`), against 469.6 ps with the generator's
  metal on every stripe. Every device that carries the decision's current keeps its metal; bare li
  stays only on dummies, reset pfets and keepers, which is better either way. Open: with
  resistance the drawn slicer decided in about 466 ps at ss before inverter B grew, so the
  capacitance-only extraction that signoff simulates flatters its speed by some 50 ps.
- The drawn slicer first showed thresholds of -1.59 mV at tt on the `slicer` bench, because the
  inputs' m3 crossing saw the x crossing's m3 path below it. The inputs now cross on m1 and m2.
  What is left, about +0.4 mV, is the x crossing over the tail's stripes, where x_p takes 0.1 fF
  more from the tail than x_n. Crossing the x nets on m3 and m4 failed DRC and moved the offset to
  -1.0 mV, and turning the tail round moved it to +0.54 mV.
- Trimming the stripes' metal first failed LVS and `met1.2`, because the dummies' gates were tied
  through stripe metal that had gone. A dummy is now tied by a short contact at its gate end.
- The fault `tests/faults/strongarm_latch_gates.patch` swaps the gates of the two latch nfets and
  gives the o_n gate track a band of its own, because it then overlaps the o_p track. The patched
  script draws, and LVS reports o_p and o_n wired differently.

## Lane with the drawn slicers and the repaired bbpd

- With the repaired schematic slicer and the old bbpd, the lane at tt read `lane_tx_gap` 0.0944 %
  and `phase_initial` 0.141 UI (`signoff sim signoff/nitideye.toml lane --corner tt`), against
  0.0774 % and 0.127 UI before. With the new bbpd as well they read 0.0781 % and 0.140 UI, and
  with the drawn slicers 0.0779 % and 0.127 UI, so the thin margins at tt are back where they were.
- The planted fault that swaps the bbpd's early and late outputs, rewritten for the new bbpd, still
  fails `lock_time` on the model at tt (60 µs against 40 µs, `signoff sim signoff/nitideye.toml
  model --corner tt` on a patched copy), because the measured late step is then negative
  (-0.590 %) and the early step positive (+0.567 %).
- With the drawn slicers the model's crossings of the limiter output lie 3.96, 5.62 and 2.84 ps rms
  from the transistors' at tt, ss and ff, against 1.09, 1.65 and 0.54 ps with the old schematic
  slicer, within the 10 ps of row `crossing_agreement`. The larger input pair kicks back harder
  into the limiter output (about 34 mVpp at 300 mV), which the model leaves out.
- Two trials on the CPU budgets at ff, each a `signoff sim signoff/nitideye.toml lane --corner ff`
  on a copy of the tree beside one other lane run, before the slicer and bbpd changes:
  - `reltol=2e-3` in every deck cut the lane deck from 239.9 to 227.4 CPU s and gave the
    calibration no gain (67.0 against 62.3 s), and it moved `initial_phase_ui` from 0.1446 to
    0.1557 and `end_phase_ui` from -0.0014 to 0.0109. It was not kept.
  - A band settling of 8 ns at ff in place of 15 ns cut the calibration from 62.3 to 50.3 CPU s,
    but the held vote steps read +0.528 % and -0.638 % against +0.557 % and -0.585 %, because
    the predicted band was still settling from its lower neighbour when its windows were read. It
    was not kept.
  - On that lightly loaded machine the whole `lane` bench at ff took 390.4 CPU s, with 62.3 s of
    calibration, 42.7 s of snapshot and 239.9 s of lane deck, against 833.1, 183.7, 98.3 and
    410.1 s in the clean-clone sign-off run of commit 0610a29. The CPU seconds of the same decks
    move by a factor of about two with the machine's load.
- In the clean-clone sign-off run of commit 302da88 (`.ci/run`, 18 min 2 s on 8 cores) the `lane`
  bench took 355.7, 321.3 and 526.3 CPU s at tt, ss and ff, and at ff the calibration of three
  bands 112.4 s, the snapshot 68.9 s and the lane deck 282.2 s, while the `model` bench took
  126.1, 107.5 and 161.4 s, so the budgets of both benches and of the calibration and the lane deck
  were met at ff in that run. The `slicer` and `bbpd` benches took 36 to 40 s and 77 to 90 s a
  corner in the single-bench runs of their design (`signoff sim`), within their 60 s and 120 s.


## First ring regulator

A first regulator for the ring was drawn and tried in commits a8790ed to d1d7a60 and then taken out
of the ring again, because the slice did not pass with it yet. Its design and what failed on the
way are kept here for the next attempt. The same commits hold the model bench's simulation of the
ring's jitter, which needs the regulated ring and left with it.

- The circuit: an lvt nfet pair (20/0.5 in 4 fingers, 11.7 µA tail from the band DAC's reference
  diode) compares a divided vring with that diode's gate voltage, a pfet mirror load on vdd lets
  the pass gate follow vdd, and an 800/0.35 pfet passes 0.6 to 1.4 mA. vring was 1.47, 1.53 and
  1.55 V at ss, tt and ff, about 2.26 times the diode's gate voltage less 0.046 of vdd, which a
  0.88 MΩ feed-forward resistor takes off to cancel the bias block's and the clock buffers' own
  vdd dependence. The output was damped by 1 kΩ in series with 15.5 pF, with 0.77 pF of local
  decoupling and a 76 fF phase lead across the divider.
- `signoff sim signoff/nitideye.toml ring_supply` printed 0.085, 0.149 and 0.151 % per 100 mV of
  vdd at tt, ss and ff (row `ring_supply`, 0.25 %), and 29.4 to 30.1 dB of rejection at 1 MHz,
  15.2 to 20.5 dB at 10 MHz and 10.5 to 12.4 dB at 100 MHz. Scratch `.ac` runs of the loop broken at
  the pair's feedback gate, with the ring replaced by its running load, gave 63 to 69° of phase
  margin over every corner, 0.45 to 1.4 mA and 1.71 to 1.89 V.
- The ring is far more supply sensitive below vdd, because its pfet mirrors need about 1.15 V of
  gate drive, and at 1.5 V its frequency follows its current less steeply. The bbpd's held votes
  fell to +0.36/-0.38, +0.26/-0.27 and +0.46/-0.46 % at tt, ss and ff (`bbpd` bench), under the
  0.35 % of the new row `bbpd_late_step` at ss. A ring stage with wider pfet mirrors, or a higher
  vring, should come first in the next attempt.
- Every deck started the ring with ck_p0 at vdd, above vring. That shifted the regulator's
  operating point, and the ring crept by 0.13 to 0.4 % for some 100 ns, far past the 35 ns (12 ns at
  ff) that the decks let it settle. In the first clean-clone run on the regulator the lane missed
  `lane_tx_gap`, `ring_model` and, at ss and ff, `phase_end`, the `bbpd` bench missed
  `bbpd_pattern`, and the whole slice's operating point at ff failed after gmin and source stepping
  until the ring started at 1.45 V with a node set on vring. From 1.45 V the ring settled within
  0.02 % by about 55 ns at ss. With every ring started at 1.45 V and 55 ns of settling, the second
  clean-clone run (commit 0602b32) met those rows at tt, thinly (0.0706 %, -0.093 % and -0.009 UI),
  but its calibration deck at ss stopped with a time step too small on a vote edge, and the
  supply runs of the jitter measurement failed their own settling test at ff. The `model` and
  `lane` benches took 430.6 and 935.0 CPU s at tt there, against the plan's 360 and 900 s.
- The simulated ring jitter behind a first-order loop of 2 MHz read 2.80 ps at tt in the first
  run and 4.55 ps in the second, against 2 ps, from 24 ring periods, too few for a stable figure.
  A bang-bang loop follows a small random walk far faster than that bound. A trial on the plant
  that added the walk to each sample interval and compared runs with and without it read mostly
  the loop's own dither on another trajectory, and was not kept.
- Failures met in drawing the regulator: kit devices given `mult` without `m` were not multiplied;
  MOS capacitors need their gate on the net; a standard-Vt pair on the 0.7 V reference left its
  tail in triode; a native pair and a pfet level-shift reference were dropped; a res_xhigh_po
  divider let a fixture land on the false root of known-traps (-324 V); 66° of margin at the
  ring's DC operating point still rang at 28 MHz with the ring running, which the damper fixed; a
  20 ps step gave a false 0.49 % per 100 mV at ff in `ring_supply`, fixed by 15 ps.
- Failures met in the jitter measurement: `trrandom` with a delay never started, so the sources
  were seeded PWL; a noise step that divided the slicer drive's corners stopped ngspice with a time
  step too small; buffered ck0 edges were too sharp to time at 20 ps, so the ring's taps were
  timed; the crossing level's DC sweep in 2 mV steps cost about 100 CPU s under the sign-off's
  ngspice settings, 19 s in 10 mV steps.

## Ring regulator, second attempt

The second attempt (commit 5f0783c) started from the first regulator and kept its circuit,
bench and jitter decks. It was again left out of the ring, because the lane missed two rows that
the ring on vdd meets. Every figure below is from single-bench runs (`signoff sim
signoff/nitideye.toml BENCH --corner C`) of the schematic cells with the extracted chain and
slicers.

- vring was raised by about 2 % (RTOP from 40 to 41.5 µm) to 1.50, 1.56 and 1.58 V at ss, tt and
  ff, and `ring_supply` printed 0.084, 0.156 and 0.170 % per 100 mV. With RTOP at 43.6 µm vring
  reached 1.62 V at ff, and the ff ring at vdd = 1.71 V moved 0.48 % per 100 mV, so the headroom
  at the bottom of the supply range sets the ceiling.
- Wider pfet mirrors in the ring stage (MPDIODE and MSTARVEP at 1.5 and 2 times) left the bbpd's
  held steps at ss where they were (+0.40/-0.33 and +0.35/-0.34 % against +0.38/-0.33 % with
  vring alone), so the stage was not changed.
- The bbpd's sources and sinks grew from 3.4 to 4.4 iscale units a cell. At 5.2 units the ff held
  steps reached +0.70/-0.75 %, too near the 0.8 % of rows `bbpd_late_step` and `bbpd_early_step`.
  At 4.4 units the `bbpd` bench printed +0.40/-0.35, +0.48/-0.61 and +0.57/-0.66 % at ss, tt and
  ff, and an alternating step of -0.046 % at tt, against the ±0.05 % of `bbpd_pattern`.
- A 10 pF decoupling capacitor on vring (CDEC at 65 units) raised the ss held steps by about 10 %
  but slowed the regulator's settling, and `ring_supply` then read 0.32 % per 100 mV at tt.
- A held late vote leaves a tail of about 0.1 % at ss on the regulator, which decays over some
  10 ns. Both the `bbpd` bench and the lane's calibration timed the held early votes right after
  the held late ones, and read -0.31 % and -0.21 % early against +0.40 % and +0.34 % late. The
  plant took the biased steps, and its jitter transfer at ss peaked at 1.4 near 2 MHz. After
  10 ns with no vote the bench read -0.35 % and the calibration -0.33 %. A rest of 20 ns stopped
  the ss calibration deck with a time step too small on a vote edge.
- The light fixture's band table was timed from the second to the fifth rise after the start.
  On the regulator the ring runs some 4.5 % slow there while vring recovers, so the predicted
  band at tt was 19 and the logic locked at 16, outside the three calibrated bands, and the lane
  missed `ring_model` (-0.131 %). Timed from 10 ns, the prediction was right.
- The jitter decks timed the supply sensitivity over 13 periods, but the noise of the nominal run
  started after 7, and the settling test failed at tt. With the noise after the window, the ff
  test still failed (0.065 and 0.190 % per 100 mV in the window's halves), because the noise
  sources' time grid began at the window and moved the ring by 0.05 to 0.1 %, unequally in the two
  runs. A grid from 15 ns before the window removed it.
- With all of the above the lane met every row at ff, but missed `ring_model` at tt (-0.164 %,
  lock at fine 120, eight codes from the calibrated fine 128, with the fine slope taken from the
  light fixture) and `lane_tx_gap` at ss (0.1455 %). The ss ring in the lane ran flat at 0.035 %
  below the snapshot's figure from its first period on, so no slow net was missing from the
  snapshot (the bbpd's 94 nets added changed the lane's ring by 0.0007 %). The same snapshot deck
  run with the lane's stop time read the ring 0.10 % lower, so on the regulator the ring's
  simulated frequency moves by 0.05 to 0.1 % with the time points, against the ±0.03 % of the
  gap. With CDEC at 3.1 pF in place of 0.77 pF, the two stop times gave the same ring frequency
  to seven digits (749.67 MHz, scratch runs of the lane's ss snapshot deck with the netlist
  edited), one pair only. A third attempt should calibrate the fine slope on the slice's loads,
  as the plan says, and first bring the ring's numerical spread under 0.01 % (local decoupling on
  vring, or the decks' time step), before it adds anything else.
- The lane on the regulator took 950, 840 and 1330 CPU s at tt, ss and ff and the model bench 640
  to 780 s, against 717 and 653 s for the lane at tt and ss and 372 to 526 s for the model bench
  on vdd with the same jitter decks, mostly from the 55 ns settling and the later tables.

## Ring regulator, third attempt

The third attempt put the second attempt's regulator, ring stage and bbpd (commit 5f0783c) back
into the ring, on the jitter decks that had been moved onto the ring from vdd, and this time the
slice passes with it. Figures below are from the clean-clone CI run of commit 7d61a03 where they
say so, and otherwise from single-bench runs (`signoff sim signoff/nitideye.toml BENCH --corner C`),
all of the schematic ring, DACs, bias and regulator with the extracted chain and slicers, unless a
scratch run is named.

- The second attempt's guess that the ring's frequency moved with the deck's stop time was not
  reproduced. The lane's ss snapshot deck run to its own stop time and to the lane's read the same
  ring to seven digits, with the decoupling at 0.77 pF and at 3.1 pF (scratch runs). The
  decoupling stays at 0.77 pF; at 3.1 pF `ring_supply` read 0.153, 0.082 and 0.159 % per 100 mV
  at tt, ss and ff against 0.156, 0.084 and 0.170 % at 0.77 pF.
- What does move is the regulator's start. Every deck starts the ring with one stage held apart,
  and with that start the operating point leaves vring near 1.48 V at ss, against 1.50 V for the
  running ring and 1.5017 V for an operating point with all outputs at mid rail. The 15.5 pF
  damping capacitor behind 1 kohm then charges over some 15 ns, and the ring at ss moved by
  -0.14 % from 27 to 68 ns after its start and by +0.05 % more up to 180 ns, the latter with vring,
  ictl and the DACs' reference steady to 10 µV (scratch runs of the `ring_supply` circuit at
  1.71 V). A start with the held stage at 0.9 and 0.6 V gave the same creep.
- The lane restarts from the ring's nets at the snapshot time, and at ss the restarted ring ran
  0.045 % below the snapshot's own from its first period on, with the same deck and stop time,
  while at tt it agreed to 0.0001 %. The lane now runs its own deck once more up to the end of the
  idle time from the snapshot, and takes the TX rate and the data clocks' phase from the ring that
  the lane repeats. `lane_tx_gap` then reads 0.1000 % at every corner, and the lane prints the
  restart's offset as `restart_ring_pct` (-0.0001, -0.0454 and +0.0084 % at tt, ss and ff in the
  CI run). The run cost 49.6, 42.3 and 94.2 CPU s there.
- `ring_model` at tt in the second attempt missed because the upper neighbour's window in the
  calibration read its band 0.16 % fast. The band step to it comes as the held early votes end,
  and the two together overshot the settled band by about 1.7 % and decayed with a time constant
  of about 5 ns (the ring's frequency from clk_div4 in that run's calibration wave). That window now opens 30 ns
  after the step. With the rest of the calibration unchanged the band table predicted the band
  that the logic locked in at tt, and `ring_model` read +0.016, +0.012 and -0.068 % at tt, ss and
  ff in the CI run.
- A 20 ns settling for the lower neighbour moved the vote edges, and on the edge of the held early
  votes at 119.37 ns the calibration deck at ss wrote time points equal to ten digits, which the
  word-timing measure refuses. With the 15 ns settling and the longer upper window the same deck
  stopped with a time step too small on that edge, at 114.37 ns. The votes now change in 0.2 ns
  instead of 50 ps; the held late step at ss read +0.439 % against +0.441 % with 50 ps edges and a
  shorter rest (scratch runs of that deck).
- With the bbpd's sources on vring the `bbpd` bench printed held steps of +0.484/-0.607,
  +0.399/-0.354 and +0.573/-0.658 % at tt, ss and ff and an alternating step of -0.0455, -0.0046
  and -0.0156 %. It now prints the held steps as `late_step_pct` and `early_step_pct`, the figures
  of rows `bbpd_late_step` and `bbpd_early_step`; the ss early step meets its -0.35 % by 0.004 %.
  The planted fault with the votes swapped is aimed at `bbpd_late_step` and read -0.534 % on a
  patched copy at tt and -0.592 % at ff in the CI run's faults check, which now runs the bbpd bench
  at three corners and not the model bench (the faults check took 404 s, the bbpd fault last).
- On the regulator the model bench of the CI run printed a ring jitter of 2.118, 2.483 and
  1.747 ps rms at tt, ss and ff (row `ring_jitter`, 2 ps, missed at tt and ss) and a supply share
  of 0.420, 0.400 and 0.545 ps rms (row `ring_supply_jitter`, 1 ps, met). A single-bench run with
  50 ps vote edges in the calibration read 2.024 ps at tt on the same lock codes, because the
  plant's held vote steps differ slightly. The second attempt's 1.34 to 1.61 ps came
  from noise sources whose time grid started at zero, which moved the ring by 0.05 to 0.1 %. The
  ss figure is the largest although its period jitter is the smallest (718 fs against 1408 fs at
  tt), because the loop's corner is lowest there. A quieter ring stage (more current for the same
  swing) or a wider loop would bring it under 2 ps; neither is tried yet.
- The lane bench on the regulator took 944.4, 855.7 and 1388.8 CPU s at tt, ss and ff in the CI
  run, against 920.9, 820.9 and 1209.7 s on vdd in the clean-clone run of 66acd87, mostly from the
  55 ns settling at ff (12 ns on vdd), the longer upper window and the idle run. The whole CI run
  took 32 min 45 s against 33 min 19 s for 285366b, over the 30 minutes that CI aims at: the lane
  bench at ff ends the spec check, and the flow bench, which signoff starts after the logic and
  reset benches, ends some 70 s before it.
- The regulator's phase margin has only the first attempt's scratch `.ac` runs behind it (section
  "First ring regulator"), on a divider about 4 % shorter. No bench breaks the loop yet, because
  the feedback gate is inside the cell, so the margin stands in `signoff/pending`. The
  `ring_supply` bench fails a run whose vring leaves the rails.

## Ring jitter on the ring from vdd

The jitter decks of the second attempt were moved onto the ring as it stands, from vdd, so that
the model bench prints simulated figures while the regulator waits for its third attempt.

- The noise deck holds every stage's outputs at the crossing level. On vdd that level is about
  0.85 V, where both start sensors of a stage conduct, the kick pulled out_n down, and out_n drew
  158 µA at tt while out_p drew none. A running ring never holds both outputs high for long, so
  the deck now holds the start net high and both outputs draw under 5 nA.
- The ring from vdd shows about three times the period jitter of the regulated ring at tt (1879
  against 625 fs, `signoff sim signoff/nitideye.toml model --corner tt`), and its supply share has
  no rejection, so rows `ring_jitter` and `ring_supply_jitter` are listed misses until the
  regulator is in.
- In the clean-clone run the planted fault with the bbpd's votes swapped ran the model bench to
  its end, as it must, but the loop that never locked gave an error transfer of 125 at 0.3 MHz, a
  ring jitter of 1.9 ns, and a statistical eye that took 626 CPU s at ss. The bench now leaves the
  ring jitter, the statistical eye and the jitter tolerance out when the logic did not lock, so
  their rows are not measured (401.6 CPU s for the same fault at ss, `signoff sim` on a patched
  copy), and a locked run prints the same figures as before. The clean-clone run then took
  33 min 19 s against 33 min 30 s before the jitter decks, and a second one 37 min 49 s, because
  its flow bench took 900 s against 745 s.
- The flow bench was moved ahead of the logic and reset benches in the configuration, so that it
  would start beside the model and lane benches, but signoff still started it after those two,
  and the move was taken back.

## Cost of the proof

The proof must fit a machine of two cores, so every bench was brought to its line of the plan's CPU
table (nitideye receiver slice: architecture, section Budgets) without changing what its rows judge.
Figures below are user plus system seconds of single-bench runs (`signoff sim
signoff/nitideye.toml BENCH --corner C -j 1`) with four to seven other simulations on the machine,
unless a CI run is named.

- A bench's CPU seconds depend on what else runs. In those runs the `lane` bench took 609.5 CPU s at
  tt and 703.0 s at ff and the `model` bench 397.6 s at ff, against 944.4, 1388.8 and 664.5 s in the
  clean-clone CI run of 7d61a03, where every core ran a simulation and each lane or model bench ran
  two or three decks at once. The plan's lines hold for the quiet figures, and the CI run's own
  figures are in the README.
- The `lane` bench ran the ring's jitter decks although only the `model` bench prints a jitter row
  (83.4 CPU s at tt and 72.8 s at ff), and the `.noise` and `.ac` runs and the statistical eye that
  only feed the model's estimates. It now runs none of them. Every figure of a lane row stayed the
  same at tt, and the bench took 455.6 CPU s against 609.5 s. `make eye` takes the statistical
  panels from the `model` bench of the same corner.
- We measured the ring's settling after its start kick instead of assuming 55 ns, in scratch runs
  of the calibration deck held at one band with no votes and of the snapshot deck, 130 and 110 ns
  long, timing every window of eight periods. On the calibration's loads the ring read within
  0.02 % of its frequency at the end of the run from 45, 55 and 40 ns on at tt, ss and ff. The whole
  slice at ss still read 0.028 % fast at 55 ns and settled to 0.005 % by 65 ns. A model bench with 45
  ns at tt then read the held vote steps as +0.301 and -0.747 % against +0.401 and -0.659 %, band 16
  0.066 % faster, and the logic locked in band 16 instead of 15, because the
  calibration's band step restarts the creep, so the calibration keeps 55 ns at every corner.
- The snapshot holds the lock codes and steps no band. At ff the whole slice read within 0.02 % of
  its later frequency from 39 ns on, the spread of its windows while the slicers decide on the idle
  line, so the ff snapshot settles for 40 ns. Against 55 ns the lane's ring read 0.0225 % faster
  (750.250 against 750.081 MHz), so `ring_model` moved from -0.068 to -0.046 %, `phase_initial` from
  0.132 to 0.129 UI and `phase_end` from -0.015 to -0.026 UI, and every lane row held
  (`signoff sim signoff/nitideye.toml lane --corner ff` against the CI run of the change before).
- The light fixture's fine table at the predicted band now runs beside the calibration instead of
  before it, which takes its 15 to 30 CPU s off the lane's chain of decks and changes no figure.
- The alternating windows of the `bbpd` bench moved to a bench of their own, `bbpd_pattern`, which
  runs the old deck up to the end of its early-first window (106.9 ns), so that the planted bbpd
  fault reruns only the held steps. Both benches print the old figures to the last digit at tt, ss
  and ff. The held-step bench keeps the whole 137 ns deck, because its held windows open 3 to 4 ns
  after their votes, before the regulator has recovered from the change, and each figure depends
  on the votes before it. A held-step deck that started on a held late vote and read each window
  22 ns after its change read +0.952 % at tt and +0.818 % at ff (row `bbpd_late_step`, 0.8 %),
  because its first window lay in the start creep, and 380 ns runs put the settled steps at
  +0.69/-0.64, +0.53/-0.56 and +0.66/-0.67 % at tt, ss and ff. The held bench therefore took 132.9,
  126.5 and 175.9 CPU s at tt, ss and ff in runs beside five others (114.2 s at ss for the whole deck
  before the split), against its 60 s line, until the phase detector's pattern work times its
  windows after the regulator's recovery.
- `ring_kick` runs each of its three dead states for 50 ns instead of 100 ns, 30 ns past the row's
  20 ns limit. In 100 ns runs at tt, ss and ff the start net was within 20 mV of its running level by
  20 ns and the kick stayed off, and the skew of ck0 against ck180 at 40 ns was within 1 ps of its
  value at 90 ns, so a start that the row fails still prints its own late time or the run's length.
  The start figures did not move, and the bench took 18 to 27 CPU s against 43 to 54 s. The overlap
  figure, which only has to stay under 15 %, moved from 12.1 to 10.7 % at tt, because it is sampled
  on the solver's time points.
- The `signal_detect` bench steps at 60 ps. Against 10 ps no threshold moved at any corner, and the
  assert and release times moved by at most 0.11 ns, where the old 20 ps step already moved a release
  by 0.12 ns. A threshold trial stops at its first point under vdd/2 inside its read window, because
  it has failed there, and the burst run stops at the release. The bench took 12 to 17 CPU s a run
  against about 32 s, with the same thresholds in every sample that was run.
- The `ring` band bench ran the nearest band a second time only to read its frequency and power. It
  now keeps them from the search's own trial of that band, and prints the same figures at every
  point (26 to 33 CPU s a temperature against 30 to 41 s).
- The logic's command benches print their CPU seconds as the lane and model benches do. The logic
  bench took 50 to 60 CPU s against its 250 s line and the flow 984 to 1091 s against 1800 s, of which
  routing is about 86 %, so neither was changed.
- `make test` runs the three sign-off configurations side by side, because the drawn blocks' runs
  are short and waited for the slice's, and prints each log whole with its wall time once all have
  ended. `.ci/run` prints its own wall time and its user and system CPU as its last line.
- The clean-clone CI run of ffe7114 took 25 min 47 s on 8 cores (8314 s user and 138 s system
  CPU) and 71 min 26 s on two cores (`taskset -c 0,1 bash .ci/run`, 7844 s and 111 s), with the
  same value for every row in both. Against the run of 7d61a03 only the lane's ff figures moved,
  from the ff snapshot's settling above. On 8 cores the lane bench at ff ends the spec check
  (1045.3 CPU s, 1130 s of spec check), and the bbpd fault's ff run, 325 s in, ends the faults
  check, so the run is 47 s over the 25 minutes that CI aims at there. Re-timing the held-step
  windows after the regulator's recovery would shorten both the `bbpd` bench and that fault. A
  clean-clone run of fcb0691, which changes only documents and a comment, printed the same values
  and took 24 min 48 s on 8 cores (8095 s user and 134 s system CPU), so the 8-core time moves by
  about a minute between runs of the same design.

## Lock that tracks

- In mission mode LOCKED followed 128 reference cycles after CDR_ON whatever the loop did, because
  vote activity counts transitions and the watchdog allows ±3 %. The plan's fix was a bound on the
  net vote of a window and an accumulator away from its ends. Before building it we drove the tt
  plant with a Python copy of the integral path (64 votes a code, base code 146 in band 15), in a
  scratch run outside the benches. At +1 % the code moved 345 and 530 net votes in the first two
  windows and then held at 160, so the bound shows the pull-in. At +3 % on PRBS7 the code moved for
  six windows and then stood at 154 with a net vote of a few votes a window while the loop slipped
  on every word, and the accumulator stayed far from its ends. The RTL did the same in a scratch
  run of the logic bench's harness before the change: LOCKED rose at 22.26 µs, and the bench's
  own PRBS7 check counted 7614 disagreements in the 6414 words that followed.
- A tracking loop dithers about the crossing, so two adjacent votes often differ, while a slipping
  loop holds each sign for about a quarter UI over its frequency error. In the same scratch runs
  0.27 to 0.48 of adjacent vote pairs reversed in lock at 0 and ±300 ppm on the tt, ss and ff
  plants and on PRBS7 and PRBS31, against 0.01 to 0.11 while the loop slipped at +1 %, −1 %,
  +2 %, +3 % and −3 % (one window of 0.15 as the +2 % loop pulled in), and 0.14 or less at +5 %. The integral path therefore also requires one reversal in five adjacent pairs, judged as
  four reversals against each pair that kept its sign, which needs no divider.
- The bound on the steps is two fine steps a window (128 votes). A tracking loop nets only the
  phase it moves inside the eye and one code of dither. The noiseless plant stayed within one
  step, and the second leaves room for the noise of a real loop.
- Three tracked windows are required before LOCKED, so the lock from reset took 27.46 µs at tt
  against 22.26 µs before (row `lock_time`, clean-clone runs of a367f39 and cb3b59a), and the
  rows `lock_time` and `relock_time` keep their 40 µs. CDR_ON still fails at 1024 cycles
  when the signal, the activity or the checker is missing, and waits until 2048 cycles for the
  integral path, because the pull-in at 1 % takes about five windows.
- We checked the cases against copies of the RTL with one slip each, in scratch runs of the logic
  bench: the lock left only on the watchdog, the activity and the tracking (failed
  `idle_after_lock`, `sd_dropout`, `checker_lost_after_lock`), the first failure overwritten
  (`two_causes`), a watchdog tolerance of 32 counts (`ring_fast_after_lock`), a signal filter of 2
  cycles (`sd_glitch`) and the loss fine code taken from the override register
  (`loss_codes_override_away`). Each slip failed the cases named.
- The first routed netlist with the tracking missed setup at the slow corner by 0.15 ns, on the
  accumulator loop of `cdr_integral` (`accumulator_low` to `high_up`), because the step count took
  the carry as its input and loaded it. The step count now reads the two low bits of the
  accumulator's high part one cycle later, which moves by one step at most a cycle, and the slow
  corner closed at 0.123 ns with the input path of dout as its worst (`signoff sim
  signoff/nitideye.toml flow`).

## Error count and check mode

- The PRBS7 checker ran in both modes, so a PRBS31 payload counted 30 errors in mission mode. It
  now runs only in check mode, and a change of mode restarts its search.
- A link switched to check mode while LOCKED lost its lock at once, because the checker's lock was
  part of the evidence and the restarted checker had none. The checker's lock is now required to
  enter LOCKED and, once the checker has locked after a mode change, to stay there, so a host can
  switch a running link before the far end changes its pattern.
- With the count taken only while LOCKED, a loss on the checker counted nothing: the sequencer
  left LOCKED two cycles after the checker's lock fell, while the errors of the words that ended
  it reached ref_clk through the status handshake some words later (`checker_lost_after_lock`
  read 0 in the first run). The register block now keeps adding for 16 reference cycles after
  LOCKED ends, which covers the handshake and is far shorter than any stopped clock that comes
  back (the words of a resumed ring stay uncounted, as `error_count_5` checks).
- ERROR_COUNT at saturation needs 65536 counted errors, which single injected errors would take
  milliseconds of simulation to give. The plant's option `error_burst` inverts dout and eout in
  five of every eight words, which gives 10 errors a word with never four bad 16-bit words in a
  row, so the checker's lock holds and the count passes 65535 about 70 µs into the burst.

## Synchroniser structure

RTL simulation has no metastability, so a sync_bit with its first flop removed only shifts a level
by a cycle, and no logic case or Icarus run can notice. We therefore check the synthesised netlist
in `make rtl-check`. The netlist is made as the flow makes it, with read_slang keeping the
hierarchy and Yosys flattening it. This is needed because read_slang's own flattening leaves no
record of which module an instance came from, while Yosys leaves a `$scopeinfo` cell for each one.
From these cells we find 10 sync_bit, 2 reset_sync and the 12 Gray bits of freq_acquire. Every chain
is two flip-flops on one clock, with the first stage loaded only by the second. Every sync_bit and
Gray input comes straight from a port or a register of the other clock, including the top Gray
bit, which synthesis merges with the binary counter's top flop. The check finds the chains by the
RTL's register names, which the SDC also uses, so a renamed register fails the check rather than
dropping out of it. The planted fault `sync_bit_one_stage` removes the first stage, and all ten
sync_bit instances then fail with `no first stage`. The check costs `make rtl-check` a second
Yosys run.
