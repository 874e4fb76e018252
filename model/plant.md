# Plant and AMI model

The plant is the slice as the logic sees it: the transmitter and channel, the front end, four slicers, the Alexander detector, the ring and the deserialiser. Its parameters come from block simulations at one corner (the plant parameter file). The logic's cocotb bench drives it through the C interface in `plant_c.h`, one `clk_div4` period a call, and the IBIS-AMI entry points in `ami.hpp` run the same front end on an EDA tool's waveforms. Both are built into `build/lib/libnitideye_plant.so` by `make plant-lib`.

## Plant equations

We write T for `bit_time_ps` and T_d = T / (1 + ppm * 1e-6) for the bit time of the data.

- Transmitter. Bit k starts at t_k = k T_d and has the level b_k = +1 or -1 (PRBS7, seed 0x7f unless another is given, or PRBS31). With `static_data` set every later bit is -1, and with `zero_input` set it is 0. Sinusoidal jitter, off unless set before the first word, moves the start of bit k to t_k = k T_d + A T sin(2 pi f t_k + theta), with A in UI peak (`model/statistics.md`).
- Front end. The limiter input is x(t) = sum_k b_k p(t - t_k) + o(t), where p is `pulse_mv`, linear between its samples and 0 outside them, and o is the offset that the offset loop injects.
- Offset loop. The integrator averages the slicer input z through a pole at `offset_average_hz` into u, and o' = -clamp(k u, -r, r) with k = 2 pi `offset_corner_hz` / G, where G is the slope of the limiter curve at 0 and r is `offset_drift_mv_per_us`. o is held within ±`offset_range_mv` and starts at 0, the loop's state on the idle line. With data the averaged output is small and the loop is linear, so it closes with the measured small-signal corner behind the limiter's own gain with data. A static input saturates the average, and the integrator then slews at r against the input. Zero input is nulled with the small-signal corner.
- Limiter. y = curve(x), linear between the points of `limiter_in_mv` and `limiter_out_mv` and clamped beyond the ends. The output node is z' = (y - z) / tau with tau = 1 / (2 pi `limiter_pole_hz`), and the slicers see z(t - `limiter_delay_ps`).
- Slicers. A sample reads 1 when the slicer input is above the offset of its slicer, which is 0 unless set.
- Ring. f = F[band] R(fine) (1 + s) `ring_scale`, where F is `ring_band_mhz` and s is the step of the vote in force: `ring_vote_late_pct` / 100 for a late vote, `ring_vote_early_pct` / 100 for an early one and 0 without a vote. The two steps are the settled changes that the lane's calibration measures with held votes, and they need not be equal. R is linear between the codes of the fine table and extended along its end segments beyond them. Samples follow each other a quarter ring period apart in the order D0 E0 D1 E1, so the data samples are one bit apart.
- Detector. At data sample D_m the vote on D_(m-1), E_(m-1), D_m is decided. It is in force from D_(m+1) to D_(m+2), that is one bit after the decision for one bit, and only while `cdr_en` is set.
- Deserialiser. A word is 16 samples. dout[i] is the i-th data sample in time and eout[i] the edge sample that follows it, so eout[7] lies between dout[7] and the next word's dout[0]. The period returned is the sum of the 16 sample intervals at the codes of that call.

The pole is stepped on a grid of T / 32 with the discretisation that is exact for an input linear between grid points:

z[n+1] = a z[n] + y[n+1] - a y[n] - (1 - a)(tau / h)(y[n+1] - y[n]), with a = exp(-h / tau) and h = T / 32.

The slicer input between grid points is interpolated linearly.

## Phase and time

The eye centre of bit k lies at t_k + c. We take c from the pulse as the slicer sees it, p after the output pole: a lone rising transition, the sum of p(t - jT) over j >= 0 less the sum of p(t + jT) over j >= 1, crosses 0 at its last rising crossing before the peak of p, and c is half a bit after that crossing, plus `limiter_delay_ps`. This is where the Alexander detector holds its data samples, so the phase reads about 0 in lock. The static curve is left out of c because it is odd and keeps the crossings where they are. `nitideye_plant_phase_ui` returns the phase of the next ck0 sample (the first data sample of the next word), (t - t_k - c) / T_d folded into [-0.5, 0.5). The first sample of the first word is placed at `start_phase_ui`, which can be set only before the first call for a word.

Enough bits are sent before the first sample that the pulse history is whole and the pole has settled from its starting value. Plant time 0 is the first sample of the first word.

`word_launch_ps` is returned modulo 8 T, the nominal `clk_div4` period, into [0, 8 T).

## Settings

The bench changes the plant with `nitideye_plant_set` (`Plant.set` in `tb/plant.py`). Every option but `start_phase_ui` can be set at any time. An option of the transmitter acts from the next bit that the TX generates, and the others act from the next word. A value outside the range in the table is refused with a message and changes nothing. With no option set the plant is the one of the parameter file.

| option | value | effect |
|---|---|---|
| `payload` | 7 or 31 | PRBS7, or PRBS31 (x^31 + x^28 + 1, seed 0x7fffffff), both in the bit order of `prbs.hpp`. The default is 7 |
| `static_data` | 0 or 1 | every bit is -1 while set |
| `zero_input` | 0 or 1 | every bit is 0, both legs at the common mode, while set. It takes precedence over `static_data` |
| `inject_errors` | whole number, 0 to 2^53 | the next N words that may carry an error each get one. A new count replaces what is left |
| `error_burst` | whole number, 0 to 2^53 | over the next N words, dout and eout are inverted in five of every eight. A new count replaces what is left and starts a new group of eight |
| `ring_stop_us` | finite, above 0 | the ring stops for ceil(value / 8 T) calls from the next one |
| `ring_scale` | finite, 0 or above | every ring frequency is scaled, and 0 stops the ring until another scale is set |
| `slicer_offset_d0_mv`, `slicer_offset_e0_mv`, `slicer_offset_d1_mv`, `slicer_offset_e1_mv` | finite | offset of the slicer, referred to its input (the limiter output) |
| `sd_latched` | 0 or 1 | the signal detect reads asserted while set |
| `start_phase_ui` | finite | phase of the first sample, before the first call for a word only |

The PRBS7 and PRBS31 generators both advance on every bit, whatever the payload. A change of payload, or the release of static data or zero input, therefore continues each sequence where it would have been had it been sent all along. Bits already generated are sent as they were, so the data at the slicers change within about two bits of the setting.

Data samples 0, 2, 4 and 6 of a word are taken by D0 and samples 1, 3, 5 and 7 by D1. The edge sample after data sample i is taken by E0 for an even i and by E1 for an odd one.

An injected error flips bit 3 of dout after the vote on that sample has been taken, so the clock recovery runs exactly as it would without it. After a flip the next 7 words carry none, so two errors never fall into consecutive 16-bit words of the logic. The spacing holds across a new count, and a count of 0 cancels the errors left. Only words that the plant produces are counted.

An error burst inverts both dout and eout of a word after its votes, so the bits within the word vote as they would without it, and only the votes across the inverted word's two boundaries change. Five inverted words and three clean ones make a group of eight, which gives the logic's checker 40 errors every 64 bits and never four consecutive 16-bit words with errors, however the words pair up, so its lock holds through the burst (it drops after four such words).

While the ring is stopped, `nitideye_plant_word` returns 1, leaves dout and eout as they were and sets the period to 8 T, the time the caller waits before calling again. The plant's time advances by the same 8 T on every such call, and the TX and the front end run on through the stop. The first word after the stop therefore holds bits that are later by the stopped time, and a setting made during the stop acts on the bits of its own time. The detector's last bits and votes are held across the stop, as the flops of a stopped clock hold them. A duration within 1e-9 of a whole number of words counts as that number. A stop that ends while `ring_scale` is 0 leaves the ring stopped.

## Signal detect

The transistor detector is AC coupled and compares a full-wave rectified swing with a reference, with hysteresis. The plant reads the swing of x (without o) over blocks of 8 bit times on its grid, from the largest to the least sample of the block, so static data and zero input both read 0. While `sd` is low it rises once every block from the start of a block with a swing at or above `sd_assert_mvppd` has lasted `sd_assert_ns`. While `sd` is high it falls once every block below `sd_release_mvppd` has lasted `sd_release_ns`. A block that breaks the run starts the count again. The times are therefore resolved to a block (5.33 ns) and an edge can come up to a block early or two blocks late against the input's own change. The detector runs on the front end's time, so it follows the input while the ring is stopped, and `nitideye_plant_signal_detect` returns its state at the last grid point reached, 0 before the first word.

The lane script measures the four figures on the corner's own netlist (`scripts/lane.tcl`, SIGNAL DETECT). The levels come from an exponential ramp of the PRBS7 amplitude, so they read late by the detector's response near its threshold. At tt the assert level read 81.5 mVppd against the 78.4 mVppd that the signal_detect bench bisects, and the release level 65.8 mVppd (`signoff sim signoff/nitideye.toml model --corner tt`, and the same for `signal_detect`).

With `sd_latched` set, `sd` reads 1 whatever the input. This is the die whose detector latched on after a burst, and it is the only way in which static data reaches the logic as a signal with no transitions.

## Offset loop figures

The lane script closes the chain, the integrator and the buffer as the loop bench does (`scripts/lane.tcl`, OFFSET LOOP). An AC run at the operating point on the idle line gives `offset_corner_hz`, the chain's closed-loop corner, and `offset_average_hz`, the -3 dB point of the integrator's averaging network. A transient then steps the input to the TX's static bit at the pins. `offset_drift_mv_per_us` is the move of the limiter input from 1.5 to 3 µs after the step, and `offset_range_mv` is the offset at the operating point with the static input held, where the injector has reached its end. At tt the drift read 4.81 mV/µs and the range 46.2 mV (the same run), so the longest static gap of the cases (5 µs) ends at about 24 mV, short of the range.

## AMI path

`AMI_Init` reads the tool's parameter string, the root `nitideye_rx` followed by In parameters in the .ami syntax, for example `(nitideye_rx (corner "ss") (noise_mv 1.2))`. Every name is optional, and a missing one takes the default of `ibis/nitideye_rx.ami`. The string is refused, with the reason in `msg`, a null handle and a return of 0, when it is empty, has another root, an unknown or repeated name, a value of the wrong type (an unquoted corner, a quoted or malformed number, nan, inf or hex), a number outside its range, a name with no value or with several, unbalanced parentheses, an unterminated string or text after the closing parenthesis. No exception leaves the entry points.

The plant data come from `plant_file` when it is given, which is how the benches and `nitideye_ami_check` call the model. Otherwise `plant_<corner>.txt` is read from the folder of the shared library, found with `dladdr`, which is how the shipped package finds its data. A plant file whose corner differs from a `corner` given beside it is refused.

Both entry points refer to the limiter input, the CTLE output and the last linear node. Every column of the impulse matrix, crosstalk included, passes the CTLE alone,

H(s) = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))

with its delay `ctle_delay_ps`. We run H as a low-pass at wp2 followed by the lead-lag k + (1 - k) / (1 + s/wp1) with k = wp1 / wz, each section discretised as the limiter pole is, so equal poles need no special case. The returned impulse therefore has the DC gain A.

The tool's impulse is the response to a unit step, and its stimulus drives bits of ±0.5, so a bit moves the limiter input by half the pulse of the equalised impulse. The statistical eye is taken from that pulse (`pulse_from_impulse` over one bit time, scaled by 0.5, then `statistical_eye`). The crosstalk columns are equalised and returned but do not enter it. The noise, which the parameters state at the limiter input, enters unscaled, and RJ and DJ are divided by the bit time. With noise, RJ and DJ all 0 the eye is that of ISI alone, and the noise is then taken as 1e-9 of the largest pulse sample. The plant's `pulse_mv` answers one TX bit of +400 mV with bits of ±1, so the `stat_eye` command of `nitideye_model` sees the same physical eye at the same node. The eye comes back in `AMI_parameters_out`:

```
(nitideye_rx (eye_height_mv H) (eye_width_ui W) (ber_log10 B))
```

with H in mV at the limiter input, W in UI and a log10 BER under -50 written as -50, the floor of this report (the model's own figure has none).

`AMI_GetWave` takes the differential pad waveform and returns the limiter input, on the tool's sample interval. Behind it the model runs the limiter curve, output pole and delay to the slicer input, and the CDR samples that node as the plant's slicers do. The chain starts settled at the first sample of the first call, and every state carries across calls. The CDR's data samples are spaced T / ((1 + I)(1 + s)), with the vote held as in the plant and s its late or early step, and the integral term I moves by (|s_late| + |s_early|) / 512 for each vote, within ±5 %. Each data sample time less T / 2 is the clock tick of the IBIS-AMI convention at the slicer input, and it is moved back by `limiter_delay_ps` plus 1/(2π f) of the limiter pole f, the pole's low-frequency group delay, so the tick is referred to the limiter input. The returned waveform sampled at tick + T / 2 is then at the eye centre of that node. `clock_times` receives the ticks in seconds from the start of the first call, followed by -1, and a tick that would fall before the first sample is dropped. The array is taken to hold `wave_size` entries, and ticks that do not fit a short block go out with the next one. `AMI_Close` frees the memory that `AMI_Init` allocated, strings included.

The shipped library, `build/ami/nitideye_rx.so` from `make ami`, is linked from the same objects as `libnitideye_plant.so`. It exports only the three entry points and carries its own C++ runtime, so that a tool can load it beside models built with another compiler.

### Consistency check

`nitideye_ami_check --library SO --plant F --impulse CSV [--bits 1270]` loads a library with `dlopen`, as a channel tool does, and holds the statistical eye of `AMI_Init` against the eye of `AMI_GetWave` on the same channel (row `ami_consistency`). The impulse is a `time_s,impulse_v_per_s` file of `channel/fit.py --impulse`, on a uniform step.

- `AMI_Init` is called on the impulse with `(nitideye_rx (plant_file "F") (noise_mv 0) (rj_ps 0) (dj_ps 0))`, so its eye is that of ISI alone.
- The stimulus is PRBS7 from seed 0x7f at the plant's bit time, on the impulse's step, the bits less 0.5 convolved with the impulse, as pyibis-ami builds it. A bit boundary that falls on a sample belongs to the later bit.
- `AMI_GetWave` runs it in blocks of 1024 samples.
- Its output is measured with `measure_eye`, 64 phase bins folded on the bit time, from the end of Ignore_Bits over whole PRBS7 periods, at least one and at most `--bits` bits. Ignore_Bits is read from `nitideye_rx.ami` beside the library, or taken as 200 when there is none.

| figure | meaning |
|---|---|
| `ami_init_eye_mv` | `eye_height_mv` of `AMI_Init`, mV at the limiter input |
| `ami_getwave_eye_mv` | inner eye height of `AMI_GetWave`'s output, mV |
| `ami_eye_error_pct` | 100 abs(init - getwave) / getwave |
| `ami_bits_measured` | bits in the measured window |

It exits 0 with its figures, 1 on a bad input or an entry point that fails (a missing library or symbol, an unreadable impulse or plant, a `.ami` whose Ignore_Bits is not a positive integer, an Init or GetWave that returns 0, output parameters without the eye height, fewer than 127 bits), and 2 on a bad command line.

## Agreement command

`nitideye_model agreement` runs the model's own front end on the pad waveform of a transistor lane and compares it with the lane at two nodes, the limiter input and the limiter output. The lane's wrdata file (written with `wr_singlescale` and `wr_vecnames`) must hold the pad, the limiter input (`--ctle_pos`, `--ctle_neg`) and the limiter output (`--lim_pos`, `--lim_neg`), each as two single-ended columns. The differential pad is resampled to a uniform step (2 ps unless `--step_ps` is given) and passes the chain of `model/chain.hpp`: the CTLE, the limiter curve, the output pole and `limiter_delay_ps`, with every state settled at the first sample. Every figure is taken over the window from `--from_ps` to `--to_ps`, and the eyes have 64 phase bins.

| figure | meaning | row |
|---|---|---|
| `model_eye_height_mv` | eye height of the model's slicer input | |
| `model_eye_width_ui` | eye width of the same, in UI | |
| `eye_model_error_pct` | 100 abs(model - H) / H, with H from `--eye_mv` | `eye_agreement` |
| `lane_ctle_eye_height_mv` | opening of the lane's limiter input eye at its centre | |
| `model_ctle_eye_height_mv` | opening of the model's limiter input eye at the same phase | |
| `ctle_eye_model_error_pct` | 100 abs(model - lane) / lane of the two openings | `ctle_eye_agreement` |
| `crossing_model_error_ps` | rms difference of the limiter output's zero crossings, model against lane | `crossing_agreement` |
| `crossing_mean_ps` | mean of model minus lane over the paired crossings | |
| `crossings_compared` | paired crossings | |
| `crossings_unmatched` | crossings of either wave without a partner | |

The eye at the slicer input sees mostly the limiter's saturated swing, so it hardly moves when the CTLE is wrong. The limiter input shows the CTLE before any clipping. Both openings there are read at the centre of the lane's eye, the middle of its longest open run, interpolated linearly between bins. A model without the CTLE's peaking still opens nearly as far as the lane at some phase of the bit, so its largest opening alone could pass. Note that a pure delay only moves the model's eye in phase. The eye at the limiter input is open over most of the bit, so a 100 ps delay (0.15 UI) leaves the lane's centre inside the model's eye and its opening changes little. The crossings catch such a delay instead.

Crossings are taken on the differential limiter output, linear between samples (the lane's own time points and the model's uniform step), and each has a direction. Each lane crossing is paired with the model crossing of the same direction nearest to it within half a UI, nearest pairs first, and no crossing takes part in two pairs. Crossings are looked for half a UI beyond both ends of the window, so that an edge on the window's boundary keeps its partner. A pair counts when its lane crossing lies in the window, and an unmatched crossing of either wave counts when it lies in the window. An unmatched crossing enters the rms at half a UI, so a model that loses or adds transitions fails the row instead of being skipped.

The command exits 0 with its figures, 2 on a bad command line, and 1 on a bad input: a missing or garbled file or column, a number that does not parse, an empty window or one that leaves the waveform, a lane eye at the limiter input that is closed at its centre, and a lane whose limiter output does not cross 0 in the window. A model that never crosses is a miss, not a bad input, and prints its figures with every lane crossing unmatched.

The unit tests run the command on an excerpt of a ff lane deck of the schematic slice with the extracted amplifier chain, with the plant of that run, with the same plant without peaking (`ctle_zero_hz` equal to `ctle_pole1_hz`) and with it 100 ps late (`ctle_delay_ps` + 100).

## Edge shift command

With PRBS7 present the offset loop nulls the mean of the limiter output rather than its threshold, and its integrator has an input offset of its own. `nitideye_model edge_shift --plant F --offset_mv M` gives the shift of the crossings that this leaves at the slicer (row `edge_shift`, with M = 3 mV, the integrator's 3 sigma).

The model repeats one period of PRBS7 (seed 0x7f) at `bit_time_ps` and steps it as the plant does, on its grid of T / 32: `pulse_mv` at the limiter input, a DC correction c added there, then the limiter curve, the output pole and `limiter_delay_ps`. The pole is run to its periodic steady state, through at least one whole period and 40 time constants, before a period is taken. c is found by 60 bisections, starting from a bracket in which the curve clips every sample, so that the mean of the slicer input over the period is +M, and again for -M. Every zero crossing of the slicer input is then timed against its crossing with c = 0, pairing the nearest crossings of the same direction. A crossing that loses its partner counts as a shift of half a bit.

| figure | meaning | row |
|---|---|---|
| `edge_shift_ui` | largest shift of any single crossing over both signs, over `bit_time_ps` | `edge_shift` |
| `edge_correction_mv` | the larger abs(c) of the two signs, at the limiter input | |

A period of PRBS7 holds 64 ones and 63 zeros, so the slicer's mean is not 0 with c = 0, and the two signs need corrections of different size. The command exits 1 on a bad plant file, an offset that is negative or lies outside the limiter's output range, a slicer input that never crosses 0, or a limiter pole that cannot settle within 1000 periods.

## Ring command

`nitideye_model ring --plant F --band B --fine F` prints `ring_mhz`, the ring frequency F[band] R(fine) of the plant's equations with no vote and a ring scale of 1, computed by the same code as the plant. The lane compares it with the transistor ring timed in its own deck (row `ring_model`). Band codes outside 0 to 31 and fine codes outside 0 to 255 exit 1.

## Parameter file checks

Reading a parameter file fails, naming the file and the key, on a missing, repeated or unknown key, a line without `=`, a number that does not parse or is not finite, a list of the wrong length, a corner other than tt, ss or ff, a limiter input that does not increase or an output that falls, a band frequency that is not positive, a fine table without code 128, a fine ratio that is not 1 at 128 or that extends to a frequency at or below 0, a late or early step outside ±100 %, a detector level, detector time, drift, offset range, loop corner or averaging pole that is not positive or lies at or above its bound (2000 mVppd, 1e6 ns, 1000 mV/us, 1000 mV, 1e9 Hz and 1e12 Hz), and a release level above the assert level. A late step at or below the early one is read, because a detector with swapped outputs measures it and the model must then fail to lock.
