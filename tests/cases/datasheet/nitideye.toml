include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["chain", "ring_stage"]
schematic = "build/xschem/{cell}.spice"
bench = "lane"
reason = "the cells of a datasheet test"

[[cell]]
name = "chain"
layout = "build/layout/chain.gds"
schematic = "build/lvs/chain.spice"
extracted = "build/extracted/chain.spice"

# BENCHES
[[bench]]
name = "lane"
command = "tclsh lane.tcl lane"
cell = ["chain",
        "ring_stage"]   # the lane simulates both
minutes = 40

[[bench]]
name = "model"
command = "tclsh lane.tcl model"
cell = ["chain", "ring_stage"]

[[bench]]
name = "ring"
deck = "benches/ring.sp"
cell = ["ring_stage"]

[[bench]]
name = "logic"
command = "python3 logic.py --work \"$SIGNOFF_DIR\""
no_corners = "the RTL bench runs once"

[[bench]]
name = "signal_detect"
deck = "benches/signal_detect.sp"
cell = ["chain"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
cell = ["chain"]
