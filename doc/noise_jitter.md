# Noise and jitter budget

The model's bit error ratio and jitter tolerance rest on one Gaussian noise figure, one random jitter figure, the transmitter's deterministic jitter and a bounded slicer threshold. The noise is referred to the limiter input, the node of the plant's pulse response (`pulse_mv`), and is simulated at each corner. The ring's random jitter and its supply share are simulated at each corner on the ring on its regulator and taken behind the clock recovery's error transfer, which is measured on the plant. The slicer's own noise, its offset and hysteresis, and the bench transmitter's jitter are stated. Every figure below was printed by the model bench of the clean-clone CI run of commit 7d61a03 (`.ci/run`, which calls `signoff run signoff/nitideye.toml`, bench `model`), with the extracted amp_chain and strongarm (capacitance only) and the other cells as schematics.

## Budget

| term | tt | ss | ff | source | printed by |
|---|---|---|---|---|---|
| chain noise at the slicer input, 100 kHz to 10 GHz (`noise_slicer_input_mv`) | 1.538 mV | 1.919 mV | 1.328 mV | simulated, `.noise` in the model bench | CI run of 7d61a03, `model` |
| limiter small-signal gain at 750 MHz (`limiter_gain`) | 2.844 | 3.062 | 2.691 | simulated, `.ac` in the same session | CI run of 7d61a03, `model` |
| chain noise referred to the limiter input (`noise_chain_mv`) | 0.541 mV | 0.627 mV | 0.494 mV | simulated, the two lines above | CI run of 7d61a03, `model` |
| slicer input noise, 1 mV rms at the slicer input referred to the limiter input (`noise_slicer_mv`) | 0.352 mV | 0.327 mV | 0.372 mV | stated, see "Noise" | CI run of 7d61a03, `model` |
| total noise at the limiter input (`noise_mv`) | 0.645 mV | 0.707 mV | 0.618 mV | root-sum-square of the two terms | CI run of 7d61a03, `model` |
| ring random jitter from its device noise, behind the loop (`ring_rj_ps`) | 2.118 ps rms | 2.483 ps rms | 1.747 ps rms | simulated, seeded transient of the ring in the model bench, see "Jitter" | CI run of 7d61a03, `model` |
| ring jitter from 2 mV rms of supply noise, behind the loop (`ring_supply_jitter_ps`) | 0.420 ps rms | 0.400 ps rms | 0.545 ps rms | simulated, supply sensitivity of the ring and the regulator's rejection in the model bench, see "Jitter" | CI run of 7d61a03, `model` |
| ring jitter at the sampling clock (`rj_ring_ps`) | 2.159 ps rms | 2.515 ps rms | 1.830 ps rms | root-sum-square of the two ring terms | CI run of 7d61a03, `model` |
| TX random jitter (`rj_tx_ps`) | 2.0 ps rms | 2.0 ps rms | 2.0 ps rms | stated for the bench TX | CI run of 7d61a03, `model` |
| total random jitter (`rj_ps`) | 2.94 ps rms | 3.21 ps rms | 2.71 ps rms | root-sum-square, 0.0044, 0.0048 and 0.0041 UI | CI run of 7d61a03, `model` |
| TX deterministic jitter, dual-Dirac (`dj_ps`) | 30 ps pp | 30 ps pp | 30 ps pp | stated for the bench TX, 0.045 UI | CI run of 7d61a03, `model` |
| slicer threshold bound at the limiter input (`threshold_bound_mv`) | 8.391 mV | 6.441 mV | 8.865 mV | stated offset and hysteresis over the simulated `limiter_gain`, see "Jitter" | CI run of 7d61a03, `model` |

The device share misses its row at tt and ss (`ring_jitter`, at most 2 ps rms) and stands in `signoff/pending`; the supply share meets its row at every corner (`ring_supply_jitter`, at most 1 ps rms).

As a check the bench also prints ngspice's integral at the limiter input itself (`noise_ctle_mv`: 0.549, 0.654 and 0.491 mV at tt, ss and ff). It agrees with the referred chain noise within 1.6, 4.3 and 0.5 %, because the referral takes the limiter's gain at 750 MHz alone.

## Noise

The `.noise` analysis runs in the same ngspice session as the limiter's DC transfer curve, so the netlist is loaded once, and its time is part of `cpu_limiter_dc_seconds`. The circuit is:

- the bench TX and the channel as a 50 Ω source a side (a matched passive source, whose noise is the thermal noise of its real impedance at the corner's temperature),
- the 200 fF pad capacitance at each input, then the termination,
- the extracted amp_chain with the bias block and the offset buffer,
- the four StrongARM slicers on the limiter output, held in reset, as the load.

The offset integrator's outputs are held by sources at the operating point of the front-end run, as for the limiter curve, so the offset loop is open. The lane starts its integrator from the same point. The closed loop would only remove noise below its corner (its crossover is at most 33.2 kHz in "Offset loop"), well under the 100 kHz start of the band.

We integrate the noise at the slicer input and refer it back through the limiter's small-signal gain at 750 MHz, the Nyquist frequency. Integrating at the limiter input directly would leave out the limiter's own noise and the slicers' load on it.

The band ends at 10 GHz, about the noise bandwidth, 1/(2T), of a StrongARM aperture of some 50 ps. In the spectra that the single-bench runs wrote (`noise_spectrum.txt`), the density at the slicer input there has fallen 11 to 14 dB below its value at 1 GHz. Below 1 MHz lies 2 to 3 % of the noise power, and between 1 and 10 GHz about half. The spectrum is written to `noise_spectrum.txt` in the run folder and integrated by `scripts/noise_budget.py` as a power law between points. The bench fails when that integral and ngspice's own total differ by more than 2 %.

The slicer's own input noise is stated as 1 mV rms at the slicer input and referred through the same gain. That is about twice the kT/C noise of a 20 fF integrating node (0.45 mV rms at 25 °C), to cover the input pair's noise while it integrates. It is not simulated, because a transient noise estimate of the latch needs many seeded decisions at each corner.

Static offsets are not part of the noise. The offset loop leaves at most 0.45 mV at the chain input in the CI run's 10 samples at tt (1.79 mV at ss in "Mismatch sweep of the amplifier chain"), and the raw slicer offset (sigma 6.24 and 7.62 mV at the slicer input at ss and ff in that sweep, about 2 to 3 mV at the limiter input) is a shift of the threshold, not a Gaussian term. It enters the estimates as the bounded threshold of "Jitter".

## Jitter

The ring's random jitter is simulated at every corner in the model bench (`scripts/ring_jitter.tcl` and `scripts/ring_jitter.py`), on the light fixture of ring, regulator, clock buffers and slicers at the calibrated band and fine 128:

- A `.noise` run of the ring with every stage's inputs and outputs held at the crossing level, where a stage's output needs no current, gives the short-circuit noise current of one stage's outputs at 750 MHz (`ring_noise_density`, 2.5 to 3.3 pA/√Hz). The stages' start net is held high, as in a running ring.
- Each ring node then carries a Gaussian current from a seeded PWL of its own, white up to its 58.2 ps step and sized from that density, at twice its amplitude so that the simulator's own timing error stays well below the noisy window's. A second transient with no noise and vdd 50 mV higher gives the ring's supply sensitivity (`supply_sensitivity_pct`).
- The period jitter of the ring's taps over 48 periods, less the noiseless window's and halved, gives the diffusion constant D = σ_T² / T of the free ring (`ring_period_jitter_fs`, `ring_diffusion_s`).
- The loop's error transfer |E(f)| is measured on the plant with the logic's integral path at the lock codes (`nitideye_model jitter_transfer`, 0.01 UIpp of sinusoidal jitter at 18 frequencies from 0.3 to 200 MHz, demodulated over a whole number of periods, `model/statistics.md`). The ring's timing noise behind the loop is the integral of D / (2π² f²) |E(f)|², with |E| taken proportional to f below the table and held above it. The transfer reaches 0.707 near 40 and 46 MHz at tt and ff, far above the 2 MHz corner of the large-signal tolerance, because a bang-bang loop tracks jitter below its own dither with a high gain. At ss its corner is far lower (`loop_bandwidth_mhz` 2.8), and the ss ring jitter is the largest although its period jitter is the smallest (718 fs against 1408 and 1202 fs at tt and ff, `ring_period_jitter_fs`).
- The supply share takes 2 mV rms of white noise up to 100 MHz on vdd, through the regulator's transfer from vdd to vring (an `.ac` run at the noise deck's operating point, 29.5, 28.6 and 29.7 dB of rejection at 1 MHz and 12.7, 10.9 and 13.8 dB at 100 MHz at tt, ss and ff, `psrr_1mhz_db` and `psrr_100mhz_db`), the ring's supply sensitivity on the regulator (0.106, 0.038 and 0.206 % per 100 mV of vdd, `supply_sensitivity_pct`) and the same |E(f)|².

The bench TX in the lane is an ideal PWL source with 100 ps edges, so it has no jitter. For the estimates it stands for a transmitter that the slice must receive from: 2 ps rms of random jitter, stated, and 30 ps pp of deterministic jitter from duty cycle and supply, stated. Intersymbol interference is excluded from the DJ, because the plant's pulse response carries the channel and the chain. The random terms are combined root-sum-square.

The slicer's raw offset (3σ of "Mismatch sweep of the amplifier chain", the larger of ss and ff at tt) and half of the 2 mV bound of row `slicer_hysteresis`, referred to the limiter input through `limiter_gain`, enter the statistical eye as a bounded threshold (`threshold_bound_mv`, 8.4, 6.4 and 8.9 mV at tt, ss and ff), not as Gaussian noise.

## Estimates

`nitideye_model stat_eye` builds the statistical eye from the corner's `plant.txt` with the noise, the random and deterministic jitter and the threshold bound of the budget, and the bench prints its height and width at 1e-12 and the log10 BER at the eye centre. `nitideye_model jtol` runs the plant's loop with a C++ copy of the logic's integral path (`rtl/cdr_integral.sv`), started from the lock codes of the +300 ppm run, and searches the largest sinusoidal TX jitter at 10 MHz that keeps the BER at 1e-12. The figures below were printed by the same CI run of 7d61a03 (bench `model`).

| estimate | tt | ss | ff | limit |
|---|---|---|---|---|
| statistical eye height at 1e-12 (`stat_eye_height_mv`) | 433.9 mV | 510.0 mV | 367.3 mV | |
| statistical eye width at 1e-12 (`stat_eye_width_ui`) | 0.874 UI | 0.862 UI | 0.882 UI | |
| log10 BER at the centre (`ber_log10`) | -2371.9 | -1969.6 | -2820.5 | at most -12 |
| jitter tolerance at 10 MHz (`jtol_10mhz_uipp`) | 0.734 UIpp | 0.744 UIpp | 0.734 UIpp | at least 0.3 UIpp |

The BER is an estimate of the model with the terms of the budget, Gaussian noise and random jitter, dual-Dirac deterministic jitter and a bounded threshold, and not a measurement. The model integrates the Gaussians in logarithms and prints the BER without a floor (`model/statistics.md`). It lands a thousand decades and more below the limit because the noise is several hundred times smaller than the main cursor, so the figure says more about the Gaussian assumptions than about the silicon. No transistor run proves a low error rate, because each lane compares 127 bits and the lane's devices are silent in its transient.

The height is at the limiter input, so it is not comparable with the lane's eye at the slicer input, which the limiter has amplified and clipped. The search for the tolerance moves in steps of 1.35 %, so ss lies one step above tt and ff.

The sweep from 100 kHz to 100 MHz at ss (`make jtol CORNER=ss`, in the document "Jitter tolerance at ss", run outside CI with the earlier stated 2.83 ps rms of random jitter) falls as 1/f below about 2 MHz and stays near 0.7 UIpp above it, so the loop tracks large jitter like a first-order loop of about 2 MHz. The ring's jitter is taken behind the small-signal error transfer of "Jitter", not behind that corner.

The estimate leaves out crosstalk, supply noise on the chain and the transmitter, and the limiter's nonlinearity, which a statistical eye that is linear on the pulse at the limiter input cannot carry.

## In the IBIS-AMI package

The package hands a channel tool the same budget, referred to the limiter input, the node that `AMI_Init` and `AMI_GetWave` return. `scripts/ami_file.tcl` writes each term into `ibis/nitideye_rx.ami` as an IBIS reserved parameter with one value a corner (Format Corner, typ, slow, fast) from the sign-off run's figures:

| reserved parameter | value | from |
|---|---|---|
| `Rx_GaussianNoise` | `noise_mv`, in V rms | the `model` bench |
| `Rx_Clock_Recovery_Rj` | `rj_ring_ps`, in s rms | the ring's simulated jitter behind the loop, device and supply shares root-sum-square, printed by the `model` bench |
| `Rx_Receiver_Sensitivity` | 3 sigma of the raw slicer offset plus half the slicer hysteresis, over `limiter_gain`, in V | "Mismatch sweep of the amplifier chain" and the `amp` bench |
| `Rx_DCD` | `edge_shift_ui` times the bit time, in s | the `model` bench |

The transmitter's RJ and DJ are not the receiver's and are left to the tool's transmitter model. The Out eye of `AMI_Init` is the model's own estimate with the In parameters `noise_mv`, `rj_ps` and `dj_ps`, so a tool that adds the reserved terms itself should build its eye from the returned impulse.
