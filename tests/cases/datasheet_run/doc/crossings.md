# datasheet test case: a crossings record (test input of tests/test_datasheet.py)

GENERATED (schematic, no mismatch).

| Run | Figures |
|---|---|
| hot_iref_20u (anode) | v_anode = 0.67 |
| hot_iref_5u (first) | first_lsb = 0.497 |
| hot_iref_5u (step) | code = 7, code_down = 5, lead_ns = -2.07 |
