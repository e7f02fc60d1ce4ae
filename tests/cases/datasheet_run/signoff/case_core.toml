# datasheet test case: the drawn core's configuration, extracted with wire resistance (test
# input of tests/test_datasheet.py)
include = "signoff/case_core.limits.toml"

[[cell]]
name = "dietra_core"
layout = "build/layout/dietra_core.gds"
parasitics = "rc"
schematic = ["cells/dietra_core.spice"]

[[bench]]
name = "anode"
deck = "benches/anode.spice"

[[bench]]
name = "ir"
command = "python3 benches/ir_bench.py"
cell = "dietra_core"

[[spec]]
name = "ir_mirror"
figure = "ir.ir_mv"
max = 0.5
unit = "mV"
corners = ["tt", "ff_hot"]
at = { iref = "20u" }
about = "Largest gate difference, copy against MPD or group against MNR"

[[bench]]
name = "thresholds"
command = "python3 benches/ir_thresholds.py"
cell = "dietra_core"
