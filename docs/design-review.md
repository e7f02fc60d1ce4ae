# DIETRA design review table

The findings of the plan's design review (R1..R10) and of the second review (issue 4,
cases C1 and C2), each with the test or run that answers it and what that run showed.
All figures are schematic simulations (ngspice, sky130 combined models, estimated wire
loads); none is from an extracted layout yet. "tt" is tt, 1.8 V, 27 C; ss_cold is ss,
1.62 V, -40 C; ff_hot is ff, 1.98 V, 125 C. Runs: `signoff sim signoff/dietra.toml BENCH
--corner C --at iref=I` (issue 1, 2026-12-23) and the whole `signoff run` of that day.

| # | Finding | Test or run | What it showed | State |
|---|---|---|---|---|
| R1 | Flips kick NB and PB | step bench (4 -> 8 and 8 -> 4), prints dv_nb_mv, dv_pb_mv, lead_ns; ramp prints extra_crossings | tt: dv_nb 1.34 mV (5 uA), 2.53 mV (20 uA) after the bias-line MIM capacitors (5.8 mV before, design note 8); dv_pb 0 mV (PB falls monotonically); lead 12.4 ns (5 uA), 3.4 ns (20 uA); code 8 at both. extra_crossings 0 at tt, ss_cold, ff_hot, 8 seeds each. dv_nb is still above the 1.3 % budget (about 1.1 mV at 5 uA, 1.9 mV at 20 uA) | open (issue 2): kick still 1.2-1.4 x budget, lead thin |
| R2 | Copy area against the PB pole | N:1 turnaround (N = 4) is in the first cut; tau(PB) bench not written yet | step t_cross_ns (pin current passes T_7) 47 ns at 5 uA, 31 ns at 20 uA, tt; no separate tau(PB) figure yet | not run yet (the small-step block bench comes with issue 2's corners) |
| R3 | Detector pole and C[k] in the step budget | step bench prints t_cross_ns, t_vm_ns, lead_ns | tt: t_cross 47 / 31 ns, t_vm 137 / 76 ns (5 / 20 uA): C[7] needs 90 / 45 ns after the input crosses T_7; the sweep of the step start is not run yet | partly run |
| R4 | 1 MOhm beside the I_REF source | pin model 1 GOhm + 2 pF in every bench; function prints iref_err_pct; test case function_leaky_pin (1 MOhm) reads -9.09 % | tt: iref_err_pct -0.013 % at 5 uA | answered at tt |
| R5 | Gain error has no budget | ramp prints gain_err_pct | tt, no mismatch: -2.2 % at 5 uA (budget 1.5 %); with 8 seeds: -4.3 .. +1.9 % (tt, 5 uA), -5.9 .. +4.5 % over the three corners | open: systematic part over budget (design note 4), random part see C1 |
| R6 | Waking from dark | function staircase at mid-code with a 5 us first level; wake bench; 0.1 LSB pedestal in dietra_core, cancelled in every group | function_tt 0 wrong codes at 5 and 20 uA; wake 422 ns (5 uA), 136 ns (20 uA) at tt | answered at tt; wake at other corners not run yet |
| R7 | MNM headroom at ss, 1.62 V, 125 C | anode bench prints mnm_margin_v | ss_cold, 20 uA, 320 uA: V(ANODE) 0.780 V; the mirror output (MNMC) has 0.42 V over Vdsat; MNM itself sits at M2 = 0.116 V, 25 mV over its Vdsat, matched to MNI by the self-cascode. The ss / 1.62 V / 125 C crossing is not run yet | not run yet at the crossing (issue 2) |
| R8 | Power's sign, and signed DNL/INL | p_mw = -VDD avg(i(VDD)) + V(IREF) I_REF; DNL and INL as largest magnitude; tests/run_tests.py (power_known reads +3.25 mW; ramp_worst_first / _last pick 0.4 LSB in both orders) | power 6.51 mW at tt, 20 uA, 16 LSB; 14 of 14 measurement tests pass | answered |
| R9 | Encoder SPICE without supply ports | build/logic/dietra_encoder.spice has VDD VSS ports, VPWR/VPB on VDD, VGND/VNB on VSS; benches/encoder_tt.spice | encoder_tt: CODE bits at 19 uV in reset, 1.29 uA clocked, 1.3 nA idle; function_tt: 0 wrong codes | answered at tt |
| R10 | CI time | ramp 16 LSB in 200 us, TMAX 20 ns; thresholds by interpolating meas | one ramp run takes about 1.5 min; halving the rate moves T_0 by 0.015 LSB (limit 0.02) | answered; wall time of the whole run in the CI log |
| C1 | Random gain error of MNR, MNI, MNM, MPD is not budgeted | ramp with 8 seeds prints gain_err_pct; step and function run without mismatch so far | random gain error: 8 seeds span -4.3 .. +1.9 % at tt, 5 uA (sigma about 2 %), against the step's 0.5 LSB margin at T_7 (6.7 %) | still open, listed: budget and sizing, and step/function rows with seeds, come with issue 2 |
| C2 | Only rising inputs are tested | function staircase runs up and back down through the same levels; step bench also runs 8 -> 4 | function_tt: 0 wrong codes both ways at 5 and 20 uA; the fast 8 -> 4 step reads 5, not 4, at tt (design note 9) | staircase: fixed; fast falling step: open, listed |
