# Statistical eye and jitter tolerance

The statistical eye gives the BER of a slicer from the single-bit response at the limiter input (the plant's `pulse_mv`), with Gaussian noise referred to that node and a jitter budget on the sampling clock. It is the `StatisticalEyeModel` of the model library, and the `stat_eye` and `jtol` commands of `nitideye_model` and the AMI model all use it. The AMI model gives it the pulse of the equalised unit-step impulse times 0.5, because a tool's bits are ±0.5 of that pulse, so both see the same eye at the limiter input. The jitter tolerance closes the plant's own loop around sinusoidal jitter of the transmitter and reads the BER of the tracking errors off the statistical bathtub. The jitter transfer runs the same loop with a small sinusoid and gives the loop's error transfer, which the ring's jitter budget needs.

## Statistical eye

We write p for the pulse, linear between its samples and 0 outside them, T for the bit time and t_0 for the sampling instant of bit 0. With b_k = +1 or -1, equiprobable and independent, the slicer sees

x = b_0 p(t_0) + sum over k != 0 of b_k p(t_0 + k T) + n,

where n is Gaussian with the rms noise sigma. We call p_0 = p(t_0) the main cursor and I the ISI sum.

- ISI distribution. The two-point distributions of the cursors p(t_0 + k T) are convolved one at a time on a grid of bins of width max(P, S) / 1024, with P the largest pulse sample and S the sum of the ISI cursor magnitudes. Each bin keeps the weight, the mean and the variance of the levels that fall in it. A sparse distribution, such as a few cursors, keeps every level exactly, and the variance of a bin is added to the noise of that bin (s_i^2 = sigma^2 + var_i).
- BER at threshold v. The slicer errs when a +1 falls under v or a -1 above it, so
  BER_0(t_0, v) = 0.5 sum over bins i of w_i [Q((p_0 + I_i - v) / s_i) + Q((p_0 - I_i + v) / s_i)].
  At v = 0 this is the usual 0.5 [Q((p_0 + I)/sigma) + Q((p_0 - I)/sigma)] averaged over I. A main cursor alone gives Q(p_0 / sigma).
- Threshold bound. The slicer's static offset is of unknown sign and size up to b (`threshold_bound`, the raw offset at 3 sigma plus half the hysteresis, referred to the limiter input by the caller). It enters as a dual-Dirac threshold,
  BER_b(t_0, v) = 0.5 [BER_0(t_0, v + b) + BER_0(t_0, v - b)],
  and BER_b takes the place of BER_0 in everything below: the bathtub, the centre, the width, the height and the contour. Because BER_0 is even in v, the centre BER of a main cursor alone is 0.5 [Q((p_0 - b) / sigma) + Q((p_0 + b) / sigma)].
- Tails. Q is kept as ln Q(x), from erfc below x = 30 and from the asymptotic series of the Mills ratio (four terms) above it, so ln Q stays finite to the range of a double (ln Q(1e9) is about -5e17). Terms more than 120 nats under the largest term of a sum are dropped. A noise under 1e-9 of P is replaced by 1e-9 of P so that every tail stays finite.

## Jitter

We use the usual approximation that jitter moves the sampling instant against the whole data pattern, so every cursor moves together. The BER at phase phi is the jitter-free BER averaged over the sampling offset J,

BER(phi, v) = E[BER_0(phi + J, v)], with J = J_R + J_D + J_S independent,

where J_R is Gaussian with the rms `random_rms_ui`, J_D is dual-Dirac at +-`deterministic_pp_ui` / 2 with weight 0.5 each and J_S is the arcsine density of a sinusoid of peak-to-peak `sinusoidal_pp_ui`.

BER_0 is worked out on a phase grid of T / 512 (T / ceil(T / step) when the pulse step is finer, down to T / 4096). Between grid points we interpolate t = Q^-1(BER) linearly, because it is close to linear in phase and exact for a main cursor on a linear segment of the pulse. The three components are applied as averaging passes in ln BER:

| component | treatment |
|---|---|
| random | integral of the Gaussian density over the whole grid, in closed form on each piece |
| deterministic | -DJ/2 and +DJ/2, weight 0.5 each |
| sinusoidal | 256 nodes at A cos(pi (m + 0.5) / 256), equal weights |

## Deep tails

With a small noise the BER at the centre is set by the random jitter that reaches the eye walls, often 100 sigma_J away or more. The random pass therefore has no nodes and no cut-off. At a phase phi it works out

BER_R(phi) = integral of g(u) Q(t(phi + u)) du, with g the Gaussian density of rms sigma_J,

over the grid, where t is linear between grid points. The grid is cut into pieces on which ln Q(t) is replaced by a quadratic in u that is exact to within 1e-3 nats:

- For t >= 0 we write ln Q(t) = -t^2 / 2 + r(t), keep -t^2 / 2 exactly and take r as linear across the piece. Since 0 < r''(t) < min(0.37, 1 / t^2), a piece may span max(0.147, 0.089 t) in t, so a wall from t = 0 to 1000 needs 87 pieces.
- For t < 0 ln Q(t) itself is taken as linear. Its second derivative is under 2 / pi, so a piece spans 0.11 in t, and below t = -6 it bends by under 1e-7, so one piece reaches -6.
- Pieces are also cut at t = 0.

The integrand of a piece is then exp(E(u)) with E(u) = -a u^2 + c u + d, whose integral is a Gaussian mass. It is taken in logs from the point of the piece where E peaks. When that point lies inside the piece the mass comes from erf. When E falls away from one end e of the piece, the Mills ratio M(z) = Q(z) / phi(z) gives

ln (integral) = E(e) - 0.5 ln(2 a) + ln M(z_0) + ln(1 - exp(ln M(z_1) - ln M(z_0) - delta)),

with z_0 and z_1 the distances of the two ends from the peak of the quadratic, in units of 1 / sqrt(2 a), and delta = (z_1^2 - z_0^2) / 2. Every factor stays in logs, so the result holds at any depth. A piece is skipped when a bound on its share (the Gaussian density at its nearest point times its width, at most 1, times its largest Q) lies 120 nats under the exact share of the piece with the best bound.

The grid reaches z_R sigma_J beyond every phase that is read, where Q(z_R) = e^-120 BER_target and z_R is at least 16 (17.0 at 1e-12). The random pass leaves out the jitter beyond the grid, whose weight is under Q(z_R). At the centre it is under Q(z_R + 0.75 / sigma_J), because the grid ends lie at least 0.75 UI + z_R sigma_J away, while the walls of an eye, which cannot be open over a whole UI, lie within about 0.5 UI. The centre BER used for the height is worked out on the histograms within z_R sigma_J plus the DJ and SJ reach of the centre, so what it leaves out is under e^-120 BER_target and its comparison with the target is exact.

The ISI bins are the one approximation that remains at depth. A bin's levels are taken as a Gaussian of the bin's variance, which is right in mean and variance but not far out in the tail, so a BER that the noise alone sets hundreds of sigma deep moves when the bins are made finer. At tt with 0.645 mV of noise and no jitter, 4096 bins instead of 1024 move `ber_log10` from -27186 to -27344 (0.6 %). With the lane's jitter (2.83 ps RJ, 30 ps DJ) it stays at -2598.44 for 1024, 4096 and 16384 bins, because the walls that set it lie in the shallow part of the tails.

## Figures of the eye

| figure | definition |
|---|---|
| centre | middle of the phases under the target BER at threshold 0, found around the lowest BER within 0.5 UI of the main cursor peak, or that lowest point when the eye is closed at the target |
| `phase_ui`, `bathtub_log10` | `phase_points` + 1 phases from -0.5 to 0.5 UI against the centre, log10 BER at threshold 0 |
| `width_ui` | phases around the centre where the bathtub lies at or under the target, crossings interpolated in Q^-1, at most 1 UI |
| `height` | 2 v, where v > 0 is the threshold at which BER(centre, v) reaches the target |
| `ber_log10` | log10 BER at the centre, threshold 0, not floored |

We centre the eye on the opening rather than on the cursor peak because a pulse with a slow tail has its eye well after the peak, and a bathtub centred on the peak then loses one wall.

For noise alone the height is 2 (p_0 - sigma Q^-1(2 BER_target)), less the far tail Q((p_0 + v)/sigma), which is negligible. With Gaussian jitter alone on a pulse that opens the eye over exactly one UI, the width is 1 - 2 sigma_J Q^-1(2 BER_target), and a dual-Dirac DJ makes it 1 - DJ - 2 sigma_J Q^-1(4 BER_target).

A threshold bound b well above sigma acts on the height as DJ does on the width. Only the nearer of the two thresholds counts, with half the weight, so the noise-only height becomes 2 (p_0 - b - sigma Q^-1(4 BER_target)). That is 2 b less than without the bound, short by 2 sigma (Q^-1(2 BER_target) - Q^-1(4 BER_target)), which is 0.23 sigma at 1e-12.

`pulse_from_impulse` turns an impulse response h (in 1/s, on a grid of step dt) into the pulse of one bit, p[n] = dt sum over j of w_j h[n - j], with w_j = 1 for the whole steps of one bit time and the fraction of the last step as its weight.

## Sinusoidal jitter of the transmitter

The plant can move its TX bits by a sinusoid. Bit k then starts at

t_k = k T_d + A T sin(2 pi f t_k + theta),

with A in UI peak of the nominal bit time. The equation is solved for every bit by Newton steps, which converge because the slope 2 pi f A T must stay under 1 (a larger slope would reorder the bits and is refused). The jitter is off by default, and then t_k = k T_d and the front end runs exactly as before. It can be set only before the first word.

## Jitter tolerance

The loop is the plant itself (ring, slicers, Alexander detector and its proportional path) with the integral path of the logic mirrored in C++:

- Votes. Each clk_div4 edge counts the pairs (dout[i-1], eout[i-1], dout[i]) of the group it receives, the previous group's last bits standing in for i = 0, +1 late and -1 early.
- Accumulator. 14 bits, saturating at -8192 and 8191, cleared at the start.
- Fine code. Registered one edge after the accumulator, base + floor(accumulator / 64), clamped to 0..255, starting at the base code.
- Gearbox. A word reaches the integral path on the rising edge after the falling edge that captures it. A word launched after the falling edge (`word_launch_ps` modulo the period over half the period) is captured one period later, as in the logic bench.

A run starts at the given band and fine codes with the start phase at 0, PRBS7 seed 0x7f, no frequency offset and theta = 0. The first 8192 bits settle the loop, and the next 16384 bits (`--bits`) are counted. The tracking error of a counted data sample at time t is

e = (t - t_k - c) / T_d,

with c the plant's eye centre after the start of a bit. The first counted sample belongs to the bit whose jittered centre lies nearest, and every later sample to the bit after, so a slip counts as errors.

The BER at an amplitude is the mean of the statistical bathtub (noise, RJ, DJ and the threshold bound, no SJ) over the counted errors, read at phi_L + e. The lock point phi_L places c on the bathtub's axis. It is the transition centre of the limiter-input pulse, the same construction as c without the output pole and delay, less the centre of the statistical eye.

The search for one frequency runs as follows:

1. The largest amplitude, 20 UIpp, is tried first. If it passes, the tolerance is 20 UIpp and `jtol_capped` is 1.
2. If 0.02 UIpp fails, the tolerance is 0.
3. Otherwise 9 bisections of ln A between the two bounds follow, and the tolerance is the largest passing amplitude. One step of the result is a factor of 1.35 %.

An amplitude with 2 pi f A T at or above 1 fails without a run. A run also ends as soon as its errors so far exceed the target BER times the count, which does not change the verdict.

Far above the loop bandwidth the recovered clock cannot follow the sinusoid, so the tracking error is the sinusoid itself and the tolerance approaches the largest sinusoidal jitter that the statistical eye takes at the lock point. The measured figure lies somewhat under it, because the jittered edges weaken the detector's gain and the loop wanders more than without jitter. Near the corner of the slew-limited proportional path, f_c = S / (2 pi A T) with S the mean magnitude of the late and early steps times the transition density, the loop lags the jitter by about a quarter period and the tolerance can fall under its value at higher frequencies.

## Jitter transfer

The error transfer E(f) is the share of the data's jitter at frequency f that the recovered clock does not follow. With x_d the data's jitter and x_c the clock's, E = (x_d - x_c) / x_d, so |E| is 1 when the clock holds still and 0 when it tracks exactly. Jitter of the ring, which the loop corrects like data jitter of the opposite sign, reaches the samples through the same E.

The loop and its start are those of the jitter tolerance, with one sinusoid of `--uipp` (0.01 UIpp unless given) on the TX bits. That amplitude lies well under the loop's own dither, so the bang-bang detector works on its linearised gain, as it does for the ring's small random walk. The large-amplitude corner that the jitter tolerance shows is the slew limit of the proportional path and is far lower.

For each frequency:

1. The first 8192 bits settle the loop.
2. The counted bits are the smallest whole number of modulation periods that holds at least `--bits` bits (32768 unless given), rounded to the nearest bit.
3. The negated tracking errors -e_k of the counted bits k are fitted by least squares with a sin(2 pi f k T + phi) + c + d (k - k_m), where k_m is the middle of the count. The trend d keeps a slow wander of the integral path out of the tone.
4. |E| is a over the injected peak amplitude, and the phase is phi.

The dither is not correlated with the sinusoid, so it averages out of a and phi over the count. It still leaves a floor of a few hundredths in |E| where the loop tracks well, which errs on the high side. A ring that no vote and no fine code can move gives |E| = 1 and a phase of 0 exactly, which is the test case `plant_fixed_ring.txt`.

The default frequencies run from 0.3 to 200 MHz, about a factor 1.4 apart from 1 MHz on, because the tt test plant (`plant_tt.txt`) has peaks of |E| narrower than a factor 1.5 in frequency. At the defaults the command steps about 0.74 million bits. A frequency must be positive, under half the bit rate, and of a period shorter than 1e7 bits, and the list must increase.

## Commands

`nitideye_model stat_eye` takes the plant file's `pulse_mv`, `pulse_step_ps` and `bit_time_ps`, the noise in mV rms at the limiter input, RJ (rms) and DJ (peak to peak) in ps, and the threshold bound `--threshold_mv` in mV at the limiter input (0 unless given, and refused when negative). It exits 0 with its figures, 1 on a bad input and 2 on a bad command line, as `agreement` does.

| figure | meaning |
|---|---|
| `stat_eye_height_mv` | height at the target BER (`--ber`, 1e-12 unless given) |
| `stat_eye_width_ui` | width at the target BER |
| `ber_log10` | log10 BER at the centre, printed to six significant digits and never floored |
| `centre_ps` | eye centre after the start edge of the TX bit, on the same axis as `pulse_start_ps` |

`--bathtub FILE` writes `phase_ui,ber_log10` rows, and `--contour FILE` writes `phase_ui,level_mv,ber_log10` rows over the bathtub phases and 81 thresholds across 1.1 times the largest signal at the centre. Both files write a log10 BER under -50 as -50, which keeps the plots on a readable scale, so the centre of a deep eye reads -50 there and only `ber_log10` gives its depth.

`nitideye_model jtol` takes the same options and the lock codes `--band` and `--fine`, with `--mhz` a list of frequencies. For one frequency it prints `jtol_uipp` and `jtol_capped`, for several `jtol_<i>_mhz` and `jtol_<i>_uipp` with i from 0, and `--table FILE` writes `mhz,uipp,capped` rows.

`nitideye_model jitter_transfer --plant F --band B --fine F` takes `--mhz` (the default list unless given), `--uipp` (0.01), `--bits` (32768) and `--table FILE`. It exits 0, 1 or 2 as the other commands do.

| figure | meaning |
|---|---|
| `transfer_<i>_mhz` | frequency i, from 0 |
| `transfer_<i>_magnitude` | \|E\| at that frequency |
| `transfer_<i>_phase_deg` | phase of E in degrees, positive when the error leads the data's jitter |
| `transfer_points` | frequencies measured |
| `transfer_bits` | bits stepped over every frequency, settling included |

`--table FILE` writes `mhz,magnitude,phase_deg,bits` rows, one a frequency, with the counted bits of each. The model bench writes it as `jitter_transfer.csv`, and `scripts/ring_jitter.py` reads it.
