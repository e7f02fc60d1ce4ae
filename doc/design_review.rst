DIETRA design review
====================

The plan was reviewed five times before and during the work: R1 to R10 on the first plan,
nothing simulated; C1 and C2, a second review of the plan; R11 to R21 on the first cut's
runs and on revision 2 of the plan (the comparator's copy cascodes, keeper level, gain-error
budget, N = 8, the drawn array); R22 to R26 on the whole run of revision 2 with the drawn
array, R27 to R30 on revision 3 of the plan (the comparator node clamped on both sides;
CI time, the main job and the encoder's constraints), and R31 to R33 on revision 4 of the plan
(the whole core drawn, its mirrors wired Kelvin and judged with wire resistance). Revision 4
is built and drawn. Each
finding's failing case, severity, fix (or the reason for none), the test or run that answers
it, and what that run showed. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot
(ff, 1.98 V, 125 C); I_REF 5 and 20 uA. Runs: ``signoff sim signoff/dietra.toml BENCH
--corner C --at iref=I`` and the whole ``signoff run`` of both configurations (`RUN` below:
commit 09d1b0c, and commit c48d4eb, whose figures of the same circuit are equal; `RUN24`:
commit 491a511, the clean-clone CI run with the routed encoder, the reset synchroniser and
the cut step control, all revision 2, 2026-12-24; `RUN3`: commit 52606b5, the clean-clone CI
run of revision 3, 2026-12-25), on the extracted array unless a row says schematic;
``make keeper`` and ``make fall`` (the keeper bench on its schematic ammeter copy, the fall
bench on the extracted array, commit dbd096c's circuit, 2026-12-25); crossings: ``make
crossings``, doc/crossings.md (the same day).
Revision 4's runs: ``signoff sim signoff/dietra_core.toml ir`` (the core's resistive
extraction), ``make ir`` (doc/ir.md) and `RUN4`, the clean-clone CI of commit 3b0129a
(2026-12-25, all three configurations whole; its figures in README.md and doc/datasheet.md). Design failures met on the way, with cause and fix: doc/design_notes.md
(notes 1 to 49).

Severity: *high* breaks a binding row at some corner; *medium* eats a budget or a project
row; *low* a figure or a check of the process.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - What it showed
   * - R1
     - Flips kick NB and PB: the 4 -> 8 LSB step, groups 4..6 leave triode and lift every
       sink about 10 %
     - high
     - A cascode and a keeper per group, NB and PB stiff (N:1 turnaround); MIM capacitors
       on the bias lines (40 pF on NB, 5 pF on VC, 2.5 pF on VK and VCP); the keep level
       held above the units' 98 % saturation point up to the largest deficit (revision 2,
       design notes 8, 10, 15)
     - step bench: dv_nb_mv, dv_pb_mv, lead_ns, 4 -> 8 and 8 -> 4, both I_REF, every corner;
       ramp: extra_crossings
     - Extracted array, RUN: dv_nb 0.77 / 0.90 mV at tt, 0.54 / 0.55 mV at ss_cold, 1.63 / 2.18 mV at ff_hot (5 / 20 uA; budget about 1.1 / 1.9 mV, so ff_hot misses it); dv_pb 0 mV at every corner; code 8 except ff_hot, 5 uA (7); extra_crossings 0 in all 48 ramp samples. RUN3 (revision 3,
       the keeper on C[k], X[k] still): dv_nb 0.29 / 0.45 mV (tt), 0.23 / 0.37 (ss_cold), 0.42 /
       0.76 (ff_hot), within budget at every corner; code 8 everywhere. Met
   * - R2
     - Copy area against the PB pole: PB carries 20 to 30 pF, tau 45 to 106 ns
     - high
     - N:1 turnaround, N = 8 in revision 2 (R17)
     - step bench prints t_pb_ns (PB's lag behind the pin current at 63 %)
     - See R17: t_pb 27.5 / 12.5 ns at tt, 21.3 / 9.9 ns at ss_cold, 36.9 / 17.3 ns at ff_hot (5 / 20 uA)
   * - R3
     - The step's budget left out the detector pole and under-counted C[k]
     - high
     - One charge budget for the step; MNI in weak inversion; C[k] without the copy's drain
       (copy cascodes, R11); INV1's trip raised for the keeper (note 17)
     - step bench: t_cross_ns, t_vm_ns, lead_ns; the crossings' step runs
     - RUN: t_cross 49.3 / 31.3 ns (tt), 45.7 / 30.4 (ss_cold), 55.9 / 32.8 (ff_hot); t_vm 130 / 60, 103 / 42, 159 / 71 ns; lead 19.3 / 19.7, 44.8 / 35.7, -9.6 / 8.3 ns. The budget holds but at ff_hot, 5 uA (row step_code, pending). RUN3: t_cross 47.3 / 30.7 ns (tt), 43.8 / 29.9 (ss_cold), 53.4 / 32.0 (ff_hot); t_vm 100 / 54, 90 / 52, 115 / 59 ns; lead 49.2 / 25.6, 57.6 / 26.6, 35.1 / 20.5 ns: met at every corner
   * - R4
     - A 1 MOhm beside the I_REF source steals 7 to 15 % at 5 uA
     - high
     - Pin model 1 GOhm with 2 pF in every bench; project row iref_pin
     - function prints iref_err_pct; test case function_leaky_pin reads -9.09 %
     - iref_err_pct -0.0138 .. -0.0036 % over every function run of RUN (row iref_pin met)
   * - R5
     - Gain error had no budget
     - medium
     - Budgets R14 and R19; project rows gain_error and gain_sigma
     - ramp prints gain_err_pct
     - see R14
   * - R6
     - Waking from dark: the first reads of a level after the dark read 0
     - high
     - Staircase at mid-code with a 5 us first level; 0.1 LSB pedestal cancelled in every
       group; wake time in the datasheet
     - function (staircase), wake bench
     - function_tt and function read every first level right at every corner (RUN); wake from dark to 1 LSB on revision 2 with the extracted array (`signoff sim signoff/dietra.toml wake`, 5 / 20 uA): 416 / 136 ns at tt, 346 / 106 ns at ss_cold, 516 / 166 ns at ff_hot (doc/datasheet.md)
   * - R7
     - MNM loses headroom at ss, 1.62 V, 125 C, where no locked corner looks
     - medium
     - Budget MNM's margin over ss_cold and ss / 1.62 V / 125 C; self-cascoded MNI and MNM
     - anode bench (mnm_margin_v: the MNMC output's margin over Vdsat), ss_cold and the
       crossing ss_lowv_hot
     - RUN, ss_cold, 20 uA, 320 uA: V(ANODE) 0.780 V, the MNMC output 0.409 V over Vdsat; crossing ss / 1.62 V / 125 C (schematic): 0.711 V and 0.52 V. MNM itself sits near its Vdsat by design of the self-cascode. With the input's cascodes (note 57; `make anode-margins`, schematic, 320 uA, 20 uA): MNMC's drain M3 0.33 / 0.34 / 0.17 V over its Vdsat at ss_cold / tt / ff_hot; MNMK in triode at ss_cold (PB 0.57 V, under ANODE's 0.78 V: -0.16 V), saturated at tt and ff_hot (0.13, 0.57 V)
   * - R8
     - Power's sign, and DNL or INL as a signed maximum
     - medium
     - p_mw = -VDD avg(i(VDD)) + V(IREF) I_REF; DNL and INL as largest magnitude
     - tests/run_tests.py (power_known, ramp_worst_first and _last, keeper_worst_first and
       _last)
     - power 8.85 mW at tt, 20 uA, 16 LSB (RUN); tests/run_tests.py: 22 of 22 measurement tests pass
   * - R9
     - The encoder's SPICE had no supply ports
     - high
     - Ports clk rst_n t0..t14 code0..code3 VDD VSS, kit cells' supplies mapped by name
     - benches/encoder_tt.spice; function_tt
     - CODE bits at 19 uV in reset, encoder current flows when clocked (first cut); function_tt
       0 wrong codes (RUN, tt, both I_REF)
   * - R10
     - CI time: a slow ramp without a step limit takes hours
     - medium
     - Ramp 16 LSB in 200 us with TMAX 20 ns, interpolated thresholds
     - CI log's wall time
     - The clean-clone CI run of commit c48d4eb (with the model, the encoder benches, the flow
       and faults F1, F2, F4): make test took 4941 s, 82 minutes on 8 cores (within CI's 120,
       not within the 30 aimed). signoff's spec group took 3804 s (a function run on the
       extracted array takes about 13 to 15 minutes of one core, and 16 of them run; a model
       run 3.5 to 5 minutes), the faults 1010 s. Missed then; RUN24 took 35.8 minutes (R24)
   * - R11
     - At ff_hot the keep level fell into the units' triode edge (X[7] 0.21 V); C[k]
       carried the copy's 200 um drain
     - high
     - Keepers at 5 um per unit, their bias replica at the largest deficit's density, YR
       above Vdsat + 50 mV and the 98 % point at every corner; a PMOS cascode between each
       copy and C[k], the same on MPD (notes 13, 15)
     - step bench at every corner, both I_REF; DC runs of an ammeter copy of the array
     - RUN: step code 8 at every corner and I_REF but ff_hot, 5 uA (7, lead -9.6 ns); keep level above the 98 % point by design (0.26 V against 0.24 V at ff_hot, 5 uA, DC run); C[k]'s extracted wiring 17.5 .. 28.3 fF; C[k]'s total with the cascode drains and INV1 against the 60 fF budget was not measured
   * - R12
     - A fast falling input (8 -> 4 LSB) reads one code high
     - low
     - Revision 2: none (a keeper on the copies would cost about 11.5 mW). Revision 3's high
       clamp holds a surplus up to 0.75 LSB; comparator 4's surplus at 8 LSB is 3.5 LSB, so
       its copy still leaves triode. Stated as a datasheet figure (code_down)
     - step bench prints code_down at every corner, both I_REF
     - RUN3: code_down 4 at tt, 20 uA and at ss_cold (both I_REF), 5 at tt, 5 uA and at
       ff_hot (revision 2: 5 everywhere)
   * - R13
     - MPD was not in the drawn array
     - medium
     - MPD's 8 fingers and their cascodes in dietra_array, spread among the copies in two
       PMOS rows with dummies
     - LVS of the array (signoff/dietra_array.toml); gain_err_pct on the extracted array
     - LVS matches with MPD in the array (signoff run signoff/dietra_array.toml, SIGNOFF PASS)
   * - R14
     - Gain error over budget, systematic and random (first cut: -3.1 % at ff_hot, 5 uA;
       about 2 % sigma at 5 uA)
     - high
     - Copy cascodes matched on MPD, 8 / 5 um units, INV1's trip raised; three attempts on
       the input mirror and the trip (notes 14, 16, 17). Not met: the copy cascodes' DIBL at
       ff_hot and the input mirror's ratio against the anode pole
     - project rows gain_error (every corner, both I_REF) and gain_sigma (8 samples);
       function at every corner; function_mismatch
     - gain_error (no mismatch, RUN): -2.74 % at ff_hot, 5 uA; -2.57 (ff_hot, 20 uA), -1.65 (ss_cold, 20 uA), -1.14 (tt, 5 uA), -0.63 (tt, 20 uA), -0.26 (ss_cold, 5 uA, within); sigma of the 8 samples' gain error 0.87 % (tt, 20 uA), 1.31 % (tt, 5 uA), 1.19 / 1.58 % (ss_cold, 20 / 5 uA), 0.69 / 1.04 % (ff_hot, 20 / 5 uA); function reads 2 wrong codes at ff_hot, 5 uA (note 19), 0 elsewhere; function_mismatch 0 in 8 samples. RUN3 (revision 3): gain_error -2.84 % (ff_hot, 5 uA), -2.54 (ff_hot, 20 uA), -1.24 (tt, 5 uA), -0.49 (tt, 20 uA), -0.23 (ss_cold, 5 uA), +0.53 (ss_cold, 20 uA; the keeper's share there is gone, R18); sigma 1.57 / 1.00 % (tt, 5 / 20 uA), 1.88 / 1.22 (ss_cold), 1.26 / 0.80 (ff_hot); attempt of note 38; function 0 wrong codes everywhere. Still missed (pending)
   * - R15
     - The crossings were in no configuration
     - medium
     - crossings/dietra_crossings.toml (outside signoff/), make crossings
     - doc/crossings.md (revision 2: schematic; revision 3: anode, first, step and fall on
       the extracted array, the keeper bench on its schematic copy)
     - Revision 2: all anode and first-transition figures within their rows at the five
       crossings; the step at ff, 1.62 V, 125 C, 5 uA read 7 (lead -2.1 ns, note 20).
       Revision 3 (make crossings, 2026-12-25): anode 0.675 .. 0.746 V, first transition
       0.451 .. 0.487 LSB, every step 8 (leads 15.5 .. 65.2 ns), the fall 214 .. 348 ns at
       5 uA; the window K .. H missed at 1.62 V, 125 C, 20 uA (R28). Met for every row
   * - R16
     - The review table was not where the specification puts it
     - low
     - This file, doc/design_review.rst; docs/ moved to doc/
     - this file
     - answered
   * - R17
     - The PB pole was 2 to 3 times its budget (N = 4: 34 ns at tt, 43 ns at ff_hot, 5 uA)
     - high
     - N = 8 (MNM = 8 x MNI, MPD 8 fingers); the copy cascodes on their own bias line VCP
       add no gate to PB
     - step bench: t_pb_ns at every corner, both I_REF
     - RUN: t_pb 27.5 / 12.5 ns (tt), 21.3 / 9.9 (ss_cold), 36.9 / 17.3 (ff_hot), against 15 / 8 ns budgeted and 34 / 17 ns measured on the first cut at tt: met at 20 uA but for ff_hot, over budget at 5 uA. RUN3: 27.0 / 12.4, 21.1 / 9.7, 36.0 / 17.2 ns, the same (PB's load unchanged); the step holds with it (R22)
   * - R18
     - A higher keep level leaves the keeper on at the trip
     - medium
     - Revision 2: XR above YR (note 23, missed at ss_cold, 20 uA by 16 x). Revision 3: the
       keeper on C[k] with its gate from VM + Vgs(MKD), MKD (160 / 1 um at I_REF/190) at the
       current density of a keeper at 0.025 % of its group, VM from an INV1 replica, so every
       keeper at the trip (C[k] = VM) carries that share at every corner and supply (notes 34,
       36); MNR's drain held by MCR at the units' level
     - keeper bench (make keeper: each keeper's current at its trip, three corners, both
       I_REF, schematic ammeter copy)
     - make keeper (revision 3), keeper_pct over (2k+1) I_REF/2, k = 14 / the largest (k = 0,
       whose group also sinks the 0.5 LSB pedestal unit, so it is half that of its whole
       group): 0.061 / 0.168 % (tt, 5 uA), 0.045 / 0.106 % (tt, 20 uA), 0.048 / 0.133 %
       (ss_cold, 5 uA), 0.034 / 0.091 % (ss_cold, 20 uA), 0.082 / 0.192 % (ff_hot, 5 uA),
       0.056 / 0.135 % (ff_hot, 20 uA); every k >= 4 within 0.1 % at every corner; over it:
       k = 0 at five of the six pairs, k = 1 at tt and ff_hot, 5 uA, k = 2 and 3 at ff_hot,
       5 uA (at most 0.00096 LSB on T_0). Revision 2: up to 2.69 %. Met for k >= 4; the low
       groups' excess is stated, not fixed (a lower share costs K at ff_hot, 20 uA, note 36)
   * - R19
     - The gain sum left out T_14's own error
     - medium
     - Units 8 / 5 um (4 x the first cut's area, W/L kept)
     - gain_sigma, function_mismatch
     - gain_sigma over 1.0 % at four of six corner and I_REF pairs (see R14); pending. RUN3: the same four (1.88 % at ss_cold, 5 uA); function_mismatch 0 in all 8 samples; the shares priced in note 39 (R29)
   * - R20
     - MNI:MNM's matching and the anode pole pull against each other
     - high
     - Sized together against the step at ff_hot: the matched input (56 um2 MNI, sigma
       0.57 %) put the anode pole at 39 ns at ff_hot and lost the step at both I_REF, so the
       first cut's fast MNI stays (note 16)
     - step at ff_hot, 5 uA: t_cross_ns, t_pb_ns; block runs of the input mirror
     - t_cross 55.9 ns (first cut's MNI) against 67.9 ns (matched MNI) at ff_hot, 5 uA
   * - R21
     - The step's budget left out X[7]'s rise
     - high
     - Revision 2: keeper replica at the largest density, half-width lvt sink cascodes tried
       and taken back (note 18). Revision 3: X[7] no longer rises (R22); the step prints
       x7_swing_mv in place of x7_rise_ns, which means nothing once X holds still
     - step bench (x7_swing_mv)
     - RUN: x7_rise 66 / 24 ns (tt), 49 / 9 (ss_cold), 83 / 33 (ff_hot). RUN3: X[7] moves
       9.2 .. 16.9 mV; the step's lead at ff_hot, 5 uA 35.1 ns (R22). Answered by R22
   * - R22
     - The comparator's charge sits on the wrong node: X[7] climbs 0.3 V through some 1.3 pF
       before C[7] moves (step_code at ff_hot, 5 uA reads 7; step_mismatch at tt, 5 uA)
     - high
     - Revision 3: the keeper moves to C[k] (drain VDD, source C[k]); the sink cascode stays
       saturated in both states and only C[k] swings, from K to VM; the step prints
       x7_swing_mv (notes 34, 37, 40)
     - step bench (x7_swing_mv, lead_ns, every corner); step_code, step_mismatch
     - RUN3: step_code 8 at every corner and I_REF, lead 49.2 / 25.6 ns (tt, 5 / 20 uA),
       57.6 / 26.6 (ss_cold), 35.1 / 20.5 (ff_hot; budget 30 ns at 5 uA: met); step_mismatch 8
       in all 16 samples (leads 25.4 .. 53.2 ns at 5 uA, 18.1 .. 28.0 at 20 uA); x7_swing
       9.2 .. 16.9 mV (budget 10 mV: over by up to 6.9 mV at ff_hot, 20 uA; X[7] follows C[7]
       by about 1/56 through the sink cascode, note 37), against revision 2's 0.3 V climb.
       Met (rows); the swing budget missed, stated
   * - R23
     - The fall into the lowest code waits for copy 0 to leave triode (function at ff_hot,
       5 uA: 2 wrong codes)
     - high
     - Revision 3: a high clamp on C[k] (lvt PMOS 20 / 2 um, bulk on C[k], gate VH = VM -
       Vsg(MHD)) into its own limit source (0.75 LSB, line VL), so copy and cascode stay
       saturated for a surplus up to I_LIM; the pedestal P = 0.5 LSB (input diode's pole at
       0.25 LSB + P, 5 uA, about 107 ns at 125 C); a fall bench (1 -> 0.25 LSB) as a make
       target (notes 34 to 36, 40)
     - fall bench at every corner (make fall); function; the step's code_down
     - make fall (extracted array): comparator 0 released after 249 / 93 ns (tt, 5 / 20 uA),
       206 / 74 ns (ss_cold), 359 / 124 ns (ff_hot), budget 400 ns at 5 uA: met; Y[0] moves
       35 .. 86 mV (revision 2: 0.47 V); crossings 214 .. 348 ns at 5 uA. RUN3: function 0
       wrong codes at every corner and I_REF (revision 2: 2 at ff_hot, 5 uA). Met
   * - R24
     - CI ran 82 to 105 minutes against CI's 120-minute limit; a function run took 13 to 29
       minutes of one core and F1 reran two of them
     - high
     - Each deck's step control measured and cut (KLU in the function, ramp, step and model
       decks; TMAX 50 / 100 / 5 ns on the staircase / ramp / step; Gear integration at the
       default TRTOL on the staircase, notes 27 to 29); F1 aimed at the step (T7 and T8
       crossed: code 7); both configurations run at once; no row, corner, I_REF, sample,
       level or read edge dropped
     - The clean-clone CI log's wall time; core-minutes per bench read from the run
       (scripts/run_times.py), in the budget table below
     - RUN24: the clean-clone CI (empty HOME, idle 8-core machine) took 35.8 minutes
       (make test 2,145 s; signoff/dietra.toml 2,066 s, of which the faults 282 s, with
       signoff/dietra_array.toml beside it), 234 CPU-minutes, against 82 minutes before;
       SIGNOFF OPEN with the same five pending rows, F1 to F4 caught. Every figure of the
       run within its noise of revision 2's run (README, Results: at most 0.004 LSB in any
       threshold, about 0.03 % in gain_error, 0.2 ns in the step's times; every code the
       same). Met (<= 45 min); the 30-minute aim missed, see the budget below. RUN3
       (revision 3): 33.7 minutes (make test 2,023 s), 222 CPU-minutes; SIGNOFF OPEN with two
       pending rows (gain_error, gain_sigma), F1 to F4 caught; dietra_array SIGNOFF PASS
   * - R25
     - The main job (make) took half an hour and printed nothing until the end
     - medium
     - make runs both typical function runs at once (scripts/typical.sh) and prints a line as
       each ends (bench, corner, I_REF, code_errors, minutes) and each level's two codes
     - make in a fresh clone of commit 9f421aa, idle 8-core machine
     - 8.2 minutes in all (netlists 1.1 min, the function runs 6.7 and 7.1 min beside each
       other), 0 wrong codes at both I_REF, a line per run as it ended. Revision 3 (commit
       52606b5, fresh clone, idle machine): 8.0 minutes, the runs 6.7 and 6.8 min, 0 wrong
       codes. Met (<= 10 min). Revision 4: not rerun in a fresh clone; a function run on the
       drawn core took 16 to 20 minutes in the second whole run beside nine others and 14
       minutes beside five (revision 3: about 8 and 7), so make now takes about 15 minutes:
       missed (R33: the drawn input's fingers, note 50)
   * - R26
     - The flow buffered the asynchronous inputs for hold (52 of 99 cells); RST_N's release
       had no synchroniser
     - medium
     - A two-flop reset synchroniser (asynchronous assert, release on CLK); false path for
       hold from T[14:0] and from RST_N, with the reasons in the SDC; plain buf_2 port
       buffers; the transistor benches simulate the routed netlist, proven equal to the RTL
       (note 31)
     - flow (slacks, cells, hold_buffers_on_t: project row flow_hold_buffers_on_t);
       encoder_reset (sync_errors: project row logic_reset_sync; RTL, Yosys and routed
       gates); encoder_bench; F4
     - RUN24: routed encoder 72 cells (99 before), 2 hold buffers, both on the synchroniser's
       nets (32 hold and 20 delay port buffers before), none on T[14:0]
       (flow_hold_buffers_on_t 0, met); setup / hold slack 157.1 / 0.99 ns (slow), 158.9 /
       0.22 ns (fast); 0 route violations; the routed netlist proven equal to the RTL
       (21 equivalence cells, 17 flops paired); encoder_reset: 0 unknown outputs, 0 of 60
       synchroniser checks failed (logic_reset_sync, met), in the RTL, the Yosys gates and
       the routed gates; encoder_bench: 0 failures of 10,819 checks; F4 caught. Met
   * - R27
     - K cannot be biased at ss_cold, 20 uA while X[k] sits at revision 2's XR (0.73 V)
     - high
     - Revision 3: with the keeper off X[k], XR = NB - Vgs(MXF), a 40 / 1 um lvt follower in
       weak inversion at I_REF/2 under the pin's own unit Vgs: X[k] at Vdsat(unit) + 40 ..
       100 mV; MNR's drain held there by MCR (note 34)
     - keeper bench, every corner and both I_REF (XR, K, VK, VM, H, VH, both cascode edges)
     - make keeper: XR 0.209 / 0.256 V (tt, 5 / 20 uA), 0.188 / 0.226 (ss_cold), 0.240 /
       0.296 (ff_hot); K at the largest deficit (group 14 in the dark) 0.520 / 0.485, 0.489 /
       0.455, 0.503 / 0.465 V against the sink cascode's edge (X + Vdsat) 0.306 / 0.398,
       0.271 / 0.345, 0.359 / 0.472 V: above it by 50 mV or more but at ff_hot, 20 uA (7 mV
       under it, group 14 in the dark only, note 36); VK 1.17 .. 1.31 V (revision 2 needed
       about 1.83 V at ss_cold, 20 uA). Met but at that one point
   * - R28
     - The clamps' cut-offs were priced per nU_T and without INV1's spread
     - high
     - Revision 3: VK and VH tied to an INV1 replica (MRP, MRN: INV1's devices, node VM), so
       VM's drift with VDD and its corner moves K and H with it; the keeper's and the clamp's
       currents at the trip fixed by the density of MKD and MHD; the clamp's bulk on its source
       (an lvt PMOS at ff_hot conducts at Vsg = 0, and with its bulk on VDD VH would sit under
       ground at ss_cold, note 35); INV1 at P1 1 / N1 2 um: VM 0.71 / 0.78 / 0.83 V
     - keeper bench (both clamps at the trip, every corner), crossings, step
     - make keeper: clamp at the trip 0.0034 .. 0.0075 LSB (budget 0.01 LSB); H at a 0.5 LSB
       surplus against the copy cascode's edge: 1.057 / 1.352 V (tt, 5 uA), 0.960 / 1.251
       (ss_cold, 5 uA), 1.098 / 1.436 (ff_hot, 5 uA) within; 1.099 / 1.069 (tt, 20 uA), 0.991
       / 1.002 (ss_cold, 20 uA), 1.189 / 1.101 (ff_hot, 20 uA) over it (note 36: the window
       is about 0.67 V where some 0.7 V is needed). Crossings (doc/crossings.md): at 1.62 V,
       125 C, 20 uA the copy cascode's edge falls to 0.75 V and K under the sink cascode's
       edge; every crossing step reads 8 (revision 2: 7 at ff, 1.62 V, 125 C, 5 uA), first
       transition 0.45 .. 0.49 LSB, fall 214 .. 348 ns. Met at 5 uA; the window at 20 uA and at
       the low-supply hot crossings missed, stated
   * - R29
     - The pedestal is sized on today's ANODE, and area spent on gain_sigma enlarges ANODE
       and PB
     - medium
     - Revision 3: P = 0.5 LSB sized on ANODE with the mirror gates (about 9 pF: 107 ns at
       0.25 LSB + P, 5 uA, 125 C); the table of note 39 prices each pair's share of
       gain_sigma (Monte-Carlo, 32 samples, tt, 5 uA: MNI:MNM 1.39 %, MNR:unit 0.74 %,
       copy:MPD 0.49 %) against the anode pole, P, PB's lag, the lead, the fall, power and
       area. Area not spent: units at 4 x (the first in line, no signal pole) buy 1.57 ->
       1.43 % for twice the block; the input pair, which would meet the row, costs the power
       row through P
     - that table (design notes 39); power, step, fall, gain_sigma
     - RUN3: power 9.76 mW (row 10 mW; the 9.5 mW target missed by 0.26 mW: P at 0.5 LSB
       and 15 clamps of 0.75 LSB); gain_sigma 1.88 % (ss_cold, 5 uA), 1.57 (tt, 5 uA), 1.26
       (ff_hot, 5 uA), 1.22 (ss_cold, 20 uA), 1.00 (tt, 20 uA), 0.80 % (ff_hot, 20 uA);
       pending. Answered by the table; the row stays open
   * - R30
     - CI cannot reach 45 minutes by cutting the function runs alone: the ramp (54 runs),
       the step, the model and the faults hold as much
     - high
     - A budget of core-minutes per bench that sums to at most 8 x 40 minutes, read from the
       CI run; the ramp and model runs cut by the same measurement as the function run
       (the ramp's TMAX 20 -> 100 ns with KLU: 290 -> 46 s; the model bench runs the ramp
       deck); the fall bench stays a make target outside CI (revision 3)
     - The budget table below, from the clean-clone CI run
     - Core-minutes of RUN24 in the budget table below: about 288 against a budget of 310
       (two benches over their line: the function runs and the drawn array's first-transition
       runs, stretched while both configurations share the cores); about 590 before. Met in
       sum. RUN3: 251 against 310, every bench within its line; the fall bench is the make
       target `make fall`, outside CI
   * - R31
     - A mirror's DC current runs past its gate taps, and a C-only extraction cannot see it:
       MPD's 2.4 mA climbed the PB column past copy row A's gate tap (revision 3 as drawn: copies
       +3.6 .. +5.8 mV and -2.0 .. -3.7 mV against MPD row by row, DNL -0.51 LSB at code 14, 20 uA)
     - high
     - The Kelvin rule: MPD's drain bar on met4 (6 um), fed at its left end, the PB Kelvin
       point, where the input's PB route lands; the gates on a current-free met2 column from
       it; the input mirror drawn the same way for ANODE; source vias along every copy strip;
       a met5 VDD plate over the copy rows; the gain row and the input on their own supply
       straps. The core extracted with wire resistance in signoff/dietra_core.toml: the
       project row ir_mirror (0.5 mV) by an operating point at 15 LSB, 20 uA; make ir for the
       thresholds (notes 44 to 47, 49)
     - ir (ir_mirror at tt and ff_hot, 20 uA), make ir, dnl and inl in signoff/dietra.toml
     - PB's and ANODE's gate pieces 0.000 mV apart (6.96 mV before); every sink group within
       0.24 mV of MNR; copies against MPD 1.49 mV at tt and 1.53 mV at ff_hot, copy 0 (5.83 mV
       before): the residue is 0.107 mV for each LSB that a copy carries less than MPD's
       fingers at 15 LSB (each finger's own source resistance in the extraction), which
       cancels at that copy's trip; beside it 0.25 mV at most. Three attempts recorded; the row
       stays open with its figure (signoff/pending). make ir (doc/ir.md, 20 uA, tt): DNL 0.034
       LSB on the resistive extraction (0.006 C only; revision 3 as drawn -0.51 LSB): met; but
       the thresholds fall from T_7 up, to -0.226 LSB at T_14 (gain -1.92 % against -0.30 %),
       a level-dependent part whose cause is open (note 49)
   * - R32
     - Listing the flat core breaks the probes into it (the step's xcore.xg7.mid and
       xcore.xar.x7, the fall's xar.y0), the anode deck's @m probes, the model's block runs
       and F1, F2
     - high
     - The decks probe the flat core's own names (xg7_mid, xar_x7, xar_y0); the anode row is an
       operating point with no @m probe, its Vdsat margins a `--schematic` make target (make
       anode-margins); dietra_input, dietra_array and dietra_gain stay listed for the model's
       block runs; every bench, F1 and F2 tried on the first extraction
     - signoff sim of step, anode, power, wake, ramp, function and model on the first
       extraction; F1 and F2 there (signoff run --only faults); the whole run RUN4
     - First extraction (commit 19273f9): step tt 20 uA code 8, lead 24.6 ns; function tt
       5 uA 0 wrong codes; ramp tt 5 uA DNL 0.007, gain error -1.27 %; anode 0.783 V (C only)
       and 0.814 V (resistive) at ss_cold; power 9.76 mW; wake 206 ns; model tt 20 uA 0.009
       LSB; F1 reads code 7 on the step (caught), F2 puts the model 0.49 .. 0.54 LSB off
       (caught), its build rebuilding the core. RUN4: see the table's figures (README)
   * - R33
     - The extracted input has no CI budget: Magic extracts each finger, about 540 devices,
       and a whole-cell dummy ring about 960 more
     - medium
     - Dummies from end fingers only (one dummy gate finger at each end of every row of
       fingers): the extracted core holds 2,109 devices against revision 3's 1,551 plus 600;
       a revision 4 column in the CI budget table
     - The device count of the core's extraction; the step on revision 3's and revision 4's
       extraction side by side (note 50); the clean-clone CI of RUN4 (scripts/run_times.py)
     - 2,109 devices (met: 2,151). The step at tt, 20 uA, both on one loaded machine:
       revision 3's netlist 111 s, revision 4's 139 s (+26 %), of which the input's fingers
       about 17 points (the same with the schematic input: 120 s). CI: see the budget table
   * - R34
     - Climb to 14 LSB at ff_hot, 5 uA: levels 12 to 14 one code high
     - high
     - Cascodes MNIK, MNMK: MNI and MNM at one drain level (notes 55-58)
     - function_climb
     - RUN5: 0 wrong codes (before: 14)
   * - C1
     - Random gain error of MNR, MNI, MNM, MPD not budgeted (second review)
     - high
     - Units and MNR at 4 x the area; rows step_mismatch (8 samples) and function_mismatch
       (4 samples) at tt
     - step_mismatch, function_mismatch, gain_sigma
     - RUN: step_mismatch reads 8 in 15 of 16 samples, 7 in one (tt, 5 uA, lead -3.9 ns; pending); function_mismatch 0 wrong codes in all 8 samples (met); gain_sigma see R14. RUN3: step_mismatch 8 in all 16 samples (met), function_mismatch 0 in all 8 (met)
   * - C2
     - Only rising inputs were tested (second review)
     - medium
     - The staircase runs up and back down; the step bench runs 8 -> 4 too; the fall bench
       (1 -> 0.25 LSB, R23)
     - function (both directions), step (code_down), make fall
     - RUN3: function 0 wrong codes both ways at every corner and I_REF (revision 2: 2 at
       ff_hot, 5 uA); code_down see R12; the fall see R23

CI time budget (R24, R30)
-------------------------

Core-minutes per bench: runs times minutes each. *RUN4*: the same reading of revision 4's
clean-clone CI (scripts/run_times.py on its three configurations). *Before*: revision 2's decks (SPARSE solver;
TMAX 5 / 20 / 2 ns on the staircase / ramp / step, TRTOL 1; F1 on function_tt), one run of
each bench measured at tt, 5 uA on the extracted array, five or six runs at once on the idle
8-core machine (design note 27), times the number of runs of the whole run; the clean-clone
CI of commit c48d4eb took 82 minutes (4,941 s: spec 3,804 s, faults 1,010 s) and R24 reads 13
to 29 minutes a function run there. *Budget*: the design target, set from the single runs
of note 27 before the whole run, summing to at most 8 x 40 = 320. *After*: read from
`RUN24`, the clean-clone CI run of commit 491a511, by ``python3 scripts/run_times.py
build/signoff/dietra build/signoff/dietra_array`` (each run's time from its command line's
and its log's file times). Both configurations run at once, so for part of the run up to 16
runs shared the 8 cores and each run's minutes are longer than alone: the same CI used 234
CPU-minutes in all (the shell's user time), against some 286 run-minutes summed here.
*RUN3*: the same reading of `RUN3`, the clean-clone CI of commit 52606b5 (revision 3, whose
extracted array holds the clamps and limit sources, with the step on Gear integration, note
41): 222 CPU-minutes (13,131 s user and 184 s system, /usr/bin/time around .ci/run),
251 run-minutes summed here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before: min a run / core-min
     - Budget, core-min
     - After (RUN24): core-min (longest run, min)
     - RUN3: core-min (longest run, min)
     - RUN4 (revision 4): core-min (longest run, min)
   * - function (function_tt, function, function_mismatch, iref_pin)
     - 14
     - 12.3 / 172
     - 115
     - 124.6 (11.6): over its line by 8 %
     - 108.1 (9.0)
     - 237.2 (20.0)
   * - ramp (dnl, inl, first_transition, dnl_stretch, gain_error, gain_sigma)
     - 54
     - 4.8 / 261
     - 60
     - 51.5 (2.1)
     - 53.3 (1.7)
     - 113.3 (2.8)
   * - step (step_code, step_code_tt, step_lead, step_mismatch)
     - 22
     - 1.9 / 41
     - 45
     - 43.7 (2.3)
     - 28.7 (1.4), Gear (note 41)
     - 53.8 (3.0)
   * - model (model_agreement)
     - 6
     - 4.8 / 29
     - 15
     - 9.3 (2.2)
     - 11.7 (2.4)
     - 20.2 (4.2)
   * - fault F1
     - 2 function before; 2 step now (step_code_tt)
     - 12.3 / 25
     - 10
     - 5.4 (1.9), with the copy's extraction
     - 3.9 (1.4)
     - 8.0 (3.0)
   * - fault F2 (layout rebuilt, model_agreement)
     - 6 model and the layout
     - 4.8 / 30
     - 20
     - 13.5 (4.6)
     - 16.7 (5.7)
     - 27.5 (9.3), the core rebuilt too
   * - first (dietra_array.toml), F3, DRC, LVS, extraction
     - 16 and 8
     - about 1.5 / 28 (deck unchanged)
     - 30
     - 33.8 (2.7): over its line by 13 %
     - 24.2 (1.8): first, DRC, F3
     - 52.3 (3.4): first 44.6, DRC, F3
   * - power, anode
     - 2
     - 2.8
     - 5
     - 2.9 (2.6)
     - 3.2 (2.8)
     - 6.1 (6.0)
   * - flow (and the flow inside make netlists), encoder_bench, encoder_reset, F4
     - 4 and 3
     - 1
     - 5
     - 0.9 (0.9), and about 1 in make netlists
     - 1.1 (1.1)
     - 2.1 (2.0)
   * - make netlists, unit tests
     - -
     - 1.5
     - 5
     - 1.3 (wall)
     - not read
     - not read
   * - the core's configuration (dietra_core.toml, revision 4): resistive extraction, DRC,
       LVS, anode, ir, F5; and the core's C-only extraction in dietra.toml
     - 1, 2, 4 and 6
     - -
     - -
     - -
     - -
     - 41.4 (12.3): ir 22.2, anode 9.5, extraction 4.3, F5 2.0, DRC 1.8; 1.0 in dietra.toml
   * - **Sum**
     - 
     - **about 590**
     - **310**
     - **about 288**
     - **251.4**
     - **561.4**

Wall time, revision 4 (R33): RUN4's clean-clone CI (commit 3b0129a, empty HOME, 8 cores)
took 82.8 minutes (make test 4,965 s; signoff/dietra.toml 4,793 s, of which the faults 590 s)
and 469 CPU-minutes (28,127 s user), against 33.7 minutes and 222 before: within CI's 120
minutes, over the 45 aimed (missed). Three causes, each measured: the drawn core costs a
transient about 26 % more (note 50: the input's 558 fingers about 17 points); the core's own
configuration adds 41 core-minutes (its resistive operating points take 9 to 12 minutes
each); and the memory limit (note 52): with dietra.toml on 7 cores beside the other two, its
last staircase sample ran alone for its last 14 minutes, and the fall and wake runs of the
datasheet ran on the same machine for part of it. The Makefile now gives dietra.toml all 8
cores and the other two one each; the next lever is the function runs (237 core-minutes, 20
minutes the longest), whose timepoints are unchanged (note 50) but each costs more.
Wall time: RUN3's clean-clone CI took 33.7 minutes (make test 2,023 s; signoff/dietra.toml
1,931 s, of which the faults 344 s) on the idle 8-core machine, and 222 CPU-minutes, so
revision 3 adds no CPU-minutes to CI (the step's Gear integration pays for the larger array).
The first clean-clone CI of revision 3 (commit dbd096c, the step still trapezoidal TRTOL 1)
took 39.3 minutes (2,357 s) and some 296 run-minutes. RUN24's clean-clone CI took 35.8 minutes on 8 cores, the machine idle but for the
run (signoff/dietra.toml 2,066 s, of which the faults 282 s; signoff/dietra_array.toml beside
it), against 82 minutes before: within the 45-minute limit, over the 30 aimed. The clean-clone
CI of commit fed4af6, the same decks with F1 still on step_code, took 34.6 minutes; its
values.csv equals RUN24's in every figure the two share.

Where a run's time goes, one run at tt, 5 uA (design notes 27 to 30; seconds of one run
alone, the machine otherwise near idle):

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted / rejected timepoints, iterations
     - Where the timepoints fall
     - Seconds
   * - function, before (SPARSE, TMAX 5 ns, trapezoidal TRTOL 1, Yosys encoder)
     - 13,708 / 1,996, 63,817
     - 3,486 in the 5 ns after a rising clock edge, 3,041 after a falling one, 681 in the
       20 ns after a level change, 1,787 in the 5 us first level; the rest TMAX-bound
     - 739 (load 480, factor 157, solve 49)
   * - function, KLU, TMAX 50 ns, Gear TRTOL 7, Yosys encoder
     - 6,524 / 769, 33,485
     - 2,334 after rising edges, 2,328 after falling ones, 591 after level changes, 806 in
       the first level
     - 267
   * - function, the same with the routed encoder (the deck as committed)
     - 7,176 / 979, 42,394
     - (clock edges as above; the clock tree's buffers add iterations)
     - 506 beside a CI run; 6.7 and 7.1 minutes in make (two at once)
   * - ramp, before (SPARSE, TMAX 20 ns)
     - 10,174 / 13, 25,317
     - all TMAX-bound (203 us / 20 ns)
     - 290
   * - ramp, KLU, TMAX 100 ns (as committed)
     - 2,059 / 15, 5,043
     - all TMAX-bound
     - 46
   * - step, before (SPARSE, TMAX 2 ns, TRTOL 1, Yosys encoder)
     - 2,382 / 256, 9,847
     - TMAX-bound but for the edges
     - 111
   * - step, KLU, TMAX 5 ns, TRTOL 1, routed encoder (as committed)
     - 1,795 / 421, 10,109
     - 
     - 107
   * - model, before: its transistor ramp 229 s, the array's DC sweep 40 s, the rest 18 s
     - 
     - 
     - 287; about 93 a run in RUN24 (its ramp as committed)
