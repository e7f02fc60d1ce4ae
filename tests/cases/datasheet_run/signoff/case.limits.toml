# datasheet test case: the locked part (test input of tests/test_datasheet.py)
kind = "models"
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

[[spec]]
name = "dnl"
figure = "ramp.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 2
corners = ["tt", "ss_cold"]
at = { iref = ["5u", "20u"] }
about = "DNL, largest magnitude"

[[spec]]
name = "step_code"
figure = "step.code"
min = 8
max = 8
unit = "code"
at = { iref = ["5u", "20u"] }
about = "Code after the step"

[[spec]]
name = "anode"
figure = "anode.v_anode"
max = 1.1
unit = "V"
corners = ["ss_cold"]
at = { iref = "20u" }
about = "Anode voltage at 320 uA"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 10
unit = "mW"
corners = ["tt"]
at = { iref = "20u" }
about = "Supply power"

[[spec]]
name = "model_agreement"
figure = "model.err_lsb"
max = 0.25
unit = "LSB"
at = { iref = ["5u", "20u"] }
about = "Model against transistors"
