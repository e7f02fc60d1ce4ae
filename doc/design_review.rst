DIETRA design review
====================

The plan was reviewed three times before and during the work: R1 to R10 on the first plan,
nothing simulated; C1 and C2, a second review of the plan; R11 to R21 on the first cut's
runs and on revision 2 of the plan (the comparator's copy cascodes, keeper level, gain-error
budget, N = 8, the drawn array). Each finding's failing case, severity, fix (or the reason
for none), the test or run that answers it, and what that run showed. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 125 C); I_REF 5 and 20 uA. Runs:
``signoff sim signoff/dietra.toml BENCH --corner C --at iref=I`` and the whole
``signoff run`` of both configurations on 2026-12-24 (`RUN` below: commit 09d1b0c, and
commit c48d4eb, whose figures of the same circuit are equal), on the extracted array
unless a row says schematic; crossings: ``make crossings`` (schematic), doc/crossings.md.
Design failures met on the way, with cause and fix: doc/design_notes.md (notes 1 to 16).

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
       run 3.5 to 5 minutes), the faults 1010 s. Missed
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
