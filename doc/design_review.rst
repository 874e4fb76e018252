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
       samples, which also prints A_chain. T_DC is printed by ``benches/amp_loopgain.sp``.
   * - 2
     - With PRBS7 present the limiter saturates, so the averaging loop corrects the duty cycle
       of the limited output, not its threshold. A 10 mV integrator offset moves each edge by
       about 0.045 UI, and a residual bench run with data reads the 64/63 imbalance as about 7 mV.
     - medium
     - The edge shift is a line of the eye-width budget (at most 0.04 UI), taken from
       ``AMI_GetWave``. The residual bench holds both inputs at the TX common mode with no data.
     - Row ``eye_width`` on the lane at ss. The model's edge-shift figure is not built yet.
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
     - The lane script's own search measures the next band up and keeps the nearer one. The
       logic bench case against the plant is not built yet.
   * - 6
     - The PRBS7 checker locks on a static input. A reset while the far TX holds 0 gives all-zero
       data, which b[n-7] xor b[n-6] predicts without error, so lock asserts and never re-acquires.
     - high
     - Seed only from a nonzero state, and lock after error-free words that each hold a
       transition. Lock also needs vote activity above a floor, so a static input ends in a
       failure code.
     - Logic bench case with a static-zero input. The logic and its bench are not built yet.
   * - 7
     - Routh-Hurwitz shows stability, not margin. K/(s(1+s/p)^2) with the averaging poles at 1.5
       times crossover passes with 22.6 degrees of phase margin and 8 dB of peaking.
     - medium
     - The phase margin is computed from the open-loop gain at crossover at each corner, and
       both averaging poles sit at four or more times the crossover of the highest-gain corner
       (about 62 degrees).
     - ``doc/offset_loop.md`` from the amplifier benches at each corner (schematic). The model
       bench that prints it at every corner is not built yet.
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
     - Row ``lock_time`` (model), not built yet. The lane script's own code search uses the same
       sequence on the transistor ring.
   * - 10
     - The planted termination slip is barely caught: a leg that leaves out its heads fails
       ``return_loss`` only at ss by 0.9 dB with three segments, and never with four.
     - medium
     - The planted slip sizes each leg for the differential 100 ohm. The termination target is
       100 ohm +18 %/-16 % with return loss of 21 dB or more.
     - ``[[fault]]`` with ``fails = "spec:return_loss"`` in ``signoff/nitideye.toml``; row
       ``return_loss`` at every corner.
