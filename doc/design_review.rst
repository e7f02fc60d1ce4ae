# DIETRA design review table

The findings of the plan's design review (R1..R10) and of the second review (issue 4,
cases C1 and C2), each with the test or run that answers it and what that run showed.
All figures are schematic simulations (ngspice, sky130 combined models, estimated wire
loads); none is from an extracted layout yet. "tt" is tt, 1.8 V, 27 C; ss_cold is ss,
1.62 V, -40 C; ff_hot is ff, 1.98 V, 125 C. Runs: `signoff sim signoff/dietra.toml BENCH
--corner C --at iref=I [--samples N]` (issue 1, 2026-12-23) and the whole `signoff run` of that day,
after design note 10.

The second review (issue 4) asked for its cases in doc/design_review.rst; they stand here, in
the one review table that the project keeps.

| # | Finding | Test or run | What it showed | State |
|---|---|---|---|---|
| R1 | Flips kick NB and PB | step bench (4 -> 8 and 8 -> 4), prints dv_nb_mv, dv_pb_mv, lead_ns; ramp prints extra_crossings | tt: dv_nb 0.74 mV (5 uA), 1.20 mV (20 uA), within the 1.3 % budget (about 1.1 / 1.9 mV), after the bias-line MIM capacitors (design note 8) and the keeper level (note 10); dv_pb 0 mV (PB falls monotonically); lead 21.4 ns (5 uA), 9.3 ns (20 uA); code 8 at both. ss_cold: 0.42 / 0.49 mV, lead 35 / 17 ns, code 8. ff_hot: 3.9 / 5.4 mV, lead -15 / -4 ns, code 7. extra_crossings 0 at tt, ss_cold, ff_hot, 8 seeds each | met at tt and ss_cold; open at ff_hot (row step_code, pending) |
| R2 | Copy area against the PB pole | N:1 turnaround (N = 4) is in the first cut; tau(PB) bench not written yet | step t_cross_ns (pin current passes T_7) 47 ns at 5 uA, 31 ns at 20 uA, tt; no separate tau(PB) figure yet | not run yet (the small-step block bench comes with issue 2's corners) |
| R3 | Detector pole and C[k] in the step budget | step bench prints t_cross_ns, t_vm_ns, lead_ns | tt: t_cross 47.3 / 31.0 ns, t_vm 128 / 70 ns (5 / 20 uA): C[7] needs 81 / 39 ns after the input crosses T_7; the sweep of the step start is not run yet | partly run |
| R4 | 1 MOhm beside the I_REF source | pin model 1 GOhm + 2 pF in every bench; function prints iref_err_pct; test case function_leaky_pin (1 MOhm) reads -9.09 % | iref_err_pct within -0.014 .. -0.004 % at all three corners, both I_REF (project row iref_pin, limit 0.1 %) | answered |
| R5 | Gain error has no budget | ramp prints gain_err_pct | tt, no mismatch: T_14 at 14.20 LSB (5 uA) and 14.39 LSB (20 uA), -2.1 % and -0.8 % (budget 1.5 %); with 8 seeds: -4.4 .. +1.9 % (tt, 5 uA), -6.0 .. +4.4 % over the three corners. Budget for the function row: systematic plus 3 sigma random under 3.4 % at T_14 (design note 12) | open: systematic part over budget at 5 uA (design notes 4, 11), random part see C1 |
| R6 | Waking from dark | function staircase at mid-code with a 5 us first level; wake bench; 0.1 LSB pedestal in dietra_core, cancelled in every group | function_tt 0 wrong codes at 5 and 20 uA; wake 416 ns (5 uA), 136 ns (20 uA) at tt | answered at tt; wake at other corners not run yet |
| R7 | MNM headroom at ss, 1.62 V, 125 C | anode bench prints mnm_margin_v | ss_cold, 20 uA, 320 uA: V(ANODE) 0.780 V; the mirror output (MNMC) has 0.42 V over Vdsat; MNM itself sits at M2 = 0.116 V, 25 mV over its Vdsat, matched to MNI by the self-cascode. The ss / 1.62 V / 125 C crossing is not run yet | not run yet at the crossing (issue 2) |
| R8 | Power's sign, and signed DNL/INL | p_mw = -VDD avg(i(VDD)) + V(IREF) I_REF; DNL and INL as largest magnitude; tests/run_tests.py (power_known reads +3.25 mW; ramp_worst_first / _last pick 0.4 LSB in both orders) | power 6.51 mW at tt, 20 uA, 16 LSB; 14 of 14 measurement tests pass | answered |
| R9 | Encoder SPICE without supply ports | build/logic/dietra_encoder.spice has VDD VSS ports, VPWR/VPB on VDD, VGND/VNB on VSS; benches/encoder_tt.spice | encoder_tt: CODE bits at 19 uV in reset, 1.29 uA clocked, 1.3 nA idle; function_tt: 0 wrong codes | answered at tt |
| R10 | CI time | ramp 16 LSB in 200 us, TMAX 20 ns; thresholds by interpolating meas | one ramp run takes about 1.5 min; halving the rate moves T_0 by 0.015 LSB (limit 0.02) | answered; wall time of the whole run in the CI log |
| C1 | Random gain error of MNR, MNI, MNM, MPD is not budgeted | project rows step_mismatch (8 samples, tt) and function_mismatch (4 samples, tt), both I_REF; ramp with 8 seeds prints gain_err_pct and each threshold | The case holds. `signoff sim ... function --corner tt --samples 8`: at 5 uA 4 of 8 samples read wrong codes (one code high from level 9..14 up, both ways); 20 uA: 0 in 8. sigma(T_14) 0.30 LSB (5 uA), 0.19 LSB (20 uA); sigma(T_k)/T_k about 2 % for every k, so the common gain term dominates. Step 4 -> 8: code 8 in all 8 samples at both I_REF (lead down to 6.1 / 4.6 ns). Budget written in design note 12 | still open, listed (function_mismatch); sizing comes with issue 2 |
| C2 | Only rising inputs are tested | function staircase runs up and back down through the same levels, code_errors counts both; step bench also runs 8 -> 4 (code_down) | function_tt: 0 wrong codes both ways at 5 and 20 uA; the fast 8 -> 4 step reads 5, not 4, at tt and ff_hot (4 at ss_cold; design note 9) | staircase: fixed; fast falling step: open, listed (falling_step) |
