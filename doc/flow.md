# Logic flow

The logic (`nitideye_logic`, `rtl/`) is placed and routed on sky130hd by the stock OpenROAD flow scripts of the kit, driven by one Tcl script, `flow/run.tcl`. Synthesis reads the SystemVerilog with the slang front end built into Yosys, with `rtl/logic_pkg.sv` first. The flow's configuration is `flow/config.mk` and its constraints are `flow/constraint.sdc`. After the flow, each corner is timed again in its own openroad session on the routed database and its extracted parasitics, and the routed gate netlist runs the reset test in Icarus with the kit's functional cell models.

`make flow` runs the script into `build/flow`, and the sign-off bench `flow` runs it into its own run folder. Every work folder of the flow lies under that folder and is emptied at the start of a run. `make test-flow` runs the tests of the report reader (`flow/report_reader.tcl`) on hand-written report excerpts and needs no flow run. `make logic-layout` draws the last routed layout of `make flow` into `doc/logic_layout.png`.

## Clocks and crossings

| clock | port | frequency | period |
|---|---|---|---|
| clk_div4 | clk_div4 | 187.5 MHz | 5.333 ns |
| ref_clk | ref_clk | 93.75 MHz | 10.667 ns |

The two clocks are unrelated. Every signal that changes domain passes through `sync_bit`, `reset_sync`, the toggle handshake of `cdc_word` or the registered Gray count of `gray_counter`, and each kind has its own constraint.

| crossing | launched by | endpoints | constraint | bound |
|---|---|---|---|---|
| first stage of every `sync_bit` and `reset_sync` | the other clock, rst_n or sd | `*.stage$*/D` | false path | none |
| Gray count into `freq_acquire` | clk_div4 | `*.gray_stage[*/D` | max and min delay, clock latency ignored | 5.333 ns, 0 |
| held word of every `cdc_word` | `*.held[*`, `*.held$*` | `*.target_data[*/D`, `*.target_data$*/D` | max and min delay, clock latency ignored | 5.333 ns, 0 |
| any other path between the domains | either clock | register pins and output ports of the other domain | false path | none |

The flattened netlist keeps the register names of the RTL (`cdr_enable_sync.stage$_DFF_PN0_`), so the constraints find every instance of `sync_bit`, `reset_sync` and `cdc_word` by name, and a new instance is covered without an edit. A pattern that finds nothing stops the flow in its first OpenROAD step.

- The Gray count moves one bit every clk_div4 cycle. A ref_clk sample reads one code or its neighbour only while the spread of the bit delays stays under one code period and under one sampling period. The spread is at most the bound, so the bound is the shorter period. Synthesis merges the top Gray bit with the top binary bit of the counter, so these paths start at the clock and not at the `gray` registers.
- The target of `cdc_word` loads the held word at least two target cycles after the request toggles (the two flops of its `sync_bit`, then the load), so the word must arrive within two target cycles, 10.667 ns into clk_div4 and 21.333 ns into ref_clk. One period of the faster clock serves both directions and leaves a target cycle for the skew inside the target domain, which the bound does not see.
- The min delay of 0 stands in for the hold check, which would otherwise be timed against an edge pair of two unrelated clocks.

The clocks are not placed in asynchronous groups. In OpenSTA a clock group outranks `set_max_delay`, and with the groups in place the bounded paths were reported as unconstrained. The false paths of the last row take the place of the groups and leave out the bounded endpoints.

The corner report lists every bounded endpoint with its slack, under the number of endpoints that the constraints bound. The bench prints the worst of them at each corner (`crossing_slack_slow_ns`, `crossing_slack_fast_ns`) and their number (`crossing_paths`), and it fails when the list is missing, empty, garbled or shorter than that number. The bounded paths also count in the worst setup and hold slack.

The deserialiser's words are captured on the falling edge of clk_div4 in `gearbox`, and the rising-edge flops behind the capture see a half-cycle path (2.667 ns), which the timer checks like any other.

## Port budgets

The input delays of the words are taken from the specification's rows word_setup and word_hold (1.0 ns each) and not from one lane run, so the routed logic holds for any slice that meets those rows. They count from the falling edge of clk_div4 because that is the capture edge. The other budgets give the outside 30 % of the period of the port's clock. Every input is driven by a sky130_fd_sc_hd__buf_2, and every output carries 20 fF.

| ports | clock and edge | min | max | reason |
|---|---|---|---|---|
| dout[7:0], eout[7:0] | clk_div4, falling | 1.0 ns | 4.33 ns | word_hold, and the period less word_setup |
| reg_addr, reg_write, reg_wdata (inputs) | ref_clk, rising | 0 | 3.2 ns | register host |
| reg_rdata (output) | ref_clk, rising | 0 | 3.2 ns | registered read data to the host |
| band, cdr_en, locked, failure (outputs) | ref_clk, rising | 0 | 3.2 ns | DAC codes, switches and status from ref_clk flops |
| fine, word, word_valid (outputs) | clk_div4, rising | 0 | 1.6 ns | DAC code and words from clk_div4 flops |
| rst_n | none | | | false path |
| sd | none | | | false path |

rst_n is asserted asynchronously and released through `reset_sync` in each domain, so its port path is cut. The signal detect (sd) comes from the front end with no clock and passes through a `sync_bit` in ref_clk, so its port path is cut too, wherever the netlist has the port. The synchronised resets are timed for recovery and removal in their own domain, including the half-cycle recovery to the falling-edge capture flops.

## Derate and corners

A 5 % on-chip variation derate is set on cell and net delays (early 0.95, late 1.05). The timer's own copy of the constraints (`write_sdc` in the corner session) is what the bench reads the derate from.

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 V | 100 °C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V | -40 °C |

Setup and hold are checked at both corners. The kit has no standard-cell view at 1.71 V and 125 °C, the slow corner of the specification, so the slow view is taken at a lower supply and 100 °C, and the fast view at a higher supply than the specification's 1.89 V. Both corners use the parasitics that the flow extracts with the platform's OpenRCX rules, a single nominal set.

The flow repairs both corners at once (CORNERS = slow fast). With both loaded in one session the clock latencies of one corner mix into the other, so the figures come from a separate openroad run for each corner, with only that corner's Liberty read.

## Flow settings

- `SYNTH_HDL_FRONTEND = slang` and a `VERILOG_FILES` list that starts with the package.
- `SYNTH_ARGS = -noabc` and an empty `ADDER_MAP_FILE`. With the kit's full and half adder cells the counters and the vote sum became ripple chains of fa_1 and ha_1 cells, and in trial syntheses outside signoff the worst clk_div4 path before placement at the slow corner was far longer with the adder map than without it.
- `CORNERS = slow fast`, `HOLD_SLACK_MARGIN = 0.1` and `SETUP_SLACK_MARGIN = 0.05`.
- `CORE_UTILIZATION = 40` and `PLACE_DENSITY = 0.60`.
- `NUM_CORES = 4` and `TMPDIR = /tmp`.

The flow's `make lvs` is not used, because it fails as installed.

## Results

The figures below were printed by the bench `flow` in the clean-clone sign-off run of commit a367f39 (`signoff run signoff/nitideye.toml`) on the routed layout. Slack is the worst of setup, recovery and the output and input budgets (setup) or of hold and removal (hold), with the derate applied.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow | 0.123 ns | 0 |
| worst hold slack, slow | 0.330 ns | 0 |
| worst setup slack, fast | 0.827 ns | 0 |
| worst hold slack, fast | 0.149 ns | 0 |
| worst slack of the bounded crossings, slow and fast | 3.632 ns, 4.825 ns | 0 |
| bounded crossing endpoints found at each corner | 36 | |
| detailed-route DRC markers | 0 | 0 |
| derate applied | 5.00 % | 5 % |
| standard cells without fill and tap | 4,540 | |
| of which flip-flops | 858 | |
| design area, core utilisation | 48,887 µm², 46 % | |
| output bits unknown after reset, routed netlist | 0 of 52 | 0 |
| flow wall time, four threads | 708 s | |

The first RTL missed setup at the slow corner by 3.92 ns in the integral path and the PRBS7 checker. Both are now pipelined, as `doc/logic.md` describes, and the design notes keep the steps that closed them. The setup slack at the slow corner is thin, and it moves by about 0.1 ns between placements of netlists that differ by a signal that synthesis removes. The link modes made the netlist larger, and the placement then cost the accumulator loop of `cdr_integral` its margin, which the design notes describe with its repair. The lock evidence's tracking did the same once more, and its step count now stays off the accumulator's carry (design notes, "Lock that tracks"). Pin access runs twice, in global routing and again in detailed routing, and it takes most of the flow's time.

## Layout

![routed logic](logic_layout.png)

The routed block, drawn by `scripts/plot_layout.py` with the settings of `make logic-layout` from the GDS that the bench `flow` left in the clean-clone sign-off run.
