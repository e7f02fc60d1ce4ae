# datasheet test case: the drawn array's locked part (test input of tests/test_datasheet.py)
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "first_transition"
figure = "first.first_lsb"
cell = "dietra_array"
min = 0.1
max = 0.9
unit = "LSB"
samples = 2
at = { iref = "5u" }
about = "First transition of the drawn array"
