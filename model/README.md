# Measurement library

The library in `model/` measures waveforms for the transistor lane and for the model alike, and it is the start of the library that becomes the IBIS-AMI model. It builds into `build/lib/libnitideye.a` (namespace `nitideye`). The front end `build/bin/nitideye_measure` runs one measurement a call and prints its figures as `name = value` lines on stdout.

## Building and testing

`model/build.mk` is included by the top Makefile and runs from the repository root. It compiles with `g++ -std=c++17 -O2 -Wall -Wextra -Werror` and places objects under `build/obj/`.

| target | what it builds |
|---|---|
| `build/lib/libnitideye.a` | the library |
| `build/bin/nitideye_measure` | the front end |
| `build/bin/model_tests` | the unit tests in `tests/model/` |
| `test-model` | builds both binaries and runs the tests on `tests/cases/model/` |

The test runner prints one line for each failed case and ends with `N passed, N failed`. It exits non-zero on any failure. Cases that need a larger waveform write it into a scratch folder under `$TMPDIR`, which is removed at the end.

## Waveform files

Waveforms are ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`. The first line holds the column names, the first of them `time`, and every later line holds one row of numbers. Columns are selected by name, without regard to case. A file is refused when it is empty, holds fewer than 2 rows, lacks a requested column, repeats a column name (as it does without `wr_singlescale`), has a row with the wrong number of fields or a field that is not a finite number, or when time does not strictly increase.

Times in the files are in seconds. Options ending in `_ps` are in picoseconds.

## Sub-commands

| command | options | figures |
|---|---|---|
| `prbs7` | `--seed S --bits N` | `bits` |
| `words` | `--wave F --clock NAME --bits NAME,NAME,... --threshold V --delay_ps D [--from_ps T] [--to_ps T]` | `bits`, `undecided_bits` |
| `words_timing` | `--wave F --clock NAME --bits NAME,NAME,... --threshold V --edge falling\|rising --from_ps T0 --to_ps T1` | `word_setup_ns`, `word_hold_ns`, `word_transitions` |
| `compare` | `--sent BITS --received BITS --preamble P --align A --compare C` | `bit_errors`, `bits_compared`, `align_offset` |
| `eye` | `--wave F --pos NAME --neg NAME --ui_ps U --from_ps T0 --to_ps T1 [--phases N]` | `eye_height_mv`, `eye_width_ui`, `eye_centre_ps` |
| `energy` | `--wave F --current NAME --vdd V --from_ps T0 --to_ps T1 --bit_rate R` | `power_mw`, `energy_pj_per_bit` |
| `phase` | `--wave F --clock NAME --threshold V --from_ps T --eye_centre_ps C --ui_ps U [--offset_ps D]` | `start_phase_ui` |
| `phase_at` | `--wave F --clock NAME --threshold V --at_ps T --eye_centre_ps C --ui_ps U [--offset_ps D]` | `phase_ui` |

For example, a 184-bit pattern checked against a stream that starts with four bits of pipeline fill (the shell variables hold the bit strings):

```
$ build/bin/nitideye_measure prbs7 --seed 0x7f --bits 16
bits = 1111111000000100
$ build/bin/nitideye_measure compare --sent "$SENT" --received "$DOUT" --preamble 32 --align 16 --compare 127
bit_errors = 0
bits_compared = 127
align_offset = 20
```

The exit status is 0 on success, 1 when an input is missing, empty, garbled or inconsistent, and 2 when the command line itself is wrong. A message goes to stderr in both failing cases, and no figure is printed.

## Measurements

- `prbs7` generates x^7 + x^6 + 1 from a nonzero 7-bit seed (decimal, or hexadecimal with `0x`). The seed is the first seven bits, most significant bit first, and every later bit is b[n] = b[n-7] xor b[n-6].
- `words` samples each listed column at every rising crossing of the clock through the threshold, plus the delay, and reads above the threshold as 1. Bits are printed edge by edge, with the columns in the order given. A sample within 0.1 times the threshold of the threshold is counted in `undecided_bits`, and a sample point outside the waveform is an error. `--to_ps` drops clock edges after that time, so that a run can end shortly after its last word.
- `words_timing` times every crossing of every listed bit through the threshold, rising or falling, that lies in [T0, T1]. Its setup is the time to the next capture edge of the clock, which is the falling crossing for `--edge falling` and the rising one for `--edge rising`, and its hold is the time since the previous capture edge. A capture edge at the very time of a transition counts on both sides. The capture edges may lie outside the window. The least setup and the least hold are printed in ns with the count of transitions timed. The command fails when the window holds no capture edge or no transition, or when a transition has no capture edge before or after it.
- `compare` aligns on the first received position whose `A` bits equal the last `A` preamble bits, then compares the next `C` received bits with the `C` sent bits after the preamble. The alignment is never searched over the compared bits. `bits_compared` counts the compared bits that the received stream actually holds.
- `eye` folds pos - neg over the window modulo the UI, with phase measured from t = 0, into N phase bins (64 by default). The bits are decided at a reference phase half a UI from the mean zero crossing. The opening of a bin is the lowest sample of the 1s minus the highest sample of the 0s, and it is 0 where a sample lies on the wrong side of 0. The height is the largest opening, the width is the longest circular run of open bins, and the centre is the middle of that run. The exact rules are in `eye.hpp`.
- `energy` averages -V times the supply source's branch current over the window by the trapezoid rule on the simulator's own time steps. ngspice reports that current as negative while the source delivers power. The bit rate is in bit/s.
- `phase` takes the first rising clock crossing at or after T, adds the decision delay and prints its distance from the eye centre, folded into [-0.5, 0.5) UI.
- `phase_at` takes the rising clock crossing nearest to T (the earlier one of two equally near), adds D and prints its distance from the eye centre, folded into [-0.5, 0.5) UI. A positive phase means that the sampling comes after the eye centre (late). T must lie within the waveform.
