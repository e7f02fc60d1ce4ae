DIETRA design review
====================

The plan was reviewed five times before and during the work: R1 to R10 on the first plan,
nothing simulated; C1 and C2, a second review of the plan; R11 to R21 on the first cut's
runs and on revision 2 of the plan (the comparator's copy cascodes, keeper level, gain-error
budget, N = 8, the drawn array); R22 to R26 on the whole run of revision 2 with the drawn
array, and R27 to R30 on revision 3 of the plan (the comparator clamped on both sides, not
built yet; CI time, the main job and the encoder's constraints, built). Each finding's failing case, severity, fix (or the reason
for none), the test or run that answers it, and what that run showed. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 125 C); I_REF 5 and 20 uA. Runs:
``signoff sim signoff/dietra.toml BENCH --corner C --at iref=I`` and the whole
``signoff run`` of both configurations on 2026-12-24 (`RUN` below: commit 09d1b0c, and
commit c48d4eb, whose figures of the same circuit are equal; `RUN24`: commit 491a511, the
clean-clone CI run with the routed encoder, the reset synchroniser and the cut step
control), on the extracted array unless a row says schematic; crossings: ``make crossings``
(schematic), doc/crossings.md.
Design failures met on the way, with cause and fix: doc/design_notes.md (notes 1 to 33).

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
     - Extracted array, RUN: dv_nb 0.77 / 0.90 mV at tt, 0.54 / 0.55 mV at ss_cold, 1.63 / 2.18 mV at ff_hot (5 / 20 uA; budget about 1.1 / 1.9 mV, so ff_hot misses it); dv_pb 0 mV at every corner; code 8 except ff_hot, 5 uA (7); extra_crossings 0 in all 48 ramp samples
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
     - RUN: t_cross 49.3 / 31.3 ns (tt), 45.7 / 30.4 (ss_cold), 55.9 / 32.8 (ff_hot); t_vm 130 / 60, 103 / 42, 159 / 71 ns; lead 19.3 / 19.7, 44.8 / 35.7, -9.6 / 8.3 ns. The budget holds but at ff_hot, 5 uA (row step_code, pending)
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
     - RUN, ss_cold, 20 uA, 320 uA: V(ANODE) 0.780 V, the MNMC output 0.409 V over Vdsat; crossing ss / 1.62 V / 125 C (schematic): 0.711 V and 0.52 V. MNM itself sits near its Vdsat by design of the self-cascode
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
     - None: a keeper that keeps the copies saturated costs about 11.5 mW at full scale
       against the 10 mW row. Stated as a datasheet figure (code_down)
     - step bench prints code_down at every corner, both I_REF
     - code_down reads 5 at every corner and both I_REF (RUN)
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
     - gain_error (no mismatch, RUN): -2.74 % at ff_hot, 5 uA; -2.57 (ff_hot, 20 uA), -1.65 (ss_cold, 20 uA), -1.14 (tt, 5 uA), -0.63 (tt, 20 uA), -0.26 (ss_cold, 5 uA, within); sigma of the 8 samples' gain error 0.87 % (tt, 20 uA), 1.31 % (tt, 5 uA), 1.19 / 1.58 % (ss_cold, 20 / 5 uA), 0.69 / 1.04 % (ff_hot, 20 / 5 uA); function reads 2 wrong codes at ff_hot, 5 uA (note 19), 0 elsewhere; function_mismatch 0 in 8 samples
   * - R15
     - The crossings were in no configuration
     - medium
     - crossings/dietra_crossings.toml (outside signoff/), make crossings
     - doc/crossings.md (schematic)
     - All anode and first-transition figures within their rows at the five crossings; the
       step at ff, 1.62 V, 125 C, 5 uA reads 7 (lead -2.1 ns), listed with ff_hot's step
       (note 20)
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
     - RUN: t_pb 27.5 / 12.5 ns (tt), 21.3 / 9.9 (ss_cold), 36.9 / 17.3 (ff_hot), against 15 / 8 ns budgeted and 34 / 17 ns measured on the first cut at tt: met at 20 uA but for ff_hot, over budget at 5 uA
   * - R18
     - A higher keep level leaves the keeper on at the trip
     - medium
     - XR 0.29 to 0.31 V above YR at 125 C (7 nUt); INV1's trip raised so the sink cascode
       saturates at the trip (note 17); MNR's drain held by MCR at the units' level
     - keeper bench (make keeper: each keeper's current at its trip, three corners, both
       I_REF, schematic)
     - Keeper bench (measurement tested by tests/cases/keeper_*), schematic, every corner and
       I_REF, keeper_pct_max: 0.17 / 0.33 % (tt, 5 / 20 uA), 0.31 / 2.69 % (ss_cold), 0.18 /
       0.23 % (ff_hot); over the 0.1 % budget everywhere, by 16 x at ss_cold, 20 uA, where MKD
       is in strong inversion at -40 C (note 23; a higher INV1 trip made it worse). Not met:
       the keeper's share is the gain error at ss_cold, 20 uA (gain_error, pending)
   * - R19
     - The gain sum left out T_14's own error
     - medium
     - Units 8 / 5 um (4 x the first cut's area, W/L kept)
     - gain_sigma, function_mismatch
     - gain_sigma over 1.0 % at four of six corner and I_REF pairs (see R14); pending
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
     - Keeper replica at the largest density, half-width lvt sink cascodes tried and taken
       back (ss_cold headroom, note 18)
     - step bench prints x7_rise_ns
     - RUN: x7_rise 66 / 24 ns (tt), 49 / 9 (ss_cold), 83 / 33 (ff_hot); the largest term of the step at 5 uA (note 18)
   * - R22
     - The comparator's charge sits on the wrong node: X[7] climbs 0.3 V through some 1.3 pF
       before C[7] moves (step_code at ff_hot, 5 uA reads 7; step_mismatch at tt, 5 uA)
     - high
     - Revision 3: the keeper moves to C[k], the sink cascode stays saturated in both states
       and only C[k] swings; the step prints x7_swing_mv
     - step bench (x7_swing_mv, lead_ns, every corner); step_code, step_mismatch
     - Revision 3, not built yet. RUN24 (revision 2): step_code reads 7 at ff_hot, 5 uA
       (lead -9.5 ns, X[7]'s rise 82.7 ns of the 159 ns from the step to C[7] at VM), 8
       elsewhere; step_mismatch 7 in sample 8 at tt, 5 uA (lead -3.8 ns); both pending
   * - R23
     - The fall into the lowest code waits for copy 0 to leave triode (function at ff_hot,
       5 uA: 2 wrong codes)
     - high
     - Revision 3: a current-limited high clamp on C[k] and a pedestal that keeps the input
       diode's pole at 0.25 LSB within 130 ns; a fall bench (1 -> 0.25 LSB) as a make target
     - fall bench at every corner (not built yet); function; the step's code_down
     - Revision 3, not built yet. RUN24 (revision 2): function reads 2 wrong codes at
       ff_hot, 5 uA (the fall into 0.25 LSB), 0 elsewhere; code_down 5 at every corner and
       I_REF; pending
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
       same). Met (<= 45 min); the 30-minute aim missed, see the budget below
   * - R25
     - The main job (make) took half an hour and printed nothing until the end
     - medium
     - make runs both typical function runs at once (scripts/typical.sh) and prints a line as
       each ends (bench, corner, I_REF, code_errors, minutes) and each level's two codes
     - make in a fresh clone of commit 9f421aa, idle 8-core machine
     - 8.2 minutes in all (netlists 1.1 min, the function runs 6.7 and 7.1 min beside each
       other), 0 wrong codes at both I_REF, a line per run as it ended. Met (<= 10 min)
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
     - Revision 3: X[k] at Vdsat(unit) + 50 mV from a wide weak-inversion replica, MNR's
       drain held there; the keeper bench prints XR, K, VK, VM, H, VH and both cascode edges
     - keeper bench, every corner and both I_REF
     - Revision 3, not built yet
   * - R28
     - The clamps' cut-offs were priced per nU_T and without INV1's spread
     - high
     - Revision 3: keeper at U_T ln 1000 plus its moderate-inversion excess, clamp at
       0.01 LSB, 2 x 3 sigma(VM) and VM's drift with VDD inside the K..H window; VK and VH
       tied to an INV1 replica where the crossings need it
     - keeper bench (both clamps at the trip), crossings, step
     - Revision 3, not built yet
   * - R29
     - The pedestal is sized on today's ANODE, and area spent on gain_sigma enlarges ANODE
       and PB
     - medium
     - Revision 3: one table prices each mirror pair's share of gain_sigma against the anode
       pole, P, PB's lag, the step's lead, the fall and power; area first to MNR and the units
     - that table (design notes); power, step, fall, gain_sigma
     - Revision 3, not built yet. RUN24 (revision 2): gain_sigma 1.68 % at ss_cold, 5 uA
       (1.41, 1.27, 1.11, 0.92, 0.73 % at the other pairs); power 8.85 mW; pending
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
       sum
   * - C1
     - Random gain error of MNR, MNI, MNM, MPD not budgeted (second review)
     - high
     - Units and MNR at 4 x the area; rows step_mismatch (8 samples) and function_mismatch
       (4 samples) at tt
     - step_mismatch, function_mismatch, gain_sigma
     - RUN: step_mismatch reads 8 in 15 of 16 samples, 7 in one (tt, 5 uA, lead -3.9 ns; pending); function_mismatch 0 wrong codes in all 8 samples (met); gain_sigma see R14
   * - C2
     - Only rising inputs were tested (second review)
     - medium
     - The staircase runs up and back down; the step bench runs 8 -> 4 too
     - function (both directions), step (code_down)
     - function: 0 wrong codes both ways at every corner and I_REF but ff_hot, 5 uA (2, the fall into 0.25 LSB); code_down 5 (R12)

CI time budget (R24, R30)
-------------------------

Core-minutes per bench: runs times minutes each. *Before*: revision 2's decks (SPARSE solver;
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

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before: min a run / core-min
     - Budget, core-min
     - After (RUN24): core-min (longest run, min)
   * - function (function_tt, function, function_mismatch, iref_pin)
     - 14
     - 12.3 / 172
     - 115
     - 124.6 (11.6): over its line by 8 %
   * - ramp (dnl, inl, first_transition, dnl_stretch, gain_error, gain_sigma)
     - 54
     - 4.8 / 261
     - 60
     - 51.5 (2.1)
   * - step (step_code, step_code_tt, step_lead, step_mismatch)
     - 22
     - 1.9 / 41
     - 45
     - 43.7 (2.3)
   * - model (model_agreement)
     - 6
     - 4.8 / 29
     - 15
     - 9.3 (2.2)
   * - fault F1
     - 2 function before; 2 step now (step_code_tt)
     - 12.3 / 25
     - 10
     - 5.4 (1.9), with the copy's extraction
   * - fault F2 (layout rebuilt, model_agreement)
     - 6 model and the layout
     - 4.8 / 30
     - 20
     - 13.5 (4.6)
   * - first (dietra_array.toml), F3, DRC, LVS, extraction
     - 16 and 8
     - about 1.5 / 28 (deck unchanged)
     - 30
     - 33.8 (2.7): over its line by 13 %
   * - power, anode
     - 2
     - 2.8
     - 5
     - 2.9 (2.6)
   * - flow (and the flow inside make netlists), encoder_bench, encoder_reset, F4
     - 4 and 3
     - 1
     - 5
     - 0.9 (0.9), and about 1 in make netlists
   * - make netlists, unit tests
     - -
     - 1.5
     - 5
     - 1.3 (wall)
   * - **Sum**
     - 
     - **about 590**
     - **310**
     - **about 288**

Wall time: RUN24's clean-clone CI took 35.8 minutes on 8 cores, the machine idle but for the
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
