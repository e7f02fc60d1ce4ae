# DIETRA design notes

Each design failure met on the way: what was seen, its cause, the fix. Figures are from
the schematic (ngspice, sky130 combined models) at the corner named; "tt" is tt, 1.8 V,
27 C. Runs: `signoff sim signoff/dietra.toml BENCH --corner C --at iref=I`, unless a
note names a scratch deck (those stay under build/, not committed).

## First cut at typical

1. **pfet_01v8 leaves no headroom.** A 120 um / 1 um pfet_01v8 diode needs Vsg = 1.14 V
   at 80 uA at tt (BSIM Vth about 1.03 V at tt, 1.14 V at -40 C). MPD must carry 4 x 320 uA
   within Vsg <= 1.1 V at ss, 1.62 V, -40 C. Fix: copies, MPD, the bias mirrors and the
   pedestal mirror are pfet_01v8_lvt (Vth 0.47 V at tt). Cost: the lvt pfet's mismatch is
   10.9 mV um, not 5.86, so the copies are 200 um / 3 um (600 um2, 0.38 % at 72.5 uA,
   against the 0.45 % budget) and PB carries about 63 pF of gate.
2. **Kit model bins that crash or disagree.** nfet_01v8 W = 6 um, nf = 3, L = 0.5 or 1 um
   (2 um fingers) stops ngspice with "Pclm is not positive" at tt and ss; W = 7, nf = 7,
   L = 1 with "Vsat not positive"; several 2 um / 0.5 um multi-finger devices carry 11 %
   more current than nf single fingers. Cause: the continuous models pick a bin from the
   total W while the parameters use W/nf. Fix: cascodes and keepers are single-finger
   devices (W = 2 um per unit of group current); every geometry was run at tt, ss and ff
   and compared with nf single fingers (scratch script build/char/geomcheck.py): 40
   geometries, none crashing, none off by more than 10 %.
3. **Sink-stack levels.** First bias stack (MXD an nfet_01v8 diode 1 um / 2.5 um): X at the
   trip sat at 0.79 V and VC at 1.60 V, so the cascode was in triode at C[k] = 0.9 V. Fix:
   MXD is a wide lvt diode in weak inversion (40 um / 0.5 um, X = 0.42 V at tt) and the
   keeper's reference MYD has 100 x its current density ratio (400 um at a tenth of the
   current), so the keeper sits nUt ln(100) below its turn-on at the trip point.
4. **Gain error from Vds differences: 11 % at first.** DC sweep at tt, 5 uA: T_14 at
   13.0 LSB. MNM (drain at PB, 1.18 V) carried 10.5 % more than MNI (drain at ANODE,
   0.60 V), L = 0.5 um; each copy 4 % more than an MPD finger; units 4 % less than MNR.
   Fix: MNI and MNM each get a self-cascode (MNIC, MNMC: lvt, W/L 4 x MNI's), so both sit at
   the same small Vds (A2 = 0.108 V, M2 = 0.117 V at 40 uA): ratio +1.0 %. MNR's drain is
   held at the units' level by MCR (same density as the group cascodes). A first try with
   nfet_01v8 self-cascodes (W/L equal to MNI's) pushed MNI into triode (A2 = 17 mV) and
   the anode up; the lvt, 4 x wider cascode fixed it. Left: -2.2 % gain error (ramp, tt,
   5 uA), mostly the copy-MPD Vsd difference (copy at VDD - 0.84 V, MPD at its Vsg);
   the budget is 1.5 %. Left open for revision 2 (longer copies, or VM placed near VDD - Vsg).
5. **The first threshold waits for the input to wake.** Ramp from the dark, tt, 5 uA:
   T_0 read 0.73 LSB against the photocurrent and 0.77 LSB against the pin current. Cause:
   from the dark ANODE sits at 0 V and PB at VDD; the ramp's first microamperes charge the
   detector and some 30 pC into PB's 63 pF before any copy conducts (R6). Fix: a 0.1 LSB
   pedestal into ANODE from NB (MNPD, MPPD, MPPM in dietra_core), cancelled by a 0.1 LSB
   sink in every group (XP[k], the same device as MNPD). T_0 then reads 0.526 LSB, and
   the wake time from dark to 1 LSB is 422 ns at 5 uA and 136 ns at 20 uA (wake bench).
   The ramp's thresholds are read against the pin current (the ammeter VAM between
   detector and pin), so the detector's own charging is not counted as the converter's.
6. **Ramp rate.** At 16 LSB in 80 us, halving the rate moved T_0 by 0.035 LSB: the PB pole
   at 0.6 LSB (about 250 ns) lags the ramp. Fix: 200 us; halving it then moves T_0 by
   0.015 LSB and the others by less (limit 0.02).
7. **The kit flops missed a clock edge.** Step bench, tt, 20 uA: T4..T6 were high 30 to
   60 ns before the edge, and the register still latched code 4. Cause: ngspice's default
   TRTOL (7) let the step over the clock edge skip the flop's internal transition. Fix:
   `option trtol=1` in every deck that clocks the encoder (function, step, power).
8. **NB kicked by flipping groups (R1): 5.8 mV at 20 uA.** Step 4 -> 8, tt: NB rose 5.8 mV
   (20 uA) and 3.2 mV (5 uA), which lifts every sink by about 4 %; VC rose 52 mV and VK
   70 mV as the cascodes of groups 4..6 left triode and their X[k] rose 0.26 V. T7 then
   crossed 3.7 ns after the edge at both I_REF. Fix: MIM capacitors on the bias lines
   (4 x 5 pF on NB, 2.5 pF each on VC and VK, to sit over the unit array). NB's DC value
   is set by I_REF alone, so capacitance there only shrinks the kick. After: 2.53 mV and
   1.34 mV, code 8 at both I_REF, lead 3.4 ns (20 uA) and 12.4 ns (5 uA). Still over the
   R1 budget (1.3 % of a sink current, about 1.9 mV at 20 uA and 1.1 mV at 5 uA), and the
   lead is thin: left open for revision 2.
9. **A fast step down reads one code high.** Step bench, 8 -> 4 LSB starting 80 ns
   (20 uA) or 150 ns (5 uA) before the next edge: code 5 at both. A released comparator
   must pull C[k] down from VDD (0.96 V to INV1's trip) with a 0.5 LSB deficit while its
   copy leaves triode. The staircase down (1 us a level) reads every code right. No row
   binds the falling step; printed as code_down (revision 2 prints it at every corner).
10. **Keep level too low at ff_hot.** Step 4 -> 8, ff_hot: NB kick 6.3 mV (5 uA) and 8.0 mV
    (20 uA), code 7. Cause: the keeper holds X[k] at YR, which came from a weak-inversion
    lvt diode 100 x less dense than MXD: 0.10 V at ff_hot, below the units' Vdsat, so the
    units of a group that the sink wins still went into triode. Fix: MXD 10 um instead of
    40 um (XR up by about nUt ln 4) and MYD 40 um at a tenth of the current (density 40 x
    below MXD's, keeper off by nUt ln 40, about 0.25 % of the group current at the trip).
    After: NB kick 0.74 / 1.20 mV at tt (now within the 1.1 / 1.9 mV budget), lead
    21.4 / 9.3 ns; ss_cold 0.42 / 0.49 mV, lead 35 / 17 ns; ff_hot 3.9 / 5.4 mV, code
    still 7 (lead -15 / -4 ns). Attempt 1 of the step at ff_hot; left open for revision 2.
11. **Gain error at ff_hot.** Ramp up and down, ff_hot, 5 uA, no mismatch: T_14 rises at
    13.88 LSB and falls at 13.87 (-4.3 %; the falling thresholds sit only 0.03 LSB lower,
    so the way down is not hysteresis). Operating point at 14 LSB: MNM carries 1.6 % more
    than MNI; a copy at the trip sits at Vsd = VDD - 0.84 V = 1.14 V while MPD sits at its
    Vsg, 0.46 V at ff_hot, and the lvt copies' channel-length modulation (about 4.5 %/V at
    L = 3 um) adds about 3 %. The function staircase then reads one code high at levels
    13 and 14 there. Not fixed in the first cut. Candidates for revision 2: an INV1 trip level that
    tracks VDD - Vsg(MPD), or longer copies within the 1.1 V Vsg headroom at ss_cold
    (W/L >= 55).
12. **Random gain error (second review, case C1): the staircase fails with mismatch at 5 uA.**
    `signoff sim signoff/dietra.toml function --corner tt --samples 8 --at iref=5u,20u`
    (schematic): at 5 uA samples 1, 2, 5 and 6 read 4, 24, 16 and 16 wrong codes, each
    one code high from level 9, 10, 11 or 14 upward, in both directions; at 20 uA all 8
    samples read 0. The step 4 -> 8 with 8 samples reads code 8 in every sample at tt
    (lead 6.1 .. 36.4 ns at 5 uA, 4.6 .. 15.1 ns at 20 uA). Cause, from the ramp (tt, no
    mismatch): T_14 sits at 14.20 LSB at 5 uA and 14.39 at 20 uA, a systematic gain error
    of -2.1 % and -0.8 %; with 8 samples sigma(T_14) is 0.30 LSB at 5 uA and 0.19 LSB at
    20 uA, and sigma(T_k)/T_k is about 2 % for every k, so a common gain term dominates
    (the two-unit MNR, MNI against MNM, MPD), not the units of a group. Budget: a code
    stays right while |T_k - (k + 0.5)| < 0.5 LSB, so at T_14 (14.5 LSB) the systematic
    gain error plus three sigma of the random one must stay under 3.4 %; with the
    systematic part held to 0.5 %, sigma must be under 1.0 %, about half of today's at
    5 uA. Not fixed in the first cut; kept as the project row function_mismatch (4 samples, tt),
    open in signoff/pending, and step_mismatch (8 samples, tt), met. Plan for revision 2: MNR
    and the units in stronger inversion (longer L, lower gm/Id) with more area for MNR's
    side of the ratio, and the systematic part at 5 uA found and removed (note 11).

## Revision 2: corners and mismatch

Revision 2 moves MPD (now N = 8 fingers) into dietra_array with a PMOS cascode on each copy
and each MPD finger (R11, R13, R14, R17), makes the units 8 / 5 um (4 x the area, R19), and
rebuilds the sink side's bias (R11, R18). Runs below: `signoff sim signoff/dietra.toml BENCH
--corner C --at iref=I --samples 0` on the schematic, and scratch decks under build/ (not
committed) where a note says so.

13. **No cascode bias holds the cascoded MPD diode saturated over 0.5 .. 14.5 LSB at
    ff_hot.** Scratch DC deck (one copy finger and one MPD finger, each under the same PMOS
    cascode, the copy's drain at 0.47 VDD; bias VB = VDD - VCP swept, then from a PMOS diode):
    MPD's gate sits on the cascode's drain, so the cascode's Vsd is Vsg(MPD) + Vsg(cascode) - VB.
    At ff_hot, 5 uA, Vsg(MPD) is 0.16 V at 0.5 LSB, so no VB keeps both MPD and its cascode
    saturated from 0.5 to 14.5 LSB; a fixed VB that serves ff starves the copies at ss
    (the copy current fell to zero above 7 LSB with VB = 0.8 V at tt and 20 uA). Chosen: the
    error that matters is in LSB, (k + 0.5) times the current error, so the low codes may
    carry a few per cent. Cascodes W = 120 um, L = 1 um, nf = 12 (DIBL at L = 0.5 gave 3 to 7 %
    at k = 14), VB from an lvt diode 1 / 2 um at I_REF/2, which tracks the cascodes' Vsg:
    copy against MPD at 14.5 LSB within 0.05 % (tt, ss_cold, 20 uA), 0.24 % (tt, 5 uA) and
    0.9 to 1.1 % (ff_hot), against 3 % for the first cut's copy at VDD - 0.84 V.
14. **Gain error of revision 2, first run (attempt 1 at gain_error).** Ramp, no mismatch:
    -1.30 % at tt, 5 uA (first cut -2.1 %), -2.95 % at ff_hot, 5 uA (first cut -4.3 %), +0.12 %
    at ss_cold, 20 uA. A scratch DC deck of dietra_core with ammeters in the array (input held
    at 14.0 LSB, ff_hot, 5 uA) splits it: MNM against MNI +1.5 %, copy 14 against an MPD finger
    +1.4 % (MPD's cascode near triode, the copy cascode's Vds 1.26 V against 0.19 V), keeper 14
    0.35 % of its group at the trip (R18), units against MNR -0.15 %. The function staircase
    at ff_hot, 5 uA now reads 2 wrong codes (first cut 19), tt 0 at both I_REF.
15. **Step at ff_hot: the keeper could not hold X[k] at large deficits (attempts 2 and 3 at
    step_code after note 10).** Attempt 2, revision 2 with the first cut's bias: ff_hot reads
    7 at 20 uA and no switch of comparator 7 at all at 5 uA; NB kick 10.5 mV (20 uA), 7.3 mV
    (5 uA), larger than the first cut's (the units have 4 x the gate area). Waveforms (ff_hot,
    5 uA): X[7] sat at 0.157 V with C[7] at 0.164 V before the step, below the units' Vdsat,
    so the flipping groups' units came out of triode and moved channel charge onto NB; a
    7 mV rise of NB lifts every sink by about 15 % at gm/I = 22 /V. Attempt 3, regular-Vt
    bias diodes (XR and YR 0.13 V higher): kick 9.6 mV, still code 7. Cause, from a DC run
    at 4 LSB (ff_hot, 20 uA): the keepers were 2 um per unit with MKD at I_REF/20, so a keeper
    carrying a 2.5 LSB deficit pulled X[6] to 0.23 V, under YR (0.29 V): R11 asks for the keep
    level up to the largest deficit. Fix (revision 2's bias): MKD is one keeper at the largest
    density (a tenth of a unit's keeper width at I_REF/20), keepers 5 um per unit so they stay
    in weak inversion there; YR a 100 / 1 um nfet_01v8 diode at I_REF/20 (0.26 .. 0.53 V over
    the corners, above Vdsat + 50 mV and the units' 98 % saturation point); XR a 4 / 0.5 um
    nfet_01v8 diode at I_REF/2, 0.29 .. 0.31 V above YR at 125 C so a keeper carries about
    0.1 % of its group at the trip (R18). Then code 8 at ff_hot, 20 uA (kick 2.4 mV) and still 7
    at 5 uA (lead -15.5 ns): X[7] now had to climb 0.3 V through about 1.3 pF (units' drain
    charge, the sink cascode's gate while in triode, the keeper). Halving the sink cascodes
    (lvt, 2 um per unit) and VC's MIM to 5 pF: code 8 at every corner and both I_REF, lead
    0.08 ns at ff_hot, 5 uA; NB's MIM doubled to 40 pF: kick 1.38 mV, lead 2.8 ns there
    (tt 26.8 / 22.2 ns, ss_cold 50.3 / 36.4 ns, ff_hot 2.8 / 12.3 ns at 5 / 20 uA).
16. **The input mirror's systematic ratio against the anode pole (attempts 2 and 3 at
    gain_error).** A block run of dietra_input (N = 8) with the real array on PB: the first
    cut's MNI (100 / 0.5 um, 5 um fingers) and self-cascodes (200 / 0.25 um lvt) carry MNM
    1.5 to 2.0 % above 8 x MNI at ff_hot; the error follows V(PB) - V(ANODE) at 0.4 to 1 %/V
    (cascode DIBL), and MNI's 50 um2 gives sigma(MNM:MNI) about 1.0 % at tt. A resized block
    (MNI 35 / 1.6 um in 7 um fingers, self-cascodes 196 / 0.4 um): ratio +0.35 .. +0.61 % at
    ff_hot, sigma 0.57 % at tt (200 mismatch samples), V(ANODE) 0.93 V at ss_cold, 320 uA; but
    its 5.9 pF on ANODE puts the anode pole at 34 / 39 ns (tt / ff_hot, 40 uA), and the step
    then read code 7 at ff_hot at both I_REF (t_cross 68 ns against 56 ns). Halving the
    first cut's self-cascodes instead (100 / 0.25 um: less drain on PB) gained 17 ns of lead
    at ff_hot, 5 uA (extracted array) but moved the ramp's gain error at ff_hot, 5 uA from
    -2.7 % to -4.3 % and the staircase there read 18 wrong codes. Both taken back: the first
    cut's input stays, and gain_error stays open (signoff/pending).
17. **INV1's trip level and the keeper at ss_cold.** At ss_cold, 20 uA, keeper 14 carried
    1.4 % of its group at the trip (ammeter copy of the array, scratch deck): C[14] trips at
    INV1's VM, 0.76 V, too low for the sink cascode to saturate, so X[14] sat 45 mV under XR
    and the keeper's gap shrank. P1 of INV1 3 um (was 1 um): ss_cold, 20 uA gain error -1.43
    -> -1.05 %; P1 6 um moved no gain error further and cost 4 ns of step lead at ff_hot, 5 uA.
    P1 = 3 um stays.
18. **The drawn array slows the step at ff_hot, 5 uA (attempt 4 at step_code).** With the
    extracted array (X[7] carries 201 fF of common-centroid strap and track) the step at
    ff_hot, 5 uA reads code 7 (lead -9.6 ns; schematic without wire loads 2.4 ns). Scratch
    schematic runs at ff_hot, 5 uA: sink cascodes at L = 0.15 um (a third of the gate
    charge while in triode) +9.2 ns of lead; NB's MIM 70 pF instead of 40 pF +2.5 ns. The
    layout script drew no cascode under L = 0.5 um without met1 spacing errors; half-width
    cascodes (1 um per unit at L = 0.5 um, drawn and extracted: lead +5.0 ns, code 8) starve
    VC at ss_cold, 20 uA (gain error -9.1 %, step code 9): Vgs(cascode) + XR there is 1.5 V,
    which MBP2 cannot reach from 1.62 V; 1.5 um per unit with MBP, MBP2 twice as wide still
    read -5.3 % and code 9. Taken back to 2 um per unit; step_code at ff_hot, 5 uA stays open
    with this figure.
19. **Falling into the dark at ff_hot, 5 uA.** The staircase's last step (1 -> 0.25 LSB) reads
    code 1 at its second edge: comparator 0 releases 850 ns after the step (waveform of a
    scratch copy of the function deck). PB, with MPD's leg at 8 x 1.75 uA at 125 C, rises
    over about 0.9 us towards VDD, and copy 0 leaves triode with a 0.35 LSB deficit. Not
    fixed: the function row at ff_hot, 5 uA stays open with this case.
20. **Crossings (R15), schematic, `make crossings`.** Every anode and first-transition figure
    is within its row at the five crossing corners (doc/crossings.md). The step at ff, 1.62 V,
    125 C, 5 uA reads code 7 (lead -2.1 ns), the same mechanism as note 18 at lower supply;
    listed there and in the README with ff_hot's step.
21. **step_mismatch lost at tt, 5 uA on the extracted array.** The first cut read code 8 in
    all 8 samples at tt (leads 6.1 .. 36.4 ns at 5 uA); revision 2, extracted, reads 8 in 15
    of 16 and 7 in sample 8 at 5 uA (lead -3.9 ns; the others 9.4 .. 33.2 ns, nominal
    19.3 ns). Cause: the same X[7] climb as note 18 (x7_rise 82 ns in sample 8 against 66 ns
    nominal), with that sample's random gain error lifting T_7 (its ramp reads T_14 high) so
    the overdrive shrinks. The levers tried for note 18 either starve VC at ss_cold or cost
    the staircase at ff_hot (note 16); step_mismatch stays open with step_code.
22. **gain_sigma, attempt 3: MNI and MNM at L = 1 um.** Scratch copy of the project with the
    input block's bottom devices (MNI and the eight MNM) at W = 100 um, L = 1 um (twice the
    area, half the W/L, so a lower gm/I), array extracted as drawn: `signoff sim
    signoff/dietra.toml ramp --corner tt --at iref=5u --samples 8` gave a sample sigma (n - 1)
    of the gain error of 1.07 % (revision 2: 1.40 %, same seeds; mean -0.68 against -0.40 %),
    and the step at ff_hot, 5 uA lead -21.4 ns (revision 2: -9.6 ns; t_pb 43.5 ns, x7_rise
    90 ns): MNI's doubled gate area slows the anode pole and PB. Taken back. With the budget's
    three terms at about 0.75 % (MNI:MNM), 0.7 % (copy:MPD) and 0.75 % (MNR:unit) each of them
    must fall to about 0.55 % for a sum under 1.0 %, which is roughly twice the area of every
    mirror pair: twice the gate on ANODE, on PB and in the unit array. Attempts at gain_sigma:
    the units at 4 x area (revision 2, R19: about 2 % to 1.40 % at tt, 5 uA), the matched input
    mirror (note 16: 0.57 % for MNI:MNM alone, step lost at ff_hot), and this one. The row
    stays open with 1.40 % (tt, 5 uA) as its figure on the drawn array.
23. **The keeper at ss_cold, 20 uA carries 1.6 to 2.7 % of its group at the trip (R18).**
    `make keeper`'s runs (schematic, `signoff sim signoff/dietra.toml keeper --corner C --at
    iref=I --samples 0`), keeper_pct_max: tt 5 uA 0.17 % (0.10 % for k >= 2), ff_hot 5 uA
    0.18 % (0.11 .. 0.13 % for k >= 1), ss_cold 5 uA 0.31 % (0.17 .. 0.20 %), tt 20 uA 0.33 %
    (0.17 .. 0.20 %), ff_hot 20 uA 0.23 % (0.13 .. 0.15 %), ss_cold 20 uA 2.69 % (1.60 ..
    1.78 % for k >= 1): the budget of 0.1 % holds nowhere exactly and is
    missed by 16 x at ss_cold, 20 uA, where it is the gain error of that corner (-1.65 %).
    A scratch copy of the deck with node saves (ss_cold, 20 uA, at T[7]'s rise): XR 0.731 V,
    X[7] 0.681 V, YR 0.526 V, VK 1.389 V: MKD (0.5 / 1 um at I_REF/20 = 1 uA) is in strong
    inversion at -40 C (Vgs 0.86 V), so the 0.2 V between XR and YR, which keeps the keeper
    7 nUt off at 125 C, leaves it in moderate inversion at -40 C; the gap also shrinks at cold
    (XR's overdrive falls with the higher mobility). Attempt at the trip level: INV1's N1 at
    L = 0.35 um (VM higher, so that the sink cascode saturates and X[7] sits at XR): keeper_pct
    rose to 1.9 % (k = 7) and 3.0 % (k = 0). Not fixed: a keep level that stays 7 nUt off at
    -40 C needs MKD in weak inversion there (a wider replica and wider keepers, more charge on
    X[k], which the step at ff_hot cannot spend, note 18). R18 stays open in the review table;
    the gain error at ss_cold, 20 uA is in gain_error's pending row.

## Model, encoder bench, reset test and flow

Runs: `signoff sim signoff/dietra.toml BENCH --corner C --at iref=I --samples 0` (model on the
extracted array; encoder_bench, encoder_reset and flow at tt alone, no corner bears on them).

24. **The model's fit must not see groups 2 to 14.** A fit of each comparator's offset from
    its own trip point would copy the array into the model, and a group short of a unit (F2)
    would agree with it. The model bench takes beta from groups 0 and 1 alone (S_1 - S_0),
    alpha(I) from the copies' change of current from zero input (every group's sink cancels
    in it), and dI_k from what the 2k+1 structure leaves out (the pedestal's residual and copy
    k's own ratio). err_lsb on the extracted array: 0.032 / 0.012 LSB (tt, 5 / 20 uA), 0.022 /
    0.006 (ss_cold), 0.022 / 0.007 (ff_hot); with F2 (group 7 with 14 units) 0.47 .. 0.50 LSB at
    every corner and I_REF. The 0.02 .. 0.03 LSB left at 5 uA has the sign of the ramp's lag
    behind the PB pole, which the static model leaves out (not run apart).
25. **The reset test on the kit's gate models needs their functional view.** With the kit's
    sky130_fd_sc_hd Verilog models as they are, Icarus leaves the flops' delayed copy of
    RESET_B (from the timing-check blocks) unknown, and all 15 register bits read x after
    reset; with -DFUNCTIONAL the gate netlist reads 0 unknown outputs and 0 unknown register
    bits, as the RTL does. The RTL's ROM reads an unknown one-hot as code 0, so CODE alone
    would not show a register left unknown: the project row logic_reset_register counts the
    register's unknown bits too.
26. **The flow adds hold buffers on the comparator inputs.** The SDC gives T[14:0] and RST_N a
    minimum input delay of 0 against the clock tree's latency, so the flow repairs hold on
    them: 52 of the routed encoder's 99 cells are delay buffers. They delay a comparator's
    edge into the register by a few hundred ps, which the 200 ns period does not feel; a
    false path on them would need a reason the analog side cannot give (a comparator may
    switch at any time). Left as it is. The kit has no 125 C Liberty for sky130_fd_sc_hd
    here: the flow's slow corner is ss, 1.60 V, 100 C (setup slack 156.9 ns), so the
    encoder's timing at 125 C is not run (the worst setup path leaves 156.9 ns of the 200 ns
    period at 100 C; no figure at 125 C is claimed).

## CI time, the main job and the encoder's constraints

Runs: scratch copies of the run decks that `signoff sim signoff/dietra.toml BENCH --corner tt
--at iref=5u --samples 0` wrote (extracted array), each with `rusage all` and its time vector
written after the transient, run by `ngspice -b` on one thread, five or six at once on the
8-core machine (build/prof/, not committed). Times are wall seconds of one run.

27. **Where a run's time goes.** The function run of revision 2 (SPARSE solver, TMAX 5 ns,
    TRTOL 1) took 739 s: 13,708 accepted and 1,996 rejected timepoints, 63,817 Newton
    iterations, of which the device load took 480 s, the factor 157 s and the solve 49 s.
    The load is some 7 ms an iteration: the extracted array alone holds 1,375 devices (every
    finger of a copy and every dummy unit is one BSIM4 instance), the encoder's kit cells some
    500 more. Of the timepoints, 3,486 sit in the 5 ns after a rising clock edge, 3,041 after
    a falling one, 681 in the 20 ns after a level change and 1,787 in the 5 us first level;
    most of the rest are TMAX-bound (35 us / 5 ns = 7,000). Levers, each measured alone:
    KLU in place of SPARSE cut the factor and solve 3.5 x with the same iterations and the
    same figures (531 s); TMAX 20 / 50 ns with TRTOL 1: 445 / 420 s (the edges and their
    1,980 rejected steps remain); TRTOL 7 (ngspice's default) with TMAX 50 ns: 243 s, 5,960
    timepoints, 241 rejected, but see note 28; TMAX 100 ns gains nothing over 50 ns (242 s),
    the edges then hold two thirds of the timepoints. The step run: 111 s -> 80 s with KLU
    (the same figures), 77 s with TMAX 5 ns (every time printed within 0.1 ns of TMAX 2 ns).
    The ramp run (TMAX 20 ns, 10,174 timepoints, every one TMAX-bound): 290 s; KLU 203 s
    (the same figures); KLU and TMAX 50 / 100 ns: 91 / 46 s. Against a 5 ns reference run
    (40,615 timepoints, 663 s) the thresholds sit within 0.0005 LSB at 20 ns, 0.0015 LSB at
    50 ns and 0.0037 LSB at 100 ns (the gain error within 0.004, 0.002 and 0.015 %); the
    ramp's own lag behind the PB pole moves T_0 by 0.015 LSB per halving of its rate. Taken:
    KLU everywhere in the three decks, TMAX 100 ns on the ramp (and so in the model bench,
    which runs the ramp deck), TMAX 5 ns on the step, TMAX 50 ns on the staircase. The
    model run was 287 s, of which its transistor ramp 229 s and the array's DC sweep 40 s.
28. **Trapezoidal steps at TRTOL 7 let the kit flops miss a settled input.** Function run,
    tt, 5 uA, KLU, TMAX 50 ns, TRTOL 7, trapezoidal: T5 rose 9.5 ns before the edge at
    10.1 us and the register still latched code 5 (trapezoidal TRTOL 1 latched 6); so did
    T6 at 11.1 us (9.7 ns) and one more: 3 of 175 edges, none of them read by the bench (each
    the first edge of a level), the fault of note 7. Likely cause (not traced inside the
    flop): at the clock edge a long step lets Newton settle the latch's loop back into its
    old state, and the truncation error of a state that did not move is small, so the step is
    accepted; TRTOL 1 shortens every step, at 1.6 x the time (420 s against 259 s). Fix: Gear
    (BDF2) integration, the more strongly damped method, at TRTOL 7: 267 s, and the codes
    latched at all 175 edges equal those of trapezoidal TRTOL 1 but one, an edge at which
    the comparator switches within a few ns of the clock (see note 29). Taken for the
    staircase (function bench). The step bench, which reads one edge right after a race,
    keeps trapezoidal TRTOL 1.
29. **The one edge where Gear and trapezoidal steps latch different codes is a race.** The
    same staircase (tt, 5 uA, TMAX 50 ns, KLU) with T4, T9, T10 and CLK saved: on the fall
    from 11 to 10 LSB at 24.002 us, T10 falls 2.7 ns before the edge at 24.100 us with Gear,
    TRTOL 7, and 0.07 ns after it with trapezoidal steps, TRTOL 1: 98 ns after the input
    moved, the comparator's fall meets the edge, so either code is right for that edge (it
    is not read: the bench reads each level 700 and 900 ns after its change). Gear at TRTOL 1
    (548 s, 3,757 rejected steps) differs from trapezoidal TRTOL 1 at one other such edge
    (27.1 us). Of the bits saved (T4 to T7, T9 to T11), each that settled 3 ns or more
    before an edge was latched there in every run but the trapezoidal TRTOL 7 one (note 28).
30. **The routed encoder costs the benches 40 % of their time.** The benches now simulate the
    routed netlist (72 kit cells, 928 transistors: 17 dfrtp_1, 21 buf_2 port and clock
    buffers, 3 clkbuf_16 of the clock tree, 2 hold delay cells on the synchroniser) in place
    of Yosys's (40 cells, 595 transistors in revision 2). Step run, tt, 5 uA, KLU, TMAX 5 ns,
    trapezoidal TRTOL 1: 77 s with the Yosys netlist, 107 s with the routed one (1,795
    accepted and 421 rejected timepoints against 1,459 and 261: the clock tree's strong
    buffers give sharper internal edges). With Gear at TRTOL 7 the step run takes 71 s, but
    its times move by up to 0.4 ns (lead 19.75 against 19.33 ns), and the step's code is a
    race that a 0.4 ns shift can turn at a lead near 0 (step_mismatch's sample 8 sat at
    -3.9 ns): the step keeps trapezoidal TRTOL 1, 28 runs at some 2 minutes in the whole
    run. The make target's two function runs took 6.7 and 7.1 minutes beside each other in
    a fresh clone (about 4.5 minutes with the Yosys netlist, notes 27 and 28).
31. **The flow buffered asynchronous inputs for hold (note 26), and reset had no
    synchroniser.** Fix (R26): the register's reset comes from a two-flop synchroniser
    (asynchronous assert, release on the second edge); the SDC sets a false path for hold
    from T[14:0] (a switch inside the flop's window is a bubble or the next sample, which the
    3-input AND corrects; their setup budget of 20 % of a period stays) and from RST_N, whose
    release is asynchronous at the synchroniser by design (the release into the register,
    from the synchroniser's second flop, is timed as recovery and removal at both corners).
    The placer's port buffers, a delay cell (clkdlybuf4s15_1) on every T[k] and CODE bit by
    default, are plain buf_2 (BUFFER_PORTS_ARGS). Routed encoder (make flow): 72 cells
    against 99, 2 hold buffers (on the synchroniser's two nets) against 32 and 20 delay port
    buffers, none on T[14:0]; setup slack 157.1 / 158.9 ns and hold slack 0.99 / 0.22 ns at
    the slow / fast Liberty, 0 route violations. The routed netlist is proven equal to the
    RTL (flow/equiv_routed.tcl: 21 of 21 equivalence cells, the 17 flops paired by name) before
    its SPICE is written. CODE now reads the input from the third edge after RST_N rises;
    the staircase releases RST_N at 1 us and reads its first level at 4.74 and 4.94 us.
32. **A test of a missing input passed when the measurement never ran.** tests/run_tests.py's
    five missing-input cases passed when no figure was printed; a case deck whose include
    could not be found (ngspice: "fatal error", exit 0) printed none either, and passed. Fix:
    such a case passes only if the measurement also printed its refusal line ("... no
    figure is printed").
33. **A fault aimed at a row that already misses catches nothing.** F1 (T7 and T8 crossed)
    was first aimed at step_code, the step at every corner: in the clean-clone CI run of
    commit fed4af6 signoff failed its faults check with "spec:step_code fails without the
    fault too", since step_code reads 7 at ff_hot, 5 uA (pending). Fix: the project row
    step_code_tt (the step at tt, both I_REF, as function_tt is the staircase's), met without
    the fault; F1 reruns its two step runs and reads 7 at both I_REF.

## Revision 3: the comparator node clamped on both sides

Runs: a scratch DC deck of dietra_core (schematic array from scripts/gen_array.py, an
ammeter in each keeper's and clamp's drain, the input from an ideal current source swept
0 .. 16.2 LSB in 0.02 LSB steps, the kit's combined models at tt / 1.8 V / 27 C, ss / 1.62 V /
-40 C and ff / 1.98 V / 125 C, no passive corners), 11 s a corner (build/scratch/, not
committed); then `signoff sim signoff/dietra.toml BENCH --corner C --at iref=I --samples 0
--schematic` while the array was being redrawn, and the same on the extracted array after.
"Trip" is C[k] = VM; T_k in LSB of I_REF.

34. **Revision 3 as built.** Keeper MK[k] (nfet_01v8, 4 um per unit, L = 1 um) from VDD to
    C[k]; high clamp MH[k] (pfet_01v8_lvt 20 / 2 um, bulk on C[k]) from C[k] to its limit
    source ML[k] (0.75 LSB, line VL from its own diode); the pedestal P = 0.5 LSB (one unit in
    every group, MNPD one unit); the group cascodes sized per unit including the pedestal's.
    X[k] comes down from 0.55 .. 0.76 V (revision 2's XR) to 0.21 .. 0.30 V: XR = NB -
    Vgs(MXF), MXF a 40 / 1 um lvt follower at I_REF/2 under the pin's own unit Vgs, so X
    sits at Vdsat(unit) + 40 .. 100 mV (BSIM's vdsat of a unit: 0.09 .. 0.27 V). K and H are
    tied to a replica of INV1 (MRP, MRN: its two devices, input and output tied, node VM):
    VK = VM + Vgs(MKD), MKD 160 / 1 um at I_REF/190, so every keeper at the trip carries
    MKD's current density; VH = VM - Vsg(MHD), MHD twice a clamp at I_REF/100, so every
    clamp at the trip carries I_REF/200. Since VM, K and H come from one inverter at the
    same supply, VM's drift with VDD (R28) moves all three together. INV1 is P1 1 / 0.15,
    N1 2 / 0.15 um (revision 2: 3 and 1 um): VM 0.71 / 0.78 / 0.83 V at ss_cold / tt /
    ff_hot (0.75 / 0.89 / 1.05 V before), the lowest that a minimum-length inverter gives
    (P1 1, N1 1: 0.73 / 0.84 / 0.91 V); lower is what the keeper side needs (K >= X +
    Vdsat(cascode) + 50 mV) while H stays under the copy cascode's edge.
    DC figures, k = 14 (7 where named): keeper at the trip 0.035 .. 0.045 % of its group
    (R18: 0.1 %; revision 2 up to 2.7 % at ss_cold, 20 uA), clamp at the trip 0.0075 ..
    0.0125 LSB; VM - K at the largest deficit (group 14 in the dark) 0.25 .. 0.37 V; H at
    T_7 + 0.55 LSB 0.99 (ss_cold, 20 uA) .. 1.24 V (ff_hot, 20 uA). The bench figures are in
    the notes below and in the datasheet.
35. **An lvt PMOS at ff_hot conducts with its gate at its source.** First clamp: pfet_01v8_lvt
    14 / 0.35 um, bulk on VDD. Scratch DC of one device, source at 0.85 V, drain at 0 V: with
    the bulk on VDD, the gate needs 0.09 V for 1 uA at ss_cold (W/L 8), so VH = VM - Vsg
    would sit under ground at ss_cold (VM 0.71 V): the bulk must sit on the source (e per
    nU_T, not e per U_T, R28). With the bulk on the source, at ff_hot and L = 0.35 um the
    device carries 3 uA (W = 10 um) at Vsg = 0 and Vsd = 0.8 V; at L = 1 um 42 nA, at
    L = 2 um 15 nA. In the array (L = 0.35 um) clamp 0 leaked 0.66 LSB at the trip at ff_hot,
    5 uA, since the replica diode MHD sits at Vsd = Vsg (near 0 there) while the clamp sits
    at Vsd = VM. Fix: the clamp at L = 2 um, 20 um wide: 0.0125 LSB at ff_hot, 5 uA (budget
    0.01 LSB, an offset on every T_k alike), 0.0075 .. 0.0098 LSB elsewhere. Wider or
    shorter clamps (60 / 2, 30 / 1, 60 / 1 um) bring H at T_7 + 0.55 LSB down by 0.09 ..
    0.14 V at ff_hot, 20 uA but leak 0.024, 0.032 and 0.056 LSB at ff_hot, 5 uA: not taken.
36. **The window at ff_hot, 20 uA is 0.67 V and needs about 0.7 V.** Between the sink
    cascode's edge (X + Vdsat(MC), 0.47 V) and the copy cascode's (Y - Vdsat(CC), 1.14 V)
    there sit the keeper's span from the largest deficit to the trip (VM - K = 0.37 V, the
    keeper of group 14 at 290 uA in moderate inversion) and the clamp's span from the trip
    to a 0.5 LSB surplus (0.3 V at 10 uA, moderate inversion too). The staircase's levels
    sit 0.5 LSB above the ideal threshold under them, but T_k reads up to 2 % low at ff_hot
    (gain_error), so the comparator under a level sees up to 0.8 LSB of surplus at k = 14:
    more than I_LIM, and its C[k] rises towards VDD as in revision 2. Where it matters, the
    fall into the lowest code, the surplus is 0.58 LSB at ff_hot, 5 uA (T_0 = 0.42 LSB) and
    the clamp holds it (fall bench). MBP3 at I_REF/190 (from I_REF/95) halved the keepers'
    share at the trip (0.1 -> 0.05 % at k = 14, tt, 5 uA) at the cost of 24 mV of K: K at the
    largest deficit then sits 5 mV under the sink cascode's edge at ff_hot, 20 uA (group 14
    in the dark; the step's group 7 starts at 3.5 LSB of deficit, K about 0.06 V higher).
37. **X[7] still follows C[7] by about 1/56 (x7_swing_mv 11 .. 14 mV against 10).** Step
    bench (schematic, 5 uA): 11.05 mV at tt, 13.8 mV at ff_hot while C[7] swings 0.63 V
    from K to H. Group cascodes at 3 / 0.75 um per unit (from 2 / 0.5) gave 12.0 and 15.0 mV
    and cost 4 ns of lead at both corners; taken back. The swing moves X's charge (about
    1.3 pF x 14 mV, 18 fC), 7 ns of a 0.5 LSB overdrive at 5 uA, against revision 2's 0.3 V.
38. **gain_error, attempt 5: longer input self-cascodes.** The scratch DC deck's thresholds
    (T_14 - T_0)/14 against 1: revision 3 as built -2.36 / -1.08 / +0.85 / -1.93 % (ff_hot
    5 uA / tt 5 uA / ss_cold 20 uA / ff_hot 20 uA). MNIC and MNMC at L = 0.5 um (from
    0.25), W = 400 um: -1.49 / -0.56 / +0.41 / -1.01 %, but their drains double PB's load:
    step at ff_hot, 5 uA lead 41.9 -> 19.1 ns (t_pb 35 -> 49 ns), under the 30 ns budget.
    L = 0.5 um at W = 200 um: -1.75 / -0.68 / +0.51 / -1.36 %, lead 33.4 ns (schematic; the
    drawn array costs about 10 ns more). L = 0.35 um: -1.86 / -0.76 / +0.57 / -1.43 %. Copy
    cascodes at L = 2 um (from 1): -2.86 / -1.16 / +0.93 / -2.91 %, worse (the MPD cascode
    sits deeper in triode). None taken: the row needs -0.5 .. 0.5 % at ff_hot, where the
    copy side alone (copy against MPD at unequal Vsd, note 14) holds more than 1 %.
39. **What each mirror pair costs gain_sigma, and what halving it would cost (R29).** A
    scratch Monte-Carlo of the DC deck (tt_mm models, 32 fixed seeds, tt, 5 uA, the gain
    error (T_14 - T_0)/14 - 1 of each sample; revision 3 schematic), with one pair at a time
    at four times its gate area (W and L doubled, W/L kept): sample sigma 1.57 % as built,
    1.01 % with MNI and MNM at 200 / 1 um, 1.43 % with the units (and MNR) at 16 / 10 um,
    1.51 % with the copies and MPD's fingers at 400 / 6 um. Each pair's share s follows from
    sigma^2 - sigma_4x^2 = 3/4 s^2 (32 samples: each sigma within about 13 %):

    | Pair (as built) | Share | 4 x area to halve it: anode pole at 0.25 LSB + P (107 ns now, budget 130 ns) | P | PB's lag, step's lead at ff_hot, 5 uA | Fall | Power at 16 LSB, 20 uA (9.77 mW) | Area |
    |---|---|---|---|---|---|---|---|
    | MNI : MNM (100 / 0.5 um, 8 x) | 1.39 % | 9 gates on ANODE at 4 x: +2.6 pF in weak inversion, up to +9 pF in strong: 140 .. 200 ns | 0.7 .. 1.0 LSB to hold 130 ns | MNM's drains on PB twice as wide; note 22 (2 x area): lead -12 ns | slower unless P rises | +0.25 .. 0.6 mW: 10.0 .. 10.4 mW, the row lost | +0.01 mm2 |
    | MNR : unit (8 / 5 um) | 0.74 % | none (no signal pole: X holds still in revision 3) | none | none | none | none | unit array 4 x: the block about 2 x (0.12 -> about 0.25 mm2) |
    | copy : MPD (200 / 3 um lvt) | 0.49 % | none | none | PB carries 23 gates of 600 um2: t_pb 36 -> about 140 ns, the step lost | slower (PB) | none | +0.04 mm2 |

    Units alone (the pair with no signal pole, first in line) buy 1.57 -> 1.43 % for twice the
    block's area; with the input pair at 4 x as well the estimate is 0.85 % (the row met) but
    the pedestal that keeps the anode pole within 130 ns then costs the power row. Lower gm/I
    at the same area (MNI and MNM at W/L 50 or 12.5 instead of 200) trades the same way:
    note 22's twice-the-area, half-W/L input (1.07 % in revision 2) cost 12 ns of step lead,
    and a W/L of 12.5 puts V(ANODE) near 1.1 V at ss_cold, 320 uA. Not taken in revision 3:
    gain_sigma stays open with its figure (signoff/pending), priced here; the unit array at
    4 x is the first step if a later revision spends area.
40. **The drawn revision 3 (attempt at step_code and function with the clamped node).**
    layout/dietra_array.tcl redrawn: 334.5 x 351.7 um (revision 2: 332 x 333 um); DRC clean
    (KLayout and Magic), netgen LVS match (477 devices), extraction. C[k]'s extracted wiring
    is 34 .. 62 fF against 17.5 .. 28.3 fF in revision 2: about 10 fF of it is each clamp's
    own n-well on C[k] (its bulk, note 35), 14.5 fF the copy cascode's coupling as before,
    the rest the keeper's and sink cascode's bars, which grow with the group, so the C[k]
    wires are no longer within 20 % of each other (the wire itself is 30.9 um for every k).
    Single runs on the extracted array (`signoff sim ... --samples 0`, 5 uA unless named):
    step at ff_hot code 8, lead 34.8 ns (schematic 41.9 ns; revision 2 extracted -9.6 ns),
    t_cross 53.7 ns, t_pb 35.7 ns, x7_swing 16.9 mV, NB kick 0.42 mV; at tt lead 48.9 ns;
    at ff_hot, 20 uA lead 20.3 ns; step_mismatch at tt all 8 samples code 8 (leads 24.8 ..
    52.9 ns; revision 2: one sample at -3.8 ns); the staircase at ff_hot 0 wrong codes
    (revision 2: 2); the fall 1 -> 0.25 LSB releases comparator 0 after 359 ns at ff_hot and
    249 ns at tt (revision 2: 924 and 649 ns), Y[0] moving 41 mV (revision 2: 0.47 V). The
    whole run's figures are in the README and the datasheet.
41. **The step back on Gear integration (R30: no CPU-minutes added).** Revision 3's extracted
    array (clamps, limit sources, more fingers) made the clean-clone CI of commit dbd096c take
    2,357 s (make test) against 2,145 s, with 296 run-minutes against about 288. The step kept
    trapezoidal TRTOL 1 only because its code was a race at a lead near 0 (note 30); revision
    3's leads are 20 ns or more at every corner and sample. Gear at the default TRTOL, extracted
    array, against that CI's trapezoidal runs: tt 5 uA, ff_hot 5 uA, tt 20 uA, ss_cold 20 uA
    read the same code and code_down, every time printed within 0.35 ns (lead 49.19 / 48.91,
    35.05 / 34.80, 25.59 / 25.36, 26.57 / 26.23 ns), dv_nb and x7_swing within 0.01 mV;
    75, 81, 75, 70 s a run on the idle machine (the CI's trapezoidal runs 130 .. 141 s beside
    other runs; note 30: 71 against 107 s alone).

## Revision 4: the core drawn whole, its mirrors wired Kelvin, judged with wire resistance

Runs: `make layout` (layout/dietra_array.tcl, dietra_input.tcl, dietra_gain.tcl,
dietra_pedestal.tcl, dietra_core.tcl, all in build/layout); `signoff run
signoff/dietra_core.toml --only drc,lvs` and `signoff run signoff/dietra_array.toml --only
drc,lvs` after each change; `signoff sim signoff/dietra_core.toml ir --corner tt --at iref=20u`
(the core's resistive extraction, one operating point at 15 LSB); before the core was drawn,
the same bench by hand on the array's own resistive extraction (`signoff extract` of a scratch
configuration outside signoff/, with parasitics = "rc") wrapped by the schematic input and
gain stages (build/irmine/, not committed). Figures at tt, 20 uA unless named.

42. **The core as drawn.** layout/dietra_core.tcl places the array's cell in its own
    coordinates and reads where to connect from the array's dietra_array.geom (written by the
    array's script: the gain channel, each C[k] wire, the PB Kelvin point, the net columns,
    the copy rows' VDD plate, the met4 lines that run to their columns). The input mirror
    (dietra_input, 80.0 x 41.6 um: a 3 x 3 grid of pair cells, MNI under MNIC at the centre,
    the eight MNM/MNMC around it, centroids equal to 0.001 um; one dummy gate finger at each
    end of every row of fingers, no dummy devices) sits left of the copy rows with its PB pin
    at the height of MPD's drain bar; the pedestal mirror (MPPD and MPPM as one two-finger
    device with dummy poly, 19.2 x 7.2 um) left of it, under the ANODE line; MNPD, the
    pedestal's reference unit, 3 um left of the array beside the pedestal sinks XP[k] (same
    device, row and orientation: XP[0] is 9.3 um from it, XP[14] about 285 um; a Vth step of
    1 mV between MNPD and XP[k] is an offset of about 0.013 LSB on T_k); the 15 gain stages
    (dietra_gain, 3.8 x 6.9 um each) in a 20 um channel that the array now leaves between its
    clamp band and its cascode rows, each 1 um right of its C[k] wire (a 1 um met2 jog to
    INV1); T[k] rises on met2 to track k (met3, 0.7 um pitch, T0 lowest), which crosses the
    C wires of the later stages at right angles only, steps down to met2 before the net
    columns and ends at the right edge (pins T0..T14 in order). VDD and VSS pins are met5 bars
    at the right edge; the gain row has its own met4 VDD and VSS straps (a via stack at every
    stage) back to them, the input its own met5 VSS strap over the top: neither shares the
    copies' VDD plate or the units' VSS mesh. 456.8 x 377.7 um, 0.1725 mm2 (aim 0.16 mm2,
    missed by 8 %: the input's column at the left and the pin bars); the array 334.5 x
    371.7 um with its channel (revision 3: 351.7 um tall). DRC clean (KLayout and Magic),
    netgen LVS match against cells/dietra_core.spice, 2,109 extracted devices (R33's budget:
    revision 3's 1,470 extracted array devices, 18 + 60 + 3 schematic input, gain and
    pedestal devices, plus 600: 2,151; the input adds 576, 36 of them dummy end fingers).
43. **Six layout-flow failures on the way (cause, fix).** (a) The array reloaded from Magic's
    .mag files was not the array its script had written to GDS (a KLayout XOR found the
    units' diffusion and implants moved): the core reads every leaf from its GDS, and the
    core's array then XORs to 0 against the array's own GDS. (b) Magic's generator names a
    device cell by the kit device and a suffix that a new Magic process gives again, so the
    leaf scripts, run one after the other in one folder, could overwrite each other's device
    cells: each script but the array's sets CELLPREFIX and its device cells are renamed
    (layout/magic_procs.tcl). (c) via4 painted as the 0.8 um cut alone wrote no via, so the
    pin bars floated (LVS: every port VDD device on a well net): Magic's via4 contact is the
    cut with its 0.19 um met4 surround, 1.18 um. (d) `findlabel` needs a window, which
    `-dnull` has not: the core reads the leaves' pins from the labels in their .mag files.
    (e) The first VSS tie from the array's VSS column to the pin bar, a met4 plate, shorted
    VDD to VSS on the keepers' met4 VDD lines that end at the VDD column beside it: the tie is
    now 1 um met4 hops clear of every met4 line that runs to a column (the array lists them in
    its .geom). (f) Those hops 1.5 um apart left their via4 cuts 0.7 um apart (via4.2): 2 um.
44. **R31, attempt 1 at the IR row: the PB Kelvin point.** Revision 3 as drawn, on the
    array's resistive extraction with the schematic input and gain around it, 15 LSB: copies
    against MPD +3.62 .. +5.83 mV (row A) and -1.98 .. -3.69 mV (row B), PB's gate pieces 6.96 mV
    apart, every sink group within 0.25 mV of MNR. MPD's drain bar is now met4, 6 um wide (2.6 mA
    at 16 LSB against the kit's 6.8 mA/um of met4 at Tj 90 C, the only temperature the kit's
    technology LEF rates; Black's law with 0.9 eV would take that to about 0.57 mA/um at 125 C,
    above the bar's 0.43 mA/um), a via stack on every drain strip of MPD's cascodes clear of
    the copy cascodes' rises, fed at its left end, the Kelvin point KPB: the array's PB port,
    where the input's PB route (met4, 3 um) lands. The gates' PB column (met2) leaves KPB and
    carries no DC current; the two rows' PB lines meet it at their left ends (and the PB net
    column at their right, gates only). Figure: PB's gate pieces 0.000 mV apart; copies against
    MPD -0.21 .. +2.35 mV, ordered now not by row but by the copy's current (below).
45. **Attempt 2: source vias along the copies' strips.** Each copy and MPD finger took its
    source current to the VDD sheet through one via stack at the end of each source strip. A
    stack every 2 um along every source strip (1,380 of them, clear of the drain drops): 2.35 ->
    2.03 mV. The copies' source pieces then sat 48 mV under the VDD pin: the rows' met3 sheets
    reached the pin only through the 0.6 um VDD net column and one via3 at its top.
46. **Attempt 3: a met5 VDD plate over the copy rows.** met5 over both rows, a via stack to
    the rows' met3 sheets on every free point of a 3 um grid (clear of the drain drops' met4)
    and along the VDD column, 2,198 in all; the VDD port is on the plate, which the core's
    VDD bar joins along its whole height. The copies' sources now sit 16 .. 22 mV under the
    pin (48 before), and the row's figure is 1.49 mV (copy 0), 2.03 before; every sink group
    within 0.24 mV of MNR. What is left is ordered by each copy's current: at 15 LSB copies
    0..13 are past their trips with their surplus beyond the clamp's I_LIM, in triode at
    I_group + I_LIM ((k + 1.75) LSB), while MPD's fingers carry 15.5 LSB; copy k stands
    +0.107 mV per LSB of that difference above MPD (copy 0: 13.75 LSB, +1.49 mV; copy 9: 4.75
    LSB, +0.48; copy 13: 0.75 LSB, +0.05; copy 14, saturated at 15.5 LSB, -0.04), about 54 ohm
    per finger between its source terminal and the sheet, most of it the li that Magic puts
    between a finger's lumped terminal and its strip's contacts. Beside that term the copies
    stand within about 0.25 mV of MPD. At a copy's own trip its current equals MPD's fingers',
    so the term cancels there; make ir gives the thresholds themselves on this extraction
    (note 49). The row stays open with its figure (signoff/pending) after these three
    attempts: no drawing brings a finger's own source resistance near the 1.8 ohm that would
    hold 0.5 mV at 275 uA of difference.
47. **The other mirror and bias lines (R31), the same operating point.** Gate pieces of each
    line, largest spread: PB 0.000 mV, ANODE 0.000 mV (the input's Kelvin point), IREF 1.55 mV
    (but 0.000 among MNR's and the groups' units: the rest are the bias followers MXF, MHS and
    MNPD, off the pin's 20 uA path to MCR), VK 0.005, VH 0.011, VCP 0.65, VC 0.68, VL 0.41 mV
    (cascode and clamp-limit gates, not ratio-setting), VM 2.75 mV (the replica's two diodes
    on either end of the VM wire, which carries the replica inverter's current: VK and VH
    move by that, against a window of tens of mV). Supplies: the copies' sources 16 .. 22 mV
    under the VDD pin, the gain stages' 12.6 mV, the keepers' 13.6 mV; the units' sources 16.6
    .. 19.2 mV over the VSS pin, the input's 27.6 .. 28.3 mV (its met5 strap), which lifts
    ANODE by about as much: the anode row on the resistive extraction reads 0.814 V at
    ss_cold, 320 uA (C-only extraction 0.783 V, schematic 0.782 V; limit 1.1 V).
48. **The anode deck on the resistive extraction needs KLU.** Its first run (sparse solver)
    was still in gmin stepping after 14 minutes of one core at ss_cold; with `.option klu` the
    same operating point took about 5 minutes. The IR bench's operating point takes 4 to 10
    minutes (the kit's models need ngspice's hsa mode, in which the solution starts with gmin
    stepping).
49. **The 15 thresholds on the resistive extraction (make ir, doc/ir.md; R31).** One DC sweep
    of an ideal input over (k + 0.5) LSB, k = 0 .. 14, at 20 uA, tt (benches/ir_thresholds.py:
    at level k, copy k's and group k's drain currents and the copy's slope give T_k). Checked
    against a direct DC sweep of T[k] on the C-only extraction: within 0.004 LSB at T_7 and
    0.019 LSB at T_14 (the keepers' and clamps' small currents at the trip, left out by the
    method, the same on both netlists). The sweep took longer than a run's 30 minutes on the
    resistive extraction in ngspice's hsa mode (every DC point restarted with gmin stepping):
    the bench now runs ngspice in its own mode (the C-only thresholds the same to 1e-7 LSB, the
    IR bench's figures the same to 1e-4 mV) with 90 minutes allowed, and took 21 minutes.
    Result (commit 3b0129a's circuit, 2026-12-25): DNL 0.034 LSB (C only 0.006; revision 3 as
    drawn, by the review's sweep: -0.51 LSB at code 14), INL 0.103 LSB (0.018), endpoint gain
    -1.92 % (-0.30 %). T_0 .. T_6 stand 0.001 .. 0.007 LSB above the C-only ones, and from
    T_7 up they fall progressively, to -0.226 LSB at T_14. At each level k the copy carries
    +0.05 .. +0.86 % more and the group +0.24 .. -0.63 % less than on the C-only extraction
    (the group's deviation turns negative from k = 9), while the IR bench at 15 LSB shows
    every group within 0.24 mV of MNR and copy 14 within 0.04 mV of MPD: the level-dependent
    part comes from the drains (note 59). The input mirror's met5 VSS plate (note 54)
    moved the resistive gain from -1.79 to -1.92 % (T_14 -0.207 -> -0.226 LSB). The gain row
    gain_error is judged on the C-only extraction and is open already (signoff/pending).
50. **What the drawn core costs a transient (R33).** The step deck at tt, 20 uA, run by hand
    (ngspice alone, the run folder's deck) on three netlists of the core, one machine at a
    load of about 4: revision 3's (its extracted array, the schematic input and gain stages)
    111 s; revision 4's extracted core 139 s (+26 %); revision 4's with the 558 extracted
    input fingers replaced by the schematic's 18 input devices 120 s. So the input's fingers
    cost about 17 points and the rest of the drawn core (the extracted gain stages, the wiring
    of the channel and the supplies) about 9. Codes and leads agree (code 8, lead 24.6 / 24.6 /
    25.4 ns). Removing the T tracks' coupling to each other (105 capacitors, up to 18 fF
    between neighbours) did not shorten the run. An attempt to halve the input's devices
    (fingers of 10 um, 10 and 20 to a device) failed in the layout: the kit's generator at
    L = 0.25 um and 10 um fingers drew contacts that break ct.1_b and licon.11 inside the
    device, and the script's offsets for the straps and joiners, set for 5 um fingers, shorted
    ANODE to VSS; not taken (the core would have been 424.6 x 377.7 um, 0.1604 mm2).
51. **Revision 4's wiring budgets, stated (R33 and the architecture's budget rows).**
    `python3 scripts/net_caps.py` on the C-only extraction of the core that the whole run
    RUN4 simulated (build/signoff/dietra/netlists/dietra_core.spice; every capacitor with one
    end on the net, the devices' own fringe and overlap capacitance that Magic extracts
    included) and, for revision 3, on its extracted array: C[k] 36.4, 39.3, 40.5, 43.9, 45.0,
    47.8, 48.9, 51.9, 52.9, 56.0, 57.2, 59.8, 60.9, 64.2, 65.4 fF for k = 0 .. 14 (budget 80 fF
    each, met; revision 3's array alone 34.0 .. 62.1 fF: the channel and the jog to INV1 add
    2.4 .. 3.3 fF; no T track runs beside a C wire, and no C[k] has a T net among its
    capacitors). PB 2.04 pF in all: 1.62 pF inside the array (revision 3: 1.55 pF; the met4
    bar and the gates' column add 62 fF, the drawn wiring from the input to MPD, within the
    100 fF budget), 0.43 pF inside the input (its MNMC drains' own strip coupling, which the
    schematic input did not carry). ANODE 375 fF inside the core: about 275 fF of it the input
    fingers' own gate fringe (the kit device alone, extracted), the drawn wiring about 100 fF
    (budget 100 fF: at it); the pad route's 200 fF estimate now stands in benches/sipm.spice.
    T[k] tracks: 11 .. 56 fF each, mostly to the neighbouring tracks (T0 29 fF to T1). The
    extracted core holds 2,109 devices (budget 2,151). Areas: the core 456.8 x 377.7 um
    (0.1725 mm2; aim 0.16); the array 334.5 x 371.7 um (0.1243 mm2, its 20 um channel
    included); the input 80.0 x 41.6 um (0.0033 mm2); the pedestal mirror 19.2 x 7.2 um; a
    gain stage 3.8 x 6.9 um.
52. **The first whole run on the drawn core (clean clone of commit 38a8539, 2026-12-25).**
    (a) Four of the six function runs at ss_cold and ff_hot died with ngspice's exit code -9:
    the kernel killed them for memory (its log: an ngspice of 1.75 GB resident). One ngspice
    run on the drawn core holds about 1.75 GB, and the three configurations, each run by
    signoff on all 8 cores, put up to 24 runs on the 24 GB machine (revision 3's two had
    fewer big runs at once; a scratch threshold run of 2 GB beside them tipped it). Fix: make
    signoff runs dietra.toml on 8 cores and dietra_core.toml and dietra_array.toml on one each
    (SIGNOFF_J_*), at most 10 runs at once, about 18 GB (a second whole run on 7, 2 and 1
    left the last of the eight staircase samples to run alone at the end). The four runs were then rerun alone
    (`signoff sim`, the same commit's circuit): see note 53. (b) function_mismatch read 12
    wrong codes in one of its 8 samples (tt, 5 uA, sample 4): levels 12, 13 and 14 one code
    high both up and down, the signature of a random gain error near -4 % (T_12 under 12
    LSB with T_11 above 11). The drawn input mirror is extracted finger by finger (each finger
    its own mismatch draw: the same sigma as the schematic's single devices, but new draws),
    so every mismatch sample is a new one; gain_sigma is 1.15 % at ss_cold, 5 uA at most
    (1.88 % in revision 3), and the ramp's own sample 3 at tt, 5 uA has a gain error of
    -3.5 %. The row is open with gain_sigma's cause (signoff/pending; note 39 prices the
    cure). (c) signoff/dietra_array.toml SIGNOFF PASS (F3 caught); signoff/dietra_core.toml
    SIGNOFF OPEN with ir_mirror (1.49 mV at tt, 1.53 at ff_hot) its one open item, the anode
    row met (0.814 V), F5 caught. The run was stopped during its faults after the spec stage
    (F1 and F2 had been caught on the first extraction, note 44's runs; the second whole run
    repeats all four).
53. **What moved from revision 3 to revision 4 by more than a tenth of its margin.** From
    the whole runs RUN3 (revision 3, extracted array) and revision 4's (extracted core):
    the step's lead at ff_hot, 5 uA 35.1 -> 32.9 ns (budget 30 ns: margin 5.1 -> 2.9 ns):
    the input passes T_7 0.8 ns later (t_cross 53.4 -> 54.2 ns: ANODE now carries the drawn
    input's 375 fF) and C[7] trips 1.7 ns later (t_vm 115 -> 116.7 ns: PB's extra 0.43 pF
    inside the input, t_pb 36.0 -> 36.7 ns, and C[7]'s +3 fF); the other leads moved by
    0.8 .. 3.2 ns the same way (tt 49.2 / 25.6 -> 46.9 / 24.6, ss_cold 57.6 / 26.6 -> 54.4 /
    25.3, ff_hot 20 uA 20.5 -> 19.7 ns). gain_sigma 1.88 -> 1.15 % and function_mismatch 0 ->
    12 codes (new draws, note 52). The anode row 0.782 V (schematic input) -> 0.783 V (C-only
    extraction) and 0.814 V on the resistive extraction (note 47). DNL, INL, first transition,
    power, model agreement, gain_error and every logic and flow figure moved by less than a
    tenth of their margins (DNL 0.193 -> 0.176 LSB, INL 0.180 -> 0.166, first 0.408 .. 0.571
    -> 0.432 .. 0.547 LSB, power 9.76 -> 9.76 mW, model 0.056 -> 0.056 LSB).
54. **The input mirror's VSS (commit ce682aa).** Its met4 VSS sheet was tied to the core's
    met5 strap by a row of via4 along the cell's bottom edge, so the pair cells' source
    currents ran up to 41 um along the sheet to reach it; with MNI in the middle row and the
    eight MNM in all three, a drop that grows along the sheet is parabolic and the common
    centroid does not cancel it. Measured on the resistive extraction at 15 LSB, 20 uA (the IR
    bench's operating point): MNM's mean Vgs 0.06 mV under MNI's (about -0.1 % on the 1:8
    ratio), so small that it did not explain note 49's gain. The cell now carries a met5 VSS
    plate over its whole area with a via4 on every point of a 3 um grid where the met4 sheet
    is whole (282), and the core's strap joins the plate; DRC and LVS clean. It moved the
    resistive thresholds' gain by -0.13 % (note 49), kept for the lower source resistance; the
    whole run RUN4's figures are of the circuit before it (README, Results).

## The top codes after a climb: the input mirror's drain levels matched

Runs: `signoff sim signoff/dietra.toml climb` (benches/climb.spice) on the extracted core and
with `--schematic`; scratch copies of those runs' folders with other cells and node saves
(ngspice in the hsa mode that signoff uses), and a scratch DC deck of the schematic core (an
ideal input at (k + 0.5) I_REF, k = 0 .. 14, every device current of the input mirror, copy k,
MPD and group k read out, each pair's ratio error at level k), all under build/scr/ (not
committed). "e_in" is MNM's current against 8 x MNI's, "e_cp" copy k's against an MPD finger's,
"e_sk" group k's against its units' worth of MNR; each is a threshold error of the opposite
sign in LSB x (k + 0.5 + P).

55. **The staircase's late reads hid a fault at ff_hot, 5 uA.** The function bench holds each
    level 1 us and reads its last two edges. The climb bench (row function_climb) goes from
    the dark to 12, 13 and 14 LSB at 600 ns a level, holds 14 LSB for 1.6 us, rises to 15.25 and
    falls back to 14, and reads every edge but the first of each level. On the extracted core
    of commit cb29465 it read 14 wrong codes at ff_hot, 5 uA: levels 12, 13 and 14 one code
    high from 350 ns to 1.35 us after the climb reached them, and 14 again on the way down
    (0 at the other five corner and I_REF pairs on the schematic). Two causes: (a) the
    thresholds sit low by a systematic gain error, T_14 at 14.08 LSB by a DC sweep of the
    extracted core (note 49's method; ramp gain error -2.83 %); (b) the flips below a level
    disturb two bias lines that recover over microseconds, both lowering the thresholds
    further: VCP, the copy cascodes' gate (23 cascodes of 120 / 1 um on a 1 / 2 um diode at
    I_REF/2), +88 mV 350 ns after the step out of the dark and still +47 mV 1.55 us after it
    (the copy's ratio moves about +1 % per 0.1 V of VCP at ff_hot), and VK, the keepers' gate
    (I_REF/190), +146 mV and still +28 mV after 5 us (schematic, ff_hot, 5 uA). 350 ns into
    level 14 C[14] stood just over INV1's trip (0.844 V against 0.835 V, schematic), where the
    keeper and the flop's sampling decide: the same schematic deck read 9 wrong codes in
    ngspice's hsa mode, as signoff runs it, and 1 without it.
56. **Where the gain error at ff_hot comes from.** The DC deck at level 14, ff_hot, 5 uA
    (schematic): e_in +1.54 %, e_cp +1.03 %, e_sk +0.19 % (T_14 14.10 LSB, gain -2.18 %); at
    20 uA +1.45 / +0.69 / +0.43 % (-1.56 %); at tt, 5 uA +0.90 / +0.14 / +0.17 %; at ss_cold,
    20 uA -0.57 / -0.01 / +0.17 % (+0.86 %). MNI and MNM sit under their self-cascodes at Vds
    0.12 .. 0.15 V at 125 C, at the triode edge, where their current moves about 0.09 % per mV
    of drain; MNMC's drain is PB (1.51 V at level 14), MNIC's is ANODE (0.57 V), and MNMC's
    finite output resistance passes 17 mV of that 0.94 V to MNM's drain. Two ideal experiments
    (controlled sources in the scratch deck only): MNMC's drains held at V(ANODE) brought the
    gain at ff_hot to -0.68 / -0.27 % (5 / 20 uA); the MPD cascodes' drains held at INV1's trip
    level, as the copy cascodes' are at the trip, -1.22 / -0.86 %. The copy's share comes from
    the same Vsd at the triode edge (Vsg(MPD) 0.47 V leaves MPD and its cascode 0.27 and 0.20
    V); the bias diode of VCP at 1 / 1, 1 / 4, 2 / 2 and 0.5 / 2 um (from 1 / 2) moved e_cp at
    level 14 between 0.96 and 2.02 % but no lower, and 1 / 4 took the copy cascode's
    saturation edge 0.13 V down at ss_cold, 20 uA, where the clamp's window is short already
    (note 36): not taken.
57. **The fix: cascodes that hold MNIC's and the MNMCs' drains at one level (attempt 1 at
    function_climb, attempt 6 at gain_error).** A cascode MNIK (lvt, 20 / 0.5 um) between
    ANODE and MNIC's drain A3, and MNMK = 8 x MNIK (160 / 0.5 um) between PB and the MNMCs'
    drains M3, both gates on VGK = ANODE + Vsg(MPKF): MPKF is a 4 / 0.5 um lvt PMOS follower
    (gate ANODE, drain VSS) fed I_REF/2 by MPKS, a third copy of the pedestal's diode MPPD.
    With equal current densities A3 = M3 whatever PB does, so MNIC and MNMC see one terminal
    set and MNI and MNM one Vds. Tried on the way (scratch DC deck, schematic): the pedestal
    itself through an NMOS diode on ANODE as VGK's source (VGK = ANODE + Vgs at P) choked
    MPPM at ss_cold and tt, 20 uA (P 20 to 65 % short: VGK 1.37 .. 1.49 V at 1.62 V); MNMK
    alone on the output side left M3 0.16 V under ANODE at level 14 (e_in -0.44 % at ff_hot,
    5 uA). The pair on both legs: e_in within +0.11 .. -0.34 % at level 14 at every corner
    (the -0.34 % at ss_cold, 20 uA, where PB, 0.59 V, sits under ANODE and MNMK is in triode)
    and the DC gain at ff_hot -0.73 / -0.36 % (5 / 20 uA), tt -0.07 / +0.19 %, ss_cold +0.11 /
    +0.59 % (from -2.18 / -1.56, -0.86 / -0.09, +0.07 / +0.86 %). On the extracted core the
    DC sweep at ff_hot, 5 uA gives T_14 14.31 LSB (from 14.08), gain -0.84 % (from -2.34 %);
    the ramp's gain error there -1.13 % (from -2.83 %) and at ss_cold, 20 uA +0.29 % (from
    +0.53 %). The climb reads 0 wrong codes at every corner and I_REF on the extracted core,
    and 350 ns into level 14 C[14] sits 76 mV under INV1's trip (schematic, ff_hot, 5 uA).
    Drawn: a row under the input's grid (MNIK at the left by the ANODE pin, MNMK at the right
    by a new M3 column and the PB column; the input 87.9 x 53.9 um from 80.0 x 41.6 um), MPKS
    and MPKF in a second row of the pedestal cell (19.2 x 13.1 um); the core 464.7 x 377.7 um
    (0.1755 mm2, from 0.1725), DRC and LVS clean, 20 devices more. Costs: I_REF/2 more supply
    current (18 uW at 20 uA); 2 um2 of MPKF's gate on ANODE; the step's lead at ff_hot, 5 uA
    32.8 -> 27.5 ns and at 20 uA 19.6 -> 16.3 ns, because T_7 now sits near its ideal 7.5 LSB
    and the 8 LSB input has 0.5 LSB of overdrive, not 0.7 (the lead's budget of 30 ns at
    ff_hot, 5 uA is missed; the row step_code, code 8, holds). PB loses the MNMCs' drains
    (0.23 pF of diffusion) for MNMK's (0.02 pF). The diode loop gains no stage of its own:
    MNIK carries the diode's current, and VGK moves A3 only through MNIC's output resistance.
58. **The bias lines' memory after the fix (not changed).** Schematic climbs at ff_hot, 5 uA
    with VCP's bias at 4 and 8 times its current (diode and units widened alike) and VK's MIM
    at 4 times: C[14]'s distance under the trip 350 ns into level 14 76 mV (the fix alone),
    86 mV (VCP x 4), 97 mV (VCP x 8 and VK's MIM x 4). Not taken: the fix alone reads no wrong
    code at any corner on the extracted core, VCP's bias at 4 x costs 54 uW at 20 uA (the power
    row has 0.24 mW left), and a wider diode moves VCP's level and with it e_cp.
59. **Note 49's level-dependent thresholds on the resistive extraction: the drains, not the
    gates.** `make ir` on commit 4f990d6 (doc/ir.md, tt, 20 uA): resistive gain -1.66 % against
    +0.02 % C-only, T_14 0.234 LSB low; at ff_hot, 5 uA the same DC sweep on the resistive
    extraction gives T_14 14.20 LSB (C only 14.31), gain -1.56 %. Each pair's ratio at its
    own level (scratch operating points on both extractions, tt, 20 uA, levels 3, 7, 11, 14):
    MNM against 8 x MNI +0.07 .. +0.09 % on both (the input's cascodes hold); copy k against
    MPD +0.14, +0.18, +0.59, +0.95 % resistive against +0.02 .. +0.08 % C-only; group k
    against MNR +0.26, +0.07, -0.14, -0.58 % against +0.04 %. The IR row compares gate-source
    voltages only, and those match (note 46); the drains do not. From the IR bench's own
    operating point (15 LSB, tt, 20 uA, every node of the resistive extraction): the units'
    mean Vds stands from +13.3 mV (group 0) to -16.4 mV (group 14) off MNR's, and within group
    14 it spans 30 mV (229 .. 259 mV) along its X[14] strap; MPD's eight fingers share one
    source level (within 0.5 mV) but their drains on PD spread over 111 mV (1.327 .. 1.438 V),
    while copy 14's Vsd is 4.9 mV over MPD's mean. The units sit at Vdsat + 50 mV by design
    (R27) and MPD at 0.38 V of Vsd, both where a drain's move changes the current. Not mended
    in this revision: the next lever is the array's X[k] straps and MNR's XM line (each group's
    units fed from its cascode's source along one strap) and the PD wiring between MPD's
    fingers and their cascodes (signoff/pending, ir_mirror).
60. **An operating point that broke a 0 V source (ngspice with KLU).** The first clean-clone CI
    of the cascoded input (commit 5944f5c) failed dnl, inl, first_transition and
    model_agreement: in 5 of the 48 ramp samples (ss_cold, 20 uA, samples 1, 2, 8; tt, 20 uA,
    sample 4; ss_cold, 5 uA, sample 3) and in the model bench's ramp at ss_cold, 20 uA (no
    mismatch), T_0 .. T_3 read 1 to 5 LSB off with 2 to 8 extra crossings. Cause: in the decks
    that put the 0 V ammeter VAM between the SiPM model and ANODE, the node on the detector's
    side (anode_s) is reached only through VAM and the model's capacitors and 236 kOhm cells;
    with KLU, ngspice's operating point (after its dynamic gmin stepping, in and out of the hsa
    mode) left it at 0.57, 1.14 or 3.65 V while ANODE sat at 0.62 V, a 0 V source with up to
    3 V across it (the sparse solver gave anode_s = ANODE). At the transient's first step (4 fs)
    the constraint comes back and the model's 2.2 pF empty into ANODE: it jumped to 1.04 V,
    the lower comparators flipped and the ramp read their first rise there. Each run jumps one
    way or the other (the passing ones 0.04 V down); the new input's netlist changed which
    runs jump up. Fix: a 1 TOhm resistor from anode_s to ground in each such deck (ramp, step,
    fall, first, keeper; 0.6 pA against the 5 uA LSB): the operating point then puts anode_s
    on ANODE, and the six failing runs read T_0 0.47 .. 0.52 LSB, no extra crossing, DNL
    0.01 .. 0.10 LSB.
