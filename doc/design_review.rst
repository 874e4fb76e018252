Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was worked as a concrete failing case, and the plan was fixed. No limit was
eased. The last column names the test or run that covers the finding; where that run is not built
yet, it says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offset budget. The block minimums give a chain DC gain of 1.41, so a 10 mV (3 sigma)
       integrator offset leaves 7.1 mV at the input, and a 10-sample run fails
       ``offset_residual`` with about 29 % probability. The finite loop gain adds
       V_os,raw / (1 + T_DC).
     - high
     - Integrator input offset at most 3 mV (3 sigma) with input devices of at least 25 um2
       each, and integrator DC gain of 100 or more, so that T_DC is at least 20. The residual
       V_os,int / A_chain + V_os,raw / (1 + T_DC) is then under 2.6 mV.
     - Row ``offset_residual``: bench ``amp`` (``benches/amp_offset.sp``) over 10 mismatch
       samples, which also prints A_chain. T_DC is printed by the bench ``loop``.
   * - 2
     - With PRBS7 present the limiter saturates, so the averaging loop corrects the duty cycle
       of the limited output, not its threshold. A 10 mV integrator offset moves each edge by
       about 0.045 UI, and a residual bench run with data reads the 64/63 imbalance as about 7 mV.
     - medium
     - The edge shift is a line of the eye-width budget (at most 0.04 UI), taken from the
       model's own front end with PRBS7 and the integrator at ±3 mV. The residual bench holds
       both inputs at the TX common mode with no data.
     - Row ``edge_shift`` (bench ``model``, ``nitideye_model edge_shift``) and row ``eye_width``
       on the lane at ss.
   * - 3
     - Lane too short. With 160 bits, up to 12 compared bits are still inside the 1:4 tree when
       the run ends, so ``bits_compared`` reads 115 to 126, and the first 10 UI of ``dout`` are
       pipeline fill.
     - high
     - 184 bits: 32 preamble, 127 compared and 25 flush. The run lasts until every compared bit
       has left the deserialiser, and alignment uses the last 16 preamble bits seen at ``dout``.
     - Rows ``prbs_tt_bits`` and ``prbs_bits``; the lane prints ``bits_compared`` and
       ``align_offset``.
   * - 4
     - Phase handoff. Without the delay from a ring tap through the clock buffer to the StrongARM
       decision (0.22 to 0.37 UI at ss), a lane started from a tap phase can err on its first
       compared bits, because the preamble lets the proportional path move only 0.08 to 0.16 UI.
     - high
     - The lane characterises the tap-to-decision delay with the buffers loaded by the slicers,
       and the bump-to-slicer delay. The ring starts from a steady-state snapshot, and the TX start
       is delayed so that the eye centre meets the slicer clock. The lane prints its phase error at
       the first compared bit.
     - Lane figures ``tap_to_decision_ps``, ``bump_to_slicer_ps`` and ``start_phase_ui``
       (within 0.1 UI); rows ``prbs_tt`` and ``prbs``.
   * - 5
     - The band search keeps the bracketing band. With bands at 725 and 754 MHz a 64-cycle window
       drops 754 MHz, and the fine loop spends up to 4.8 % of its 6 % range.
     - medium
     - A sixth window measures the next band up and the nearer band is kept.
     - Logic bench case ``nearest_band`` against the plant (row ``logic_bench``), and the band
       search of ``rtl/freq_acquire.sv`` that the model bench runs at every corner.
   * - 6
     - The PRBS7 checker locks on a static input. A reset while the far TX holds 0 gives all-zero
       data, which b[n-7] xor b[n-6] predicts without error, so lock asserts and never re-acquires.
     - high
     - Seed only from a nonzero state, and lock after error-free words that each hold a
       transition. Lock also needs vote activity above a floor, so a static input ends in a
       failure code.
     - Logic bench case ``static_input``, which must end in failure code 4 (row
       ``logic_bench``).
   * - 7
     - Routh-Hurwitz shows stability, not margin. K/(s(1+s/p)^2) with the averaging poles at 1.5
       times crossover passes with 22.6 degrees of phase margin and 8 dB of peaking.
     - medium
     - The phase margin is computed from the open-loop gain at crossover at each corner, and
       both averaging poles sit at four or more times the crossover of the highest-gain corner
       (about 62 degrees).
     - Row ``offset_phase_margin`` (bench ``loop``, extracted chain, every corner), which also
       prints the Routh-Hurwitz ratios and the first averaging pole over the crossover;
       ``doc/offset_loop.md``.
   * - 8
     - Ring band margin at ss, 125 C. A current-starved stage has a fixed delay part, so with
       fixed DAC currents the fine range and band step shrink at ss and leave 2.2 % against the
       3 % row. The proportional step falls to 0.27 %.
     - high
     - Band step, fine range and proportional step are set at ss, 1.71 V, 125 C, and the fine DAC
       and the proportional current take their reference from the band DAC output.
     - Row ``ring_band`` at -40 and 125 C at every corner: bench ``ring``
       (``benches/ring_band.sp``). The proportional step is printed by ``benches/ring_bbpd.sp``.
   * - 9
     - The fine loop cannot settle in three windows: a binary search needs eight (53 us of lock),
       and a fixed-gain update needs six at ss (42 us).
     - high
     - The fine loop measures its own gain (count at mid code, step 64 codes, set the computed
       code, correct once), about 24 us of lock.
     - Row ``lock_time`` (model) at every corner, from the logic in Icarus on the plant that the
       model bench characterises at that corner.
   * - 10
     - The planted termination slip is barely caught: a leg that leaves out its heads fails
       ``return_loss`` only at ss by 0.9 dB with three segments, and never with four.
     - medium
     - The planted slip sizes each leg for the differential 100 ohm. The termination target is
       100 ohm +18 %/-16 % with return loss of 21 dB or more.
     - ``[[fault]]`` with ``fails = "spec:return_loss"`` in ``signoff/nitideye.toml``; row
       ``return_loss`` at every corner.


Review of the first lane
========================

The first transistor lane was reviewed as it landed, from its netlists, benches and the waveforms
of a full sign-off run at tt, ss and ff. Each finding below was checked against the design, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Clock recovery did not hold phase at ss. The ring search timed the ring before its period
       had settled and read it about 0.35 % fast, so the lane's ring ran 0.2 % slow and the clock
       walked from +0.07 to +0.33 UI over the compared bits.
     - high
     - The ring is characterised settled (25 ns after its start) on the slice's loads, with both
       deserialisers, the divider and the bbpd. The lane starts 0.15 UI late and must pull in.
     - Rows ``phase_initial`` and ``phase_end`` at every corner (bench ``lane``).
   * - L2
     - A dead proportional path passed the lane, because at tt and ff the searched ring lay within
       73 and 163 ppm of the data and the phase was read once, at the first compared bit.
     - high
     - The TX runs 0.1 % faster than twice the ring frequency that the lane's own snapshot run
       measures, the sampling starts 0.15 UI late, and the phase is read again at the last
       compared bit.
     - Rows ``phase_initial`` and ``phase_end``; the run with ``cdr_en`` held low at each corner
       (``make lane-open``), recorded in ``doc/design_notes.md``.
   * - L3
     - Word timing at the logic was undefined. dout and eout change near the rising edge of
       clk_div4 (about 0.8 ns before it to 0.05 ns after it), so a rising-edge capture misses
       setup at ss and hold at tt and ff.
     - high
     - The logic captures dout and eout on the falling edge of clk_div4 (``rtl/gearbox.sv``),
       and the lane measures setup and hold around that edge.
     - Rows ``word_setup`` and ``word_hold`` at every corner.
   * - L4
     - The ring had a stable dead state with p equal to n on every stage, and nothing detected a
       stopped ring.
     - medium
     - The stages share a start net that kicks every stage while any stage has both outputs
       high. The sequencer reports a zero count as failure code 1.
     - Row ``ring_start`` of the project's own configuration at every corner (bench
       ``ring_kick``); logic bench case ``stopped_ring``.
   * - L5
     - The offset injector covers only about 3 sigma of the raw chain offset at ff.
     - high
     - The raw offset was cut instead (L6). Over 60 samples on the extracted chain (``make
       mismatch``) the raw sigma is 6.60 mV at ff and 6.90 mV at ss, so the unchanged injector
       range of 41.9 mV at ff and 60.1 mV at ss covers 6.3 and 8.7 sigma.
     - Row ``offset_residual`` (bench ``amp``, 10 samples, extracted chain); ``make mismatch``
       (60 samples at ss and ff) records its table in ``doc/mismatch.md``.
   * - L6
     - The CTLE and limiter loads are short res_high_po of widths that Magic cannot draw, and
       head mismatch sets most of the raw offset.
     - medium
     - Every chain resistor is a set of res_high_po segments at the kit's 1.41 um width, with
       bodies 3.2 to 5.3 times longer than wide, and each value within 1 % of the old one. The
       loads are interdigitated with end dummies in the drawn chain.
     - Row ``offset_residual``; DRC and LVS of the drawn chain and its row ``ctle_peaking`` at
       every corner (``signoff/amp_chain.toml``).
   * - L7
     - The offset loop's figures were simulated without the kit's ngspice mode, and the AC and
       loop-gain decks are in no bench.
     - medium
     - The decks are one bench, ``loop``, of the sign-off configuration, on the extracted
       chain. ``doc/offset_loop.md`` quotes its printed figures.
     - Rows ``offset_corner`` and ``offset_phase_margin`` at every corner.
   * - L8
     - The raw slicer offset is never measured.
     - low
     - The amplifier mismatch run also finds each sample's StrongARM offset.
     - Stretch row ``slicer_offset`` (bench ``amp``); ``doc/mismatch.md``.
   * - L9
     - The deserialiser's word outputs 0 to 2 are dynamic, and at ff and 125 C leakage sags the
       held levels. Neither lane corner is both fast and hot.
     - medium
     - The bench ``deser_hold`` holds every dynamic node for its longest float at both ends of
       the temperature range. It also showed that the slot-3 enable was too weak at ss, -40 C,
       which was repaired.
     - Rows ``deser_word_errors`` and ``deser_held_margin`` of the project's own configuration
       at every corner, at -40 and 125 C.
   * - L10
     - The eye measurement's tests passed with the wrong-side rule for ones alone, or for zeros
       alone, deleted.
     - low
     - A test for each rule.
     - ``eye_one_on_wrong_side_closes_bin`` and ``eye_zero_on_wrong_side_closes_bin`` in
       ``tests/model/test_eye.cpp``.
   * - L11
     - The documents disagreed with the runs on the lane's CPU time, and the eye plot was drawn
       by hand.
     - low
     - Every figure quotes its named run, and every plot has its make target.
     - ``README.md`` against the CI log; ``make eye`` and ``make train``.

Review of the revised lane sequence
===================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With frozen codes the gap between ring and data is left to chance. A fine code one step
       high at ff carries the phase from 0.15 to 0 UI with no loop, and a count error after the
       fine loop can leave the ring 0.27 % slow, more than a live path can pull.
     - high
     - The lane's TX runs 0.1 % faster than twice the ring frequency that its own settled snapshot
       measures at the logic's codes, so a dead path ends 0.3 UI late or more.
     - Rows ``phase_initial`` and ``phase_end``; the recorded ``cdr_en`` low runs.
   * - R2
     - Settled characterisation on the slice's loads costs 1.0 to 1.8 CPU s a simulated ns, so
       ten settled search points would overrun the bench budgets.
     - high
     - The light fixture keeps the band and fine tables, and one settled run on the slice's loads
       calibrates them, with held votes from bench sources at the bbpd's inputs and one fine step.
     - The CPU figures that the ``model`` and ``lane`` benches print, quoted in ``README.md``.
   * - R3
     - A planted fault whose bench exits non-zero is scored as no catch.
     - high
     - A bench exits non-zero only when a simulation fails. The model bench prints the vote step
       with its sign and ``lock_time_us`` as the simulated limit when lock never comes, and every
       cocotb case has a time limit that counts as a failed case.
     - The faults ``bbpd_early_late_swapped`` (row ``lock_time``) and ``sequencer_timeout`` (row
       ``logic_bench``).
   * - R4
     - Input delays copied from one lane figure would let the routed logic fail against a later
       slice that meets the locked word window.
     - medium
     - The flow's SDC takes the locked window (-min 1.0 ns, -max 4.33 ns against the capture
       edge).
     - The flow's slack rows ``flow_setup_slow`` to ``flow_hold_fast`` (bench ``flow``, ``flow/constraint.sdc``).
   * - R5
     - The new measurements had no tests.
     - medium
     - Known-answer, both-orders and garbled-input tests for each.
     - ``tests/model/test_timing.cpp``, ``tests/model/test_phase.cpp``, ``tests/model/test_plant.cpp``,
       ``tests/model/test_ami.cpp``, ``tb/test_lock_time.py``.

Cases from the second reading of the plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The lane passes with a dead proportional path, because 300 ppm drifts only 0.055 UI over
       the whole run.
     - high
     - As R1: the lane starts 0.15 UI late with the TX 0.1 % fast, and the phase at the last
       compared bit must lie within 0.1 UI.
     - Rows ``phase_initial`` and ``phase_end``; the recorded ``cdr_en`` low runs.
   * - C2
     - The timing of dout and eout against clk_div4 is checked on neither side, so a capture on
       the rising edge after the logic's clock tree mixes old and new bits.
     - high
     - The logic captures on the falling edge of clk_div4, and the lane measures setup and hold
       around it at the slice's pins at every corner.
     - Rows ``word_setup`` and ``word_hold``, and the flow's input delays against the falling edge
       (rows ``flow_setup_slow`` to ``flow_hold_fast``).

Review of the signed-off slice
==============================

The slice was reviewed once every part of the specification was built and both sign-off
configurations passed, from the netlists, the RTL, the model and the waveforms of a clean-clone
run. Lines marked "not built yet" stand in ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A ring stopped after lock still reads LOCKED, because the lock evidence is two levels
       synchronised from the dead clock domain.
     - high
     - A clock watchdog counts clk_div4 against the reference through CDR_ON and LOCKED, from
       the Gray count, which stands still with the clock. A window outside 128 ± 4 counts ends
       the lock with failure 6.
     - Logic bench cases ``ring_stop_after_lock``, ``error_count_5`` and ``error_count_8``; the
       fault ``watchdog_any_count`` (row ``logic_bench``).
   * - V2
     - Lock needs PRBS7 for ever: a PRBS31 payload ends in FAILED within 100 ns, and a lost lock
       never comes back.
     - high
     - Mission mode locks on the signal detect, the vote activity and the watchdog; the checker
       gates LOCKED only in check mode. After any failure the sequencer holds for 256 reference
       cycles and restarts the bring-up by itself while automatic restart is set.
     - Cases ``prbs31_payload`` and ``static_after_lock``; row ``relock_time`` (bench ``model``,
       at every corner).
   * - V3
     - The registers erase the evidence of a loss: the error count clears with ``cdr_en`` and the
       fine code falls back to its base.
     - medium
     - FIRST_FAILURE, LOSS_COUNT, ATTEMPTS, LOSS_BAND and LOSS_FINE, and an ERROR_COUNT that
       takes the checker's errors only while LOCKED. Only a write of CONTROL bit 6 clears them.
     - Cases ``static_after_lock``, ``ring_stop_after_lock``, ``error_count_5``,
       ``error_count_8`` and ``no_auto_restart``.
   * - V4
     - No case exercises the loss path or the error count, so slips in either pass all ten cases.
     - medium
     - Cases that inject N errors in check mode, send a PRBS31 payload, stop the data or the ring
       after lock, and clear automatic restart.
     - The six new cases above, and ``zero_input_split`` and ``zero_input_same``; the ten old
       cases now also expect the retry and its attempt count.
   * - V5
     - The clock crossings are unconstrained inside the asynchronous clock groups.
     - low
     - False paths into the first stage of each synchroniser, and a bounded data-path delay on
       the Gray bits and the handshake's held word.
     - Bench ``flow`` (``flow/constraint.sdc``), whose report must hold those paths at both
       corners; rows ``flow_setup_slow`` to ``flow_hold_fast``.
   * - V6
     - AMI_Init's eye exceeds what the limiter can produce.
     - high
     - Init and GetWave at the limiter input, in the unit-step convention, with GetWave's clock
       times referred to that node.
     - Row ``ami_consistency`` (bench ``model``, ``nitideye_ami_check`` on the shipped library
       through ``dlopen``); ``make test-ami``, whose host checks that a unit step gives a bit of
       exactly ±0.5 of its pulse.
   * - V7
     - The model's ring is 0.34 % off the transistors at ff in the band that the logic locks in,
       and the lane hides it.
     - medium
     - The settled calibration covers the predicted band and both neighbours.
     - Row ``ring_model`` (bench ``lane``, the ring timed in the lane's idle time against
       ``nitideye_model ring`` at the lock codes).
   * - V8
     - The eye agreement sees only the limiter's clipped swing, so a plant without CTLE peaking
       passes.
     - medium
     - Agreement on the eye at the limiter input and on the limiter output's zero crossings.
     - Rows ``ctle_eye_agreement`` and ``crossing_agreement`` (bench ``lane``); ``make
       test-model``, whose recorded ff case fails both rows without the CTLE's peaking and the
       crossing row with 100 ps of extra delay.
   * - V9
     - The AMI package declares none of the receiver's noise, jitter or slicer offset.
     - medium
     - The IBIS reserved parameters for them, referred to the limiter input.
     - ``ibis/nitideye_rx.ami`` (written by ``scripts/ami_file.tcl`` from the sign-off run):
       ``Rx_Receiver_Sensitivity``, ``Rx_GaussianNoise``, ``Rx_Clock_Recovery_Rj`` and
       ``Rx_DCD``, each per corner; ``make test-ami`` parses them with pyibis-ami.
   * - V10
     - The lane's TX gap is set from a snapshot that is not the lane's own ring.
     - medium
     - The gap is timed in the lane's own deck over an idle with ``cdr_en`` low.
     - Row ``lane_tx_gap`` (bench ``lane``).
   * - V11
     - The StrongARM's threshold follows its last decision (18.1 mV of hysteresis at ff).
     - medium
     - The output pull-ups are driven through inverters.
     - Row ``slicer_hysteresis`` (bench ``slicer``), on the drawn slicer; its speed on the drawn
       cell is row ``slicer_decision`` of ``signoff/strongarm.toml``.
   * - V12
     - The raw slicer offset comes from the latch nfets as much as from the input pair.
     - low
     - Longer latch devices and a larger input pair.
     - The stretch row ``slicer_offset`` (bench ``amp``) and the sweep of ``make mismatch``
       (``doc/mismatch.md``) report the offset.
   * - V13
     - The bbpd's charge a vote depends on the vote pattern.
     - medium
     - Dummy switches, idle branches held at the ``ictl`` level, votes of one period each.
     - Row ``bbpd_pattern`` (bench ``bbpd``).
   * - V14
     - The ring moves 2.3 % per 100 mV of supply.
     - medium
     - A regulator for the ring and a supply line in the jitter budget.
     - Row ``ring_supply`` (bench ``ring_supply``, ring, DACs, bias and regulator together) and
       row ``ring_supply_jitter`` (bench ``model``).
   * - V15
     - The generated documents are garbled outside a UTF-8 locale.
     - low
     - The scripts' signs are written as escapes, and every channel of document text is UTF-8.
     - ``make test-datasheet`` (test ``locale-1``, the sheet generated with no locale and with
       LANG=C.UTF-8) and ``make test-mismatch`` (tests ``locale-1`` and ``locale-2``).

Review of the plan revised for the link modes, the model's comparison and the ring's supply
===========================================================================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - An idle far end passes for data: each slicer resolves on its own offset, so about half of
       all dies read 1010 at ``dout`` with full vote activity and a watchdog count of 128.
     - high
     - A signal detect on the limiter input is part of the lock evidence in mission mode.
     - Row ``signal_detect`` (bench ``signal_detect``, with the idle line); cases
       ``zero_input_split`` and ``zero_input_same``; the lane prints ``sd`` over its compared
       bits.
   * - R7
     - A regulated ring alone still moves 0.63 % per 100 mV at ss through the mirrors of the
       ``ictl`` path.
     - high
     - The regulator supplies, or the design cascodes, every current source on that path.
     - Row ``ring_supply`` (bench ``ring_supply``): the band DAC, the fine DAC and the bbpd's
       sources run from ``vring``.
   * - R8
     - The automatic restart erases the evidence of a loss.
     - medium
     - Only a register write clears the count, the checker counts only in LOCKED, and the codes
       at the loss have registers of their own.
     - Cases ``error_count_5`` and ``error_count_8``, which read the count after a loss and a
       relock.
   * - R9
     - ``lane_tx_gap`` is either true by construction or cannot be resolved.
     - medium
     - A 20 ns idle with ``cdr_en`` low, timed over its last ten periods in the lane's own deck.
     - Row ``lane_tx_gap`` (bench ``lane``).
   * - R10
     - The CPU table misses serial work at ff.
     - medium
     - One settled run before the logic calibrates three bands, and each addition to the lane
       bench is paid for where it is made.
     - The relock runs beside the other lock run in the ``model`` stage; the CPU figures of the
       ``model`` and ``lane`` benches in ``README.md``. The settled calibration before the logic
       covers three bands (row ``ring_model``), and KLU runs every transient deck but the
       limiter's, which pays for the lane's idle time.

Review of the link modes, the model's comparison and the drawn slicers
======================================================================

The slice was reviewed again once the link modes, the model's comparison at the limiter input and
the drawn StrongARM had landed. The reviewers read the netlists, the layout script, the RTL, the
model and the AMI package, and ran decks of their own: the extracted chain and slicers, seeded
mismatch samples, the logic bench on altered copies of the RTL and a pyibis-ami client on channels
that the project never saw. Each finding was checked against the design, and no limit was eased.
Lines marked "not built yet" name the change that will build them and, where it has one, their
line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - One mismatch sample at ff latched its signal detect on. After a 150 mVppd burst ``sd``
       stayed high through 2.9 us of idle line, while the same die started from rest stayed low.
       The comparison node rested just above the first inverter's threshold, so the idle margin
       was a DC level, and an idle far end passed for data again (R6).
     - high
     - A current comparison whose node swings to a rail, with the hysteresis set by a current.
       The release after a burst is judged, nominal and in mismatch.
     - Rows ``signal_detect_release``, ``signal_detect_release_mismatch`` and
       ``signal_detect_mismatch`` (bench ``signal_detect``, 10 samples at ss and ff); cases
       ``static_input_sd_latched`` and ``static_after_lock_sd_latched`` for a die that latches.
   * - M2
     - The detector's threshold spreads widely under mismatch (89.7 to 122.5 mVppd at ss, 48.4 to
       70.9 mVppd at ff). It lies inside the row, but no row judged it.
     - medium
     - A mismatch row on the threshold.
     - Row ``signal_detect_mismatch`` (bench ``signal_detect``, 10 samples at ss and ff).
   * - M3
     - Four samples of the amp bench (three at ff, one at ss) settled with an offset buffer output
       near 160 V, a false root of the res_xhigh_po voltage coefficient. The loop has a single
       physical state, so the quoted worst residuals (40.8 mV at ff, 1.79 mV at ss) are wrong,
       and a false root in a 10-sample run would fail a good design.
     - medium
     - Settle the closed loop from a supply ramp or with ``.nodeset`` on the integrator and
       buffer nodes, fail the bench on any node outside the rails, and rerun ``make mismatch``.
     - Not built yet, with the clock that a channel tool sees (pending ``amp_false_root``). Row
       ``offset_residual`` (bench ``amp``) does not check the rails yet.
   * - M4
     - After power-up the offset loop settles by about 90 us at ff and 150 us at ss, well after
       the 22 us lock. After 5 us of static input the returning data meets 21 to 35 mV at the
       input for some microseconds, at most 0.019 UI of edge shift with no errors expected.
     - low
     - The datasheet states the settling, and the plant's integrator drifts against a static
       input.
     - The power-up ramp of bench ``loop``, quoted in the datasheet's section on the offset loop
       at power-up (``make datasheet``); the plant's ``offset_drift_mv_per_us`` from the lane
       script and its test in ``make test-model``, under row ``relock_time`` and case
       ``static_after_lock``.
   * - M5
     - In mission mode LOCKED did not show that the clock recovery tracks. Vote activity counts
       transitions and the watchdog allows ±3 %, so with the data 1 % fast LOCKED rose before
       the loop had pulled in and 60 locked words held errors. With the integral sign flipped,
       LOCKED held for 38 us.
     - high
     - The integral path reports tracking for a 256-cycle window in which the fine code moved by
       at most 2 steps, neither the accumulator nor the fine code reached an end, and at least
       one adjacent vote pair in five reversed. LOCKED needs 3 such windows and every window
       after it, else failure 9. At +3 % on PRBS7 the slipping loop's net vote and fine code
       stand still, so the reversal floor shows the slip.
     - Cases ``data_plus1pct``, ``data_minus1pct`` and ``data_plus3pct``, with no errored word
       while LOCKED by the bench's own PRBS7 check (row ``logic_bench``); rows ``lock_time`` and
       ``relock_time`` (bench ``model``, every corner).
   * - M6
     - With a PRBS31 payload in mission mode ERROR_COUNT read 30 on clean data, because the
       PRBS7 checker's mismatches on a payload that it cannot know were counted.
     - high
     - The checker runs only in check mode, and ERROR_COUNT reads 0 in mission mode. The static
       case is judged in check mode.
     - Case ``prbs31_payload``, which requires ERROR_COUNT = 0 beside the bench's own clean
       PRBS31 check; case ``static_after_lock_check``.
   * - M7
     - Five slips of the loss and evidence paths passed every case: a lock left only on the
       watchdog or the activity, a first failure overwritten, a watchdog tolerance eight times
       too wide, a detector filter that passes one glitch, and a loss fine code taken from the
       override. Every case repeated one cause, the plant's ``sd`` was always clean, and nothing
       read LOSS_FINE or wrote the clear bit.
     - medium
     - A case for each path of a loss and of the evidence.
     - Cases ``idle_after_lock``, ``checker_lost_after_lock``, ``two_causes``,
       ``ring_fast_after_lock``, ``sd_glitch``, ``sd_dropout``, ``loss_codes_override_away``,
       ``two_losses``, ``clear_bit`` and ``error_count_saturation`` (row ``logic_bench``).
   * - M8
     - A synchroniser with one stage passed the logic bench and ``make rtl-check``. RTL
       simulation has no metastability, and the missing stage only delays a level by a cycle.
     - medium
     - A structural check of the synthesised netlist: every synchroniser, the Gray count's
       receiving stages and the reset synchronisers hold two flops in series with nothing
       between them.
     - ``make rtl-check`` (``scripts/sync_check.py``) and its unit tests, ``make
       test-rtl-check``; the planted fault ``sync_bit_one_stage``
       (``tests/faults/sync_bit_one_stage.patch``, a ``[[fault]]`` of ``signoff/nitideye.toml``).
   * - M9
     - A copy with nine failing cases left the logic bench's exit code at 0, so ``make
       logic-bench`` run by hand looked green.
     - low
     - The bench exits non-zero when a case fails. The sign-off calls it with
       ``--figures-only``, so that a planted fault shows as a failed row and not as a crash.
     - ``make logic-bench``; the faults ``sequencer_timeout`` and ``watchdog_any_count``, which
       fail row ``logic_bench``.
   * - M10
     - The plant's ``sd`` was a peak detector that stayed asserted on static input, while the
       transistor detector releases 194 ns after the data stop. Case ``static_after_lock``
       expected the static-input code where the silicon reports no signal, and the relock row
       never saw the detector.
     - medium
     - The plant's detector takes the assert and release levels and times measured at each
       corner (``model/plant.md``, Signal detect), so static data reads as no signal.
     - Cases ``static_input`` and ``static_after_lock``, which expect failure 7 (no signal); row
       ``relock_time`` (bench ``model``, every corner); the detector's tests in ``make
       test-model``.
   * - M11
     - ``slicer_hysteresis`` passes on the slicer alone (0.05 to 0.20 mV). Four extracted slicers
       behind the extracted chain, clocked at the lane's phases, moved d0's threshold by up to
       2.32 mV at ss against the 2 mV row. The neighbours' kickback through the limiter's output
       impedance sets it (1.61 mV from d1 alone), worst near the least eye of the specification.
     - high
     - The row reads the worst of a ck0 and a ck180 slicer behind the extracted limiter, with
       the three neighbours clocked at the lane's phases and duty, over prior levels of 30 to
       650 mV. The design needs less kick, for example neutralisation capacitors, drains
       equalised before reset, or a preamplifier.
     - Row ``slicer_hysteresis`` as locked. Not built yet, with the slicer among its
       neighbours, pending (``slicer_hysteresis_lane_context``).
   * - M12
     - The drawn slicer's pairs are interdigitated, not common centroid as the schematic says.
       The in_p and in_n centroids lie 1.7 um apart and the latch's 1.2 um apart. The input
       crossing loads in_p 0.2 fF more than in_n, a systematic threshold of about 0.45 mV, and q
       rises through two inverters but falls through one.
     - medium
     - Common-centroid placement or a true note in the schematic, a symmetric crossing, and a
       symmetric output stage or a note of its skew.
     - Not built yet, with the slicer among its neighbours (pending
       ``slicer_layout_symmetry``).
   * - M13
     - The ``bbpd_pattern`` windows hold d0, e0, d1 and e1 static, so no switch moves, and the
       row still read -0.018 % with every dummy removed. Votes that switch move the charge of a
       vote by up to 7.3 % against a held vote, although PRBS7 with mixed votes nets only
       +0.004 %.
     - medium
     - Windows that switch every period and votes derived from PRBS7, with the worst net step as
       the figure.
     - Row ``bbpd_pattern`` as locked. Not built yet, with the phase detector's pattern bench,
       pending (``bbpd_pattern_switching``).
   * - M14
     - The pending line on the slicer's decision in the lane (418 ps at ss against the plan's
       400 ps) is true, but the bbpd's capture is what binds. A d1 decision 450 ps after ck180
       still votes and one at 500 ps votes partly. A 10 mV input keeps 60 to 80 ps of that, and
       only inputs under about 3 mV lose the vote at ss, far below the lane's data.
     - low
     - The line is restated as the bbpd's capture deadline on the lane's clock.
     - Not built yet, with the slicer among its neighbours, pending
       (``slicer_decision_lane``).
   * - M15
     - The clock recovery's jitter parameters describe the wrong clock. Rx_Clock_Recovery_Rj
       declares about 2 ps that the IBIS rules count as part of GetWave's clock times, which are
       noiseless, while the bang-bang dither that they do carry (4.7 to 5.6 ps rms) is declared
       nowhere. Rx_DCD holds the offset loop's crossing shift, not the sampling clock's duty.
     - high
     - The ring's random jitter in the clock times (seeded) or as Rx_Rj, the dither as
       Rx_Clock_Recovery_Dj, the lock offset as Rx_Clock_Recovery_Mean, and Rx_DCD from the
       measured clock.
     - Not built yet, with the clock that a channel tool sees. Its figures stand pending under
       ``nitideye:spec:clock_dither`` and ``nitideye:spec:clock_quadrature``.
   * - M16
     - The jitter budget left out its largest terms: the dither (4.7 ps rms, more than all the
       random jitter), the clock's duty and quadrature error, the supply's share, and the slicer
       offset and hysteresis. The eye width and the jitter tolerance assumed an ideal clock.
     - high
     - Every term of the budget with its source, the clock's phase error from a mismatch run of
       ring and buffers, and the slicer offset as a bounded threshold.
     - The bounded threshold (``threshold_bound_mv``) and row ``ring_supply_jitter``, both from
       bench ``model`` (``doc/noise_jitter.md``). Not built yet: row ``clock_dither``, pending
       (``nitideye:spec:clock_dither``), with the ring's jitter from every source, and row
       ``clock_quadrature``, pending (``nitideye:spec:clock_quadrature``), with the clock's
       phase-error bench.
   * - M17
     - A BER "below 1e-50" was the model's floor. At tt 51 of 65 bathtub phases lay on it, and
       on the held-out sweep the BER stayed there while the eye fell from 709 to 101 mV.
     - medium
     - The BER at the clock recovery's lock point with the terms of M16, a floored figure
       printed as such, and the margin at 1e-12 first.
     - Stretch row ``ber`` (bench ``model``) prints the log10 BER at the eye centre without a
       floor, beside the eye's height and width at 1e-12 (``model/statistics.md``). The BER at
       the lock point is not built yet, with the clock that a channel tool sees (pending
       ``ber_lock_point``).
   * - M18
     - The AMI parameter ``corner`` is a List with default tt, so a tool's slow sweep pairs the
       slow termination with the tt plant, and the package's check takes the tt impulse at every
       corner (479.9 mV at ss against the lane's 552.7 mV). Ignore_Bits (200) suits a model
       started near lock, while the silicon needs about 33,000 bits from reset.
     - medium
     - ``corner`` as Format Corner tt ss ff, the check on each corner's own impulse, and the
       bits from reset stated in the package's README.
     - Not built yet, with the clock that a channel tool sees (pending ``ami_corner``).
   * - M19
     - The planted bbpd fault, aimed at ``lock_time``, reran the model bench at every corner and
       took most of the faults phase (591 s).
     - low
     - The fault is aimed at the ``bbpd`` bench through the held vote steps, which a swapped
       detector fails in seconds.
     - The fault ``bbpd_early_late_swapped`` with ``fails = "spec:bbpd_late_step"``; rows
       ``bbpd_late_step`` and ``bbpd_early_step`` (bench ``bbpd``).
   * - M20
     - The plots are older than the design. ``doc/eye_ss.png`` shows the eye from before the
       slicer repair, ``doc/train_tt.png`` shows no relock, and the layout line of the README's
       folder table names only the chain.
     - low
     - Each plot is redrawn on the design that the README quotes and names its run.
     - Not built yet, with the phase detector's patterns and the clock's phase error, from
       ``make eye CORNER=ss`` and ``make train CORNER=tt`` (pending ``plots_redrawn``).

Review of the plan revised for the link's evidence and the clock a channel tool sees
====================================================================================

The plan revised for the review above was read again against the specification, that review and
the locked limits. Each finding was fixed in the plan and the locked rows, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The release rows ended a 150 mVppd burst on an exact zero. Data drives the limiter input
       at 479 to 553 mVppd, and on an idle line the limiter's own offset stays as DC at the
       detector, while a 30 mVppd threshold is only 15 mV of DC. A detector that holds on after
       full-swing data or on that DC would pass, and the slicers' 1010 would keep LOCKED (R6).
     - high
     - The release is read after a 600 mVppd burst, the lane's level, on an idle line that
       carries 20 mV of DC at the limiter input, nominal and in mismatch.
     - Rows ``signal_detect_release`` and ``signal_detect_release_mismatch`` (bench
       ``signal_detect``, sd 1 us after the burst, 10 samples at ss and ff).
   * - R12
     - ``clock_quadrature`` referred to ck0 misses what the loop does. The edge clocks are
       centred on the crossings, so D1 sits off its eye centre by its own error less the mean of
       its edge clocks' errors. With -20 ps on ck90 and ck270 and +20 ps on ck180 the row passed
       while D1 sat 40 ps off, and a static offset narrows the eye by twice its size. The edge
       shift was counted once.
     - high
     - The row reads each data clock's offset from the midpoint of its edge clocks, at most
       13.3 ps (the 0.04 UI line counted twice), and every static term counts twice in the
       budget. Rx_DCD is half the ck0 to ck180 spacing error, and the common offset is declared
       as deterministic jitter.
     - Row ``clock_quadrature``, pending (``nitideye:spec:clock_quadrature``), built with the
       clock's phase-error bench, which also brings the budget's static terms. Rx_DCD is built
       with the clock that a channel tool sees.
   * - R13
     - A mode switch while locked counts errors on a clean link. With the link locked on PRBS31,
       the host writes check mode and the far end moves to PRBS7 a microsecond later. Every word
       before the checker locks miscompares, ERROR_COUNT reads about 750, only a write clears
       it, and the checker's lock cannot be seen.
     - high
     - In check mode the checker counts only while its own lock holds, STATUS shows that lock,
       and a mode write restarts its acquisition.
     - Case ``mode_switch_prbs31``: locked on PRBS31, switched to check mode and the far end to
       PRBS7, with ERROR_COUNT 0, no loss and the checker's lock in STATUS (row
       ``logic_bench``).
   * - R14
     - ``clock_quadrature`` at the lock codes cannot be measured, because benches share no
       results and every sample would rerun the characterisation and the logic, about
       12,000 CPU s for 30 samples. A settled ring needs 25 to 45 s a sample, and PRBS7 windows
       add 85 ns to the bbpd bench.
     - high
     - The clock bench finds its own codes within 2 % of 750 MHz, the samples run at ss and ff
       only, and the CPU table is rewritten with the new benches and a total.
     - Row ``clock_quadrature`` as locked (10 samples at ss and ff), pending
       (``nitideye:spec:clock_quadrature``), built with the clock's phase-error bench. The PRBS7
       windows are pending (``bbpd_pattern_switching``), and so are the CPU table's missed
       lines (``cpu_budget``).
   * - R15
     - ``ring_supply`` is a DC row that guards a jitter line up to 100 MHz. A regulator whose
       rejection ends at 10 MHz passes it, and the band from 10 to 100 MHz then sees the
       unregulated 2.3 % per 100 mV, about 2.9 ps.
     - high
     - The supply's jitter line comes from the rejection measured at each corner from 1 to
       100 MHz, and rows judge the simulated ring jitter and its supply share.
     - Row ``ring_supply_jitter`` (bench ``model``, through the regulator's rejection from 1 to
       100 MHz). Not built yet: row ``ring_jitter``, pending (``nitideye:spec:ring_jitter``),
       with the ring's jitter from every source, and row ``regulator_rejection``, pending
       (``nitideye:spec:regulator_rejection``), with the regulator's redesign for the whole
       temperature range.
