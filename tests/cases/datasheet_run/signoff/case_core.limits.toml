# datasheet test case: the drawn core's locked part (test input of tests/test_datasheet.py)
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "anode"
figure = "anode.v_anode"
cell = "dietra_core"
max = 1.1
unit = "V"
corners = ["ss_cold"]
at = { iref = "20u" }
about = "Anode voltage at 320 uA, the drawn core alone"
