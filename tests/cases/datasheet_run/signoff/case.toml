# datasheet test case: the project's configuration (test input of tests/test_datasheet.py)
include = "signoff/case.limits.toml"

[[spec]]
name = "gain_error"
figure = "ramp.gain_err_pct"
min = -0.5
max = 0.5
unit = "%"
at = { iref = ["5u", "20u"] }
about = "Systematic gain error"
