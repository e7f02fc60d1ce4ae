* datasheet test case: the top cell's pins only (test input of tests/test_datasheet.py)
.subckt dietra ANODE IREF CLK RST_N CODE0 CODE1 CODE2 CODE3 VDD VSS
.ends
