kind = "models"
kit = "sky130"

[models]
no_liberty = "a case of the datasheet tests"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

# ROWS
[[spec]]
name = "gain"
figure = "lane.gain_db"
min = 10
unit = "dB"
about = "gain of the chain (transistors)"

[[spec]]
name = "delay"
figure = "lane.delay_ns"
max = 5
unit = "ns"
about = "delay to the slicer (transistors)"

[[spec]]
name = "window"
figure = "ring.phase_ui"
min = -0.1
max = 0.3
at = {temp = [-40, 125]}
unit = "UI"
about = "phase of the ring against its target (transistors)"

[[spec]]
name = "spread"
figure = "lane.spread_mv"
stretch = true
unit = "mV"
about = "spread of the slicer thresholds, reported (transistors)"

[[spec]]
name = "ber"
figure = "model.ber_log10"
max = -12
stretch = true
unit = "log10"
about = "estimated bit error ratio (model)"

[[spec]]
name = "lock"
figure = "model.lock_us"
max = 40
unit = "us"
about = "lock from reset (model)"

[[spec]]
name = "cases"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the RTL bench runs once"
unit = "cases"
about = "failed cases of the logic bench (RTL)"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
corners = ["tt"]
reason = "the flow times its own corners"
unit = "ns"
about = "worst setup slack (routed logic)"

[[spec]]
name = "word_setup"
figure = "lane.word_setup_ns"
min = 1.0
unit = "ns"
about = "least setup of the word bits (transistors)"

[[spec]]
name = "word_hold"
figure = "lane.word_hold_ns"
min = 1.0
unit = "ns"
about = "least hold of the word bits (transistors)"

[[spec]]
name = "signal_detect"
figure = "signal_detect.threshold_mvppd"
min = 30
max = 150
unit = "mVppd"
about = "least PRBS7 amplitude that asserts the detector (transistors)"

[[spec]]
name = "signal_detect_release"
figure = "signal_detect.idle_after_burst_v"
max = 0.3
unit = "V"
about = "sd 1 us after a burst on an idle line (transistors)"

[[spec]]
name = "signal_detect_mismatch"
figure = "signal_detect.threshold_mvppd"
min = 30
max = 150
samples = 2
corners = ["ss", "ff"]
reason = "the corners of the highest and the lowest threshold"
unit = "mVppd"
about = "the same threshold, every mismatch sample (transistors)"

[[spec]]
name = "signal_detect_release_mismatch"
figure = "signal_detect.idle_after_burst_v"
max = 0.3
samples = 2
corners = ["ss", "ff"]
reason = "the corners of the highest and the lowest threshold"
unit = "V"
about = "the same release, every mismatch sample (transistors)"
