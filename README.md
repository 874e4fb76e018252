# nitideye

nitideye is a 1.5 Gb/s NRZ receiver slice for chiplets on an organic package. It is SKY130 IP for a
1.8 V supply (±5 %) over a junction range of -40 to 125 °C. The slice takes scrambled data from the
package bump through a 100 Ω res_high_po termination, one CML CTLE stage and a resistor-loaded CML
limiter into four StrongARM slicers, which sample data and edge at half rate. A four-stage ring at
750 MHz, tuned by a band DAC, a fine DAC and the proportional current of an Alexander bang-bang
phase detector, recovers the clock. Two 1:4 latch deserialisers deliver 8 data and 8 edge bits at
187.5 MHz to the logic. Continuous offset cancellation closes a loop around the amplifier chain: an
RC network averages the limiter output into an integrator on cap_mim_m3_1, and a buffer and an
injector feed the correction back into the CTLE loads.

```
bench TX 50 ohm/side, 800 mVppd, 100 ps edges
  -> pad 200 fF -> 25 mm route with bumps (channel/channel.spice) -> pad 200 fF
  -> termination -> ctle -> limiter -+-> strongarm x4 (ck0 D0, ck90 E0, ck180 D1, ck270 E1)
        ^ offset_injector            |      -> deserializer even, odd -> dout[7:0] eout[7:0] @ clk_div4
        offset_buffer <- offset_integrator <-+
  ring (4 x ring_stage) <- band_dac + fine_dac + bbpd -> clock_buffer x4 -> ck0..ck270 -> divider
```

## Results

Every figure below comes from transistors (schematic netlists with junction areas and estimated
wire loads, no extracted layout yet). The lane figures are from `make lane CORNER=tt`
(`signoff sim signoff/nitideye.toml lane --corner tt`), which sends 184 bits of PRBS7 and compares
127 of them. A run this short proves no low error rate. In the full `signoff run` of CI the same
lane also closed at ss and ff with 0 errors in 127 bits, with an inner eye of 1280 mVppd and
0.98 UI at ss and 938 mVppd and 1.0 UI at ff.

| figure | value | limit | run |
|---|---|---|---|
| bit errors at tt | 0 of 127 compared | 0 of at least 127 | `make lane CORNER=tt` |
| inner eye at the slicer input, tt | 1104 mVppd, 0.98 UI | (160 mVppd, 0.5 UI at ss) | `make lane CORNER=tt` |
| sampling phase at the first compared bit | -0.044 UI from the eye centre | within 0.1 UI | `make lane CORNER=tt` |
| energy at tt, whole slice supply | 7.66 pJ/bit (11.5 mW) | 28 pJ/bit | `make lane CORNER=tt` |
| ring codes found by the lane's own search, tt | band 11, fine 109, 750.17 MHz | | `make lane CORNER=tt` |
| CPU time of the lane at tt, one thread | 273 s and 320 s in two runs alone; 314 s and 340 s in two full `signoff run`s, where every bench shares the machine | 300 s (not met reliably, on `signoff/pending`) | `make lane CORNER=tt`, `signoff run` |
| differential return loss, 10 to 750 MHz | 31.3 dB (tt), 22.2 dB (ss), 22.6 dB (ff) | 12 dB | bench `rl`, `signoff run` |
| residual offset after the loop settles | at most 0.48 mV over 10 mismatch samples, tt | 5 mV | bench `amp`, `signoff run` |
| fine margin of the best ring band | at least 10.0 % (ss, -40 °C) over every corner at -40 and 125 °C | 3 % | bench `ring`, `signoff run` |

From the block benches on the schematic at tt, ss and ff, the CTLE peaks 4.4 to 5.6 dB at
750 MHz (`benches/amp_ac.sp`), and the offset loop crosses over between 13.8 and 38.1 kHz with at
least 83.6° of phase margin (`benches/amp_loopgain.sp`, written up in `doc/offset_loop.md`). The
channel model loses 5.0 dB at 750 MHz (`channel/fit.py`, `doc/channel_loss.png`). The eye at the
slicer input at tt, from the `make lane CORNER=tt` run above, is in `doc/eye_tt.png`.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on `signoff/pending`, the list of rows and parts not met or not built yet.

Besides `signoff`, the build uses ngspice 45, xschem, g++ (C++17), GNU make, Tcl 8.6, Python 3.11
with a venv (scikit-rf, numpy, scipy, matplotlib from PyPI, pinned in `requirements.txt`) and the
SKY130 kit (sky130A) in `$PDK_ROOT`.

## Commands

| command | what it does |
|---|---|
| `make lane` | builds every netlist and binary, then runs the lane at `CORNER=tt` (or `ss`, `ff`) through `signoff sim` |
| `make test` | the measurement library's tests, the channel check, and `signoff run` on each configuration in `signoff/` |

Both install what they need on first use. `.ci/run` calls `make setup` and `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a block |
| `spice/` | hand-written levels above the leaves: amp_chain, ring, front_end, sampler, rx_slice |
| `benches/` | ngspice benches of the blocks |
| `channel/` | the channel fit (`fit.py`) and its generated ladder |
| `model/` | the C++ library (measurement code so far) |
| `scripts/` | the lane script and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review, design notes, offset loop analysis and plots |
