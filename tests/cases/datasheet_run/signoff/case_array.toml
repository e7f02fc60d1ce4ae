# datasheet test case: the drawn array's configuration (test input of tests/test_datasheet.py)
include = "signoff/case_array.limits.toml"
