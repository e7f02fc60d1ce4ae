* DIETRA core: input diode and N:1 turnaround, comparator array, 15 gain stages.
* Ports: ANODE (SiPM anode, current in), IREF (reference current in, 1 LSB), T0..T14
* (thermometer, T[k] high when I_in > (k + 0.5) I_REF), VDD, VSS.
* Drawn whole from revision 4 (layout/dietra_core.tcl): this netlist carries no wire-load
* estimate (the pad route is the sensor's, in benches/sipm.spice; the T[k] routes to the
* encoder are estimated in cells/dietra.spice until the macro is drawn).
* Leaf netlists come from xschem (make netlists them into build/xschem/).
.include ../build/xschem/dietra_input.spice
.include ../build/xschem/dietra_copy.spice
.include ../build/xschem/dietra_unit.spice
.include ../build/xschem/dietra_gain.spice
.include dietra_array.spice

* The pedestal cell (drawn as dietra_pedestal, one n-well on VDD): the pedestal mirror and the
* bias of the input's cascodes.
.subckt dietra_pedestal PPD ANODE VGK VDD VSS
* MPPD, MPPM: lvt (pfet_01v8's 1 V Vth leaves no headroom at 1.62 V), long for matching,
* 4 um wide so that 10 uA (P at 20 uA) leaves MPPM saturated with ANODE at 1.1 V, ss_cold
XMPPD PPD PPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPM ANODE PPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VGK = ANODE + Vsg(MPKF): MPKS (MPPD's third copy, I_REF/2) feeds the follower MPKF (gate on
* ANODE, drain VSS), so VGK tracks ANODE and draws no current from it. The input's cascodes
* MNIK and MNMK (dietra_input) then hold MNIC's and the MNMCs' drains, A3 and M3, at one level
* 0.05 .. 0.25 V under ANODE, and MNM carries 8 x MNI's current within 0.2 % from 0.5 to
* 14.5 LSB at every corner but ss_cold, 20 uA, 14.5 LSB (-0.34 %: PB under ANODE there, MNMK
* in triode). W/L 8 for MPKF: a Vsg a little under the cascodes' Vgs; its gate on ANODE is
* 2 um2. Where MPKS runs out of headroom (ss_cold, 20 uA, full scale) VGK only stops rising.
XMPKS VGK PPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPKF VSS ANODE VGK VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dietra_pedestal

.subckt dietra_core ANODE IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDD VSS
* input: MNI diode, MNM = 8 x MNI (PB is the drain of their cascode MNMK); MPD, 8 copies
* wide, is in the array. VGK, the input's cascode gates, comes from the pedestal cell.
XIN ANODE PB VGK VDD VSS dietra_input
XAR PB IREF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 VDD VSS dietra_array
* Input pedestal (R6, R23): P = 0.5 LSB into ANODE keeps MNI, MNM and MPD conducting in
* the dark and holds the input diode's pole at the lowest level (0.25 LSB + P, 5 uA) within
* 130 ns (C(ANODE) about 9 pF x nUt / 3.75 uA, about 107 ns at 125 C), so the fall into the
* lowest code is not starved. MNPD (one unit, the same device as the array's 15 cancelling
* sinks XP[k]) sets it from NB; the pedestal cell's MPPD/MPPM mirror it 1:1 into ANODE. Every
* group sinks the same P, so the thresholds stay at (k + 0.5) I_REF of the photocurrent.
XMNPD PPD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPED PPD ANODE VGK VDD VSS dietra_pedestal
* two inverters per comparator: INV1 trips C[k] at VM (0.71 .. 0.83 V over the corners; the
* array's INV1 replica sets K and H from the same VM), INV2 drives T[k]
XG0 C0 T0 VDD VSS dietra_gain
XG1 C1 T1 VDD VSS dietra_gain
XG2 C2 T2 VDD VSS dietra_gain
XG3 C3 T3 VDD VSS dietra_gain
XG4 C4 T4 VDD VSS dietra_gain
XG5 C5 T5 VDD VSS dietra_gain
XG6 C6 T6 VDD VSS dietra_gain
XG7 C7 T7 VDD VSS dietra_gain
XG8 C8 T8 VDD VSS dietra_gain
XG9 C9 T9 VDD VSS dietra_gain
XG10 C10 T10 VDD VSS dietra_gain
XG11 C11 T11 VDD VSS dietra_gain
XG12 C12 T12 VDD VSS dietra_gain
XG13 C13 T13 VDD VSS dietra_gain
XG14 C14 T14 VDD VSS dietra_gain
.ends dietra_core
