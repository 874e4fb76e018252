# Logic

The logic takes 8 data and 8 edge bits from the deserialisers on every clk_div4 cycle, gears them into 16-bit words at 93.75 MHz, closes the integral path of the clock recovery and brings the slice up from reset. It is synthesisable SystemVerilog in `rtl/`, one module a file, with `nitideye_logic` as the top.

Two clocks run in it, and they are unrelated. clk_div4 (187.5 MHz at lock) is recovered from the ring, and ref_clk (93.75 MHz) comes from the bench. Reset is asserted asynchronously and released through two flops in each domain.

## Word capture

The deserialiser changes dout and eout from about 0.8 ns before a rising edge of clk_div4 to 0.05 ns after it, so `gearbox` captures them on the falling edge. The flops that follow on the rising edge therefore see a half-cycle path. Two captured groups make a word, the earlier one in `word[7:0]`, and `word_valid` is high every second cycle. The edge bits are geared the same way.

## Crossings

Every signal that changes domain goes through one of these:

- the clk_div4 cycle count, as a registered Gray code sampled by two flops in ref_clk
- the base fine code, ref_clk to clk_div4, by a toggle handshake whose acknowledgement the fine loop waits for
- the fine code in use and the checker's running error count, clk_div4 to ref_clk, by the same handshake, reloaded whenever it is free
- cdr_en and the check mode into clk_div4, and the checker's lock, the vote activity and the tracking into ref_clk, as two-flop synchronised levels
- the signal detect `sd` from the front end, an asynchronous level, by two flops in ref_clk

The fine output is a clk_div4 flop and the band output a ref_clk flop. Neither is ever formed from a value caught half way across a crossing. A level synchronised from clk_div4 holds its last value when the recovered clock stops, so no lock decision rests on such a level alone. The Gray count stands still instead, which the clock watchdog reads as a window of zero counts.

## Bring-up sequence

The sequencer runs on ref_clk. Every state has a limit in reference cycles, set at about twice its normal stay, and a failure code for it.

| state | code | action | normal stay | limit | failure |
|---|---|---|---|---|---|
| START | 1 | wait after reset or restart, count the attempt | 16 | fixed | none |
| RING_CHECK | 2 | one 64-cycle window at band 16, fine 128 | about 80 | 256 | 1 on a zero count or the limit |
| BAND | 3 | band search, or the band override | about 450 | 1024 | 2 when 750 MHz is not bracketed, 5 at the limit |
| FINE | 4 | fine loop, or the fine override | about 1420 | 3072 | 3 when out of range, 5 at the limit |
| CDR_ON | 5 | cdr_en and the integral path on, wait for the lock evidence | 512 to 640 (the window in progress, three windows and 128 cycles) | 1024, and 2048 for tracking | 6 on a watchdog window out of range, 7, 4 or 8 at 1024 when that evidence is missing, 9 at 2048 |
| LOCKED | 6 | `locked` asserted | | none | 6 on a watchdog window out of range, else the evidence that went |
| FAILED | 7 | codes held, `failure` set, restart after 256 cycles | 256 | | |
| DISABLED | 0 | enable cleared | | | |

The evidence of lock depends on the mode in CONTROL:

- mission mode (the reset mode): the filtered signal detect, vote activity above the floor and tracking of the integral path, with the clock watchdog running
- check mode: the same, and the PRBS7 checker's lock

CDR_ON moves to LOCKED once the evidence has held for 128 reference cycles (1.4 µs), and tracking is reported only after three tracked windows of the integral path (section Integral path), so LOCKED rises about 6 µs after CDR_ON. In mission mode the slice locks on any scrambled payload, because nothing in the evidence depends on the pattern. When evidence is missing, the first missing piece in the order signal, vote activity, checker, tracking names the failure (7, 4, 8 or 9). CDR_ON judges the first three at 1024 cycles and gives the integral path until 2048 cycles to pull in, which a data rate 1 % off the reference needs. In LOCKED any piece that goes ends the lock at once.

A link that is switched to check mode while LOCKED keeps LOCKED while the checker searches, so a host can change the mode of a running link before the far end changes its pattern. Once the checker has locked after the change, the loss of its lock ends LOCKED with failure 8, as in a bring-up in check mode. The checker's synchronised lock is read only 15 cycles after a change of mode, once it shows the restarted checker. The detector is AC coupled, so a static input leaves it low and ends in failure 7, as a far end that is idle does, even where the slicers' offsets make `dout` toggle. Failure 4, missing vote activity, is reached only while the detector stays asserted without transitions, as on a die whose detector has latched on.

The clock watchdog counts clk_div4 against the reference in 64-cycle windows through CDR_ON and LOCKED. It reads the Gray count of the frequency acquisition, and a window outside 128 ± 4 counts ends the state with failure 6 at once. A stopped ring therefore ends the lock within two windows (1.4 µs), while the levels synchronised from its dead domain would have kept their last values.

After any failure the sequencer holds FAILED for 256 reference cycles (2.7 µs, four watchdog windows) and then starts the bring-up again from START, with no register write, while automatic restart is set in CONTROL (its reset value). With automatic restart cleared it stays in FAILED, as it did before. `failure` keeps the cause of the last failure through the restarted bring-up and clears when LOCKED is reached again. A host restart (CONTROL bit 1) clears it at once.

A loss of lock is recorded as follows:

- FIRST_FAILURE keeps the first failure code since it was last cleared
- LOSS_COUNT counts every LOCKED that ended on lost evidence, and ATTEMPTS counts every bring-up started (the first one after reset included)
- LOSS_BAND and LOSS_FINE keep the band and fine codes in use when the lock ended
- ERROR_COUNT keeps the checker's errors counted while LOCKED

Only a write of CONTROL bit 6 clears these five, so neither the restart nor the next CDR_ON erases the evidence of a loss.

From reset the sequence took 27.46 µs on the tt plant (case `lock_0ppm` of the logic bench in the clean-clone run of a367f39) against the 40 µs limit of the specification, made up of 1 µs of start and ring check, 4.8 µs of band search, 15.0 µs of fine loop and 5.5 to 6.8 µs of CDR_ON (the window in progress, three tracked windows and the 1.4 µs of held evidence). After 5 µs of static input the relock is timed from the return of the data (row `relock_time`).

## Frequency acquisition

`freq_acquire` counts clk_div4 cycles over windows of reference cycles. At 750 MHz the ring gives exactly two clk_div4 cycles a reference cycle, so the target of a window is twice its length. After each code change the window waits 8 reference cycles (85 ns), which covers the ring's settling (its period settles within about 17 ns even after a start at ss) and the three-cycle lag of the counter crossing. A fine code change first completes its handshake.

The band search is a 5-bit binary search at fine 128 with 64-cycle windows (0.8 % a count). A band whose count is at or under 128 is kept. A sixth window then measures the next band up, and the nearer of the two is kept. When every band counts under the target, band 31 is kept only if it counts exactly 128. When none is kept, the sixth window measures band 0, and a count over 128 there is failure 2.

The fine loop measures its own gain, because the fine gain moves by 2.5 times over corners:

1. Count at fine 128 (256 cycles, target 512).
2. Count at fine 192 (256 cycles). The difference is the gain in counts over 64 codes, and a gain that is not positive is failure 3.
3. Set the computed code, count at it (256 cycles) and correct the code from that count.
4. Count at the corrected code over 512 cycles (target 1024, 0.1 % a count) and trim the code from it.

Each new code is the old one plus round((target − count) × 64 / gain), with 32 in place of 64 for the 512-cycle window, and a serial divider of 20 cycles forms it. A code outside 0 to 255 is failure 3.

## Integral path

`cdr_integral` runs on clk_div4. Each captured group gives eight Alexander votes, the last one with the first data bit of the next group. A late vote raises the code. The net vote is added to a 14-bit saturating accumulator, and the fine code is the base code plus the accumulator shifted right by 6, clamped to 0 to 255, so 64 net late votes raise the code by one step. The votes, the sums of four votes and the group's sum are each registered, and the sum of the base code and the accumulator is formed in two registered halves, so a vote reaches the fine code seven clk_div4 cycles after its group is retimed to the rising edge. The accumulator is held as a high part and a 6-bit low part with a one-step carry, which saturates exactly as a single 14-bit register would. With the path disabled the accumulator is cleared and the fine code equals the base code.

The vote activity is the count of data transitions over 256 clk_div4 cycles (2048 bit pairs). PRBS7 gives about 1000, and the floor is 64.

The same windows judge whether the loop tracks the data. A window is tracked when all of these hold:

- the fine code moved by at most 2 steps (128 net votes, about 12 % of PRBS7's transitions)
- neither the accumulator nor the fine code reached an end
- at least one pair of adjacent votes in five has opposite signs

Tracking is reported after three tracked windows in a row, and drops at the end of the first window that is not tracked. A window that enable entered part way is not judged. The bound on the steps follows from the loop. Once the integral path holds the offset, the net vote of a window only moves the phase within the eye and dithers the code by a step, while a loop pulling in 1 % moves the code by several steps a window. The reversals are needed because the net vote does not show every slip. A loop that tracks dithers about the crossing, so adjacent votes often differ, while a loop that slips holds each sign for about a quarter UI over its frequency error. At +3 % on PRBS7 the slipping loop's net vote and fine code stand still, so the step bound alone would let LOCKED rise while every word carries errors (`doc/design_notes.md`, "Lock that tracks"). The logic bench's cases at +1 %, −1 % and +3 % judge it.

## PRBS7 checker

`prbs7_checker` runs on clk_div4 on the 16-bit words and predicts b[n] = b[n−7] xor b[n−6]. It runs only in check mode while cdr_en is set, and is held cleared otherwise, so a mission-mode payload is never checked and every change of mode restarts its search. While searching, it reseeds its history from every received word, and an all-zero history never seeds it, so a static zero input cannot lock it. It locks after 8 consecutive words that match the prediction and each hold a transition. Once locked, the history runs from its own prediction and every received bit that disagrees is added to a running 8-bit count, which wraps. The status handshake reloads within about five words, which bring at most 80 errors, so the count never wraps twice between two reloads. Four consecutive words with errors drop the lock. Each word is compared with its prediction at word_valid and judged on the next cycle, before the next word, and its errors reach the count two cycles after the judgement.

The running count crosses to ref_clk with the fine code. The register block adds its increase to ERROR_COUNT (16 bits, saturating) only in check mode while the sequencer is LOCKED and for 16 reference cycles after LOCKED ends. The words of a clock that resumes after a stop are therefore never counted, while the errors of the words that ended the checker's own lock, which reach ref_clk after LOCKED has ended, are. ERROR_COUNT clears only by a write of CONTROL bit 6.

## Registers

The register port is synchronous to ref_clk. A write takes effect on the clock edge with `reg_write` high, and `reg_rdata` gives the register at `reg_addr` one cycle later. Unlisted addresses read 0.

| address | name | access | bits |
|---|---|---|---|
| 0x0 | CONTROL | read, write | 0 enable (reset 1), 1 restart (write 1, reads 0), 2 band override enable, 3 fine override enable, 4 check mode (reset 0, a change restarts the checker's search), 5 automatic restart (reset 1), 6 clear the evidence (write 1, reads 0) |
| 0x1 | BAND_OVERRIDE | read, write | 4:0 band code (reset 16) |
| 0x2 | FINE_OVERRIDE | read, write | 7:0 fine code (reset 128) |
| 0x3 | STATUS | read | 3:0 state, 4 locked, 5 checker locked (0 in mission mode), 6 vote activity, 7 cdr_en, 8 signal present, 9 tracking |
| 0x4 | FAILURE | read | 3:0 failure code of the last failure, until the next lock |
| 0x5 | ERROR_COUNT | read | 15:0 checker errors counted in check mode while LOCKED and the checker's own lock is held, saturating at 65535, 0 in mission mode |
| 0x6 | BAND | read | 4:0 band code in use |
| 0x7 | FINE | read | 7:0 fine code in use |
| 0x8 | FIRST_FAILURE | read | 3:0 first failure code since the last clear |
| 0x9 | LOSS_COUNT | read | 7:0 losses of lock since the last clear, saturating |
| 0xa | ATTEMPTS | read | 7:0 bring-ups started since the last clear, saturating |
| 0xb | LOSS_BAND | read | 4:0 band code at the last loss |
| 0xc | LOSS_FINE | read | 7:0 fine code at the last loss |
| 0xd | WATCHDOG_COUNT | read | 11:0 clk_div4 count of the last watchdog window (128 at lock) |

An override replaces its search step: the band override skips the band search and the fine override skips the fine loop. The enables are read when the sequence reaches those steps, so an override written later takes effect at the next restart.

## Failure codes

| code | meaning |
|---|---|
| 0 | none |
| 1 | the ring gives no count |
| 2 | the band search cannot bracket 750 MHz |
| 3 | the fine loop is out of range or its gain is not positive |
| 4 | no vote activity (static input) |
| 5 | time-out in the band search, the fine loop or CDR_ON with all evidence present |
| 6 | a clock watchdog window outside 128 ± 4 counts |
| 7 | no signal from the signal detect |
| 8 | the PRBS7 checker is not locked, in check mode |
| 9 | the integral path does not track the data (section Integral path) |

## Benches

The benches are in `tb/` and run with `tb/build.mk`.

- `make rtl-check` reads the RTL with Icarus and with Yosys (read_slang) and synthesises it, failing on any error, front-end warning or latch. It then synthesises the RTL a second time as the flow does, with the hierarchy kept by read_slang and flattened by Yosys. `scripts/sync_check.py` checks every instance of sync_bit and reset_sync and every bit of the Gray count's receiving stages in that netlist. Each must be two flip-flops on the same clock, with the first stage's output going only to the second stage's input. A sync_bit or Gray bit must also take its input straight from a port or from a register of the other clock. The instances are found from the netlist itself, and the check prints a line for each one and a count of each kind. It fails on any violation, on a missing stage, on a netlist it cannot read and on a netlist without synchronisers. `make test-rtl-check` runs its unit tests, including the planted fault `tests/faults/sync_bit_one_stage.patch`, which must fail the check on a copy of `rtl/`. The same patch is a `[[fault]]` of `signoff/nitideye.toml`.
- `make logic-bench` runs `tb/logic_bench.py`, a cocotb bench on Icarus in which `tb/closed_loop.py` drives clk_div4 from the plant library's period on every cycle and applies dout and eout at the plant's launch delay. A lock case passes when `locked` is followed by 1000 words with no error from the logic's checker and none from the bench's own PRBS7 check. Each case has a simulated-time limit, and reaching it fails the case. It prints `case NAME: pass|FAIL|MISS reason`, `cases`, `listed_misses`, `failures` and `cpu_seconds`, and exits non-zero when a case fails. With `--figures-only`, which the sign-off uses, it exits 0 on failed cases, because the row `logic_bench` judges them and a planted fault must show as that failed row rather than as a crash. A case that could not be simulated exits non-zero either way.
- `tb/lock.py` runs one lock from reset at a given offset and prints `lock_time_us`, `lock_band`, `lock_fine`, `locked`, `vote_step_pct` (half the difference of the plant's late and early steps) and `failure_code`. With `--relock` the run goes on after the lock has shown its 1000 error-free words, with 5 µs of static input, and prints `relock_time_us` from the return of the data to LOCKED and `relock_loss_code`. A run that never relocks prints the time from the return of the data to the end of the run at 120 µs, and one that never locks at all ends at 60 µs and prints 60. It writes `trace.csv` (time, band, fine, cdr_en, phase and state), which `scripts/plot_train.py` draws.
- `make reset-test` runs `tb/reset_test.sv` in Icarus with both clocks running, reads every register address after the release and prints `unknown_outputs` and `outputs_checked`.
- `make test-logic` runs the unit tests of the lock-time measurement, the bench's checks, the reset test and the plot script.

| case | plant setting | passes on |
|---|---|---|
| lock_0ppm, lock_plus300ppm, lock_minus300ppm | data at 0, +300, −300 ppm | lock, then 1000 error-free words |
| stopped_ring | ring_scale 0 | failure 1 and 3 attempts, never locked |
| static_input | static_data 1 | failure 7 and 2 attempts, because the AC-coupled detector reads static data as no signal |
| static_input_sd_latched | static_data 1 with sd held high, a die whose detector latched on | failure 4 and 2 attempts |
| band_too_slow | band 31 put 5 % under 750 MHz by ring_scale | failure 2 and 3 attempts |
| band_too_fast | band 0 put 5 % over 750 MHz by ring_scale | failure 2 and 3 attempts |
| fine_gain_negative | every fine ratio of the plant file inverted | failure 3 and 3 attempts |
| zero_input_split | idle far end, D0 at +20 mV and D1, E0, E1 at −20 mV, so `dout` reads 1010 | failure 7 and 2 attempts, never locked |
| zero_input_same | idle far end, every slicer at +20 mV | failure 7 and 2 attempts, never locked |
| data_plus1pct, data_minus1pct, data_plus3pct | data at +1 %, −1 % and +3 %, outside the ±300 ppm that the slice must track | no word with an error from the bench's own PRBS7 check while LOCKED (the +3 % run never locks and reports failure 9) |
| prbs31_payload | PRBS31 from 1 µs after lock, +300 ppm | lock held to the end (at least 20 µs), no PRBS31 error from 1 µs after the switch, loss count 0, ERROR_COUNT 0 |
| static_after_lock | 5 µs of static input from 1 µs after lock | failure 7 first, loss count 1, 2 attempts, band at the loss, ERROR_COUNT 0, relock and 1000 error-free words with no write |
| static_after_lock_sd_latched | the same with sd held high | the same with failure 4 |
| idle_after_lock | idle far end for 5 µs from 1 µs after lock, with the slicer offsets of zero_input_split | the same with failure 7, while `dout` keeps its vote activity |
| ring_stop_after_lock | ring stopped for 3 µs from 1 µs after lock | the same with failure 6 |
| ring_fast_after_lock | ring 20 % fast from 1 µs after lock | failure 6, band at the loss, relock in another band |
| sd_glitch | `sd` held low for 100 ns, shorter than the filter | LOCKED held, loss count 0, 1 attempt |
| sd_dropout | `sd` held low for 400 ns | failure 7, relock |
| two_causes | the static gap, then after the relock a 3 µs ring stop | losses of failure 7 then 6, FIRST_FAILURE 7 kept, loss count 2, 3 attempts, two relocks |
| two_losses | two static gaps, the second after the relock, −300 ppm | losses of failure 7 twice, loss count 2, 3 attempts, two relocks |
| loss_codes_override_away | override registers written to band 3 and fine 17 with their enables off, then a ring stop | LOSS_BAND and LOSS_FINE read the codes in use at the loss, the overrides read back as written |
| no_auto_restart | automatic restart cleared, then a static input | FAILED with failure 7 for at least 10 µs after the loss, 1 attempt, loss count 1 |
| mode_switch_prbs31 | locked on PRBS31 in mission mode, check mode written 1 µs after lock, the far end to PRBS7 1 µs later | no loss, STATUS shows the checker's lock, ERROR_COUNT 0, no PRBS7 error from 1 µs after the far end's switch |
| checker_lost_after_lock | check mode, PRBS31 from 1 µs after lock, PRBS7 again 14 µs later | failure 8 first, relock, ERROR_COUNT of the words that ended the checker's lock (4 to 64) held |
| static_after_lock_check | check mode, the static gap | the same |
| error_count_5, error_count_8 | check mode, 5 or 8 single-bit errors after lock, then a 2 µs ring stop | ERROR_COUNT exactly 5 or 8 at the restart and after the relock, failure 6 first |
| clear_bit | check mode, 5 errors and a ring stop, then after the relock a write of the clear bit and 3 more errors | before the clear ERROR_COUNT 5, loss count 1, 2 attempts, FIRST_FAILURE 6 and the band at the loss, all read through the port; after it the evidence reads 0 while LOCKED holds, and ERROR_COUNT 3 |
| error_count_saturation | check mode, an error burst of 70000 errors (plant option `error_burst`) from 1 µs after lock | ERROR_COUNT within 2 % of the errors injected 20 µs into the burst, then 65535 at the end, with no loss |
| nearest_band | the 0 ppm run | the searched band is the one nearest 750 MHz at fine 128 in the plant |
| register_override | codes of the 0 ppm lock written as overrides, then restart | lock on those codes, registers read back |

Every case drives `sd` from the plant's signal detect, whose assert and release levels and times the lane script measured on the transistor detector at tt (`model/plant.md`, section Signal detect). The detector drops within 40 ns of the data stopping (bench `signal_detect`, 27 to 37 ns over its corners and samples) and `signal_filter` waits 16 ref_clk cycles more, long before the vote activity of a 256-cycle window is judged, so stopped data is recorded as failure 7. The cases run four at a time, each in its own Icarus process and folder. A case forces `sd` only where its table line says so. A case that fails and cannot be mended at once stays in as a listed miss: the bench prints it as `MISS` apart from `failures`, and `signoff/pending` names it. `nearest_band` is listed: on the tt plant of the present ring the search holds band 15 (740.9 MHz) where band 16 (754.4 MHz) is nearer, within the resolution of the counts that the next paragraph describes.

The band cases take their scale from the plant rather than a fixed 0.6, because a plant whose band 31 runs above 1.25 GHz still brackets 750 MHz at 0.6. Note that the nearest band is decided from 64-cycle counts that each read up to one count off, so two neighbours whose distances from 750 MHz differ by less than about 12 MHz cannot be told apart for certain.
