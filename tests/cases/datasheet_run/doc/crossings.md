# datasheet test case: a crossings record (test input of tests/test_datasheet.py)

GENERATED (schematic, no mismatch).

| Run | Array | Figures |
|---|---|---|
| hot_iref_20u (anode) | extracted | v_anode = 0.67 |
| hot_iref_5u (first) | extracted | first_lsb = 0.497 |
| hot_iref_5u (fall) | extracted | fall_ns = 347.5, y0_swing_v = 0.044 |
| hot_iref_5u (keeper) | schematic (ammeter copy) | keeper_pct_max = 0.1, k_min_v = 0.41 |
| hot_iref_5u (step) | extracted | code = 7, code_down = 5, lead_ns = -2.07 |
