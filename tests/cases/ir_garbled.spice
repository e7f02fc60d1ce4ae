* IR bench failing case (tests/test_ir.py): ir_known.spice with a garbled line (MPD finger A lost its bulk node).
.subckt dietra_core ANODE IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDD VSS
* MPD: two fingers (Vsg 0.900 and 0.896 V, mean 0.898 V)
XMPD_A PD__a PB__g1 VDD__s1 sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPD_B PD__b PB__g2 VDD__s2 VDD sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* copy 0: one finger, Vsg 0.8965 V (-1.5 mV), gate on a piece with the array's folder prefix
X0 xar_Y0__p1 dietra_array_0/PB__g3 VDD__s3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* copy 1: two fingers, Vsg 0.901 and 0.899 V (mean +2.0 mV); the second written source first
X1 XAR_Y1__p1 PB__g4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
X2 VDD__s5 PB__g5 XAR_Y1__p2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* not in any group: MPD's cascode (gate VCP), a dummy, copy 0's cascode
XMPC PB__c1 VCP PD__a VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDC VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCC0 C0 VCP xar_Y0__p1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MNR: two units (Vgs 0.699 and 0.6995 V, mean 0.69925 V)
X3 XM__d1 IREF VSS__m1 VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X4 XM__d2 IREF__m2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* group 0: unit and pedestal (Vgs 0.6995 and 0.6988 V, mean -0.10 mV)
X5 X0__d1 IREF__a VSS__a VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X6 x1_X0__d2 IREF__b VSS__b VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* group 1: three devices (Vgs 0.7000, 0.7005, 0.6997 V, mean +0.816667 mV)
X7 X1__d1 IREF__c VSS__c VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X8 VSS IREF__d X1__d2 VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X9 X1__d3 IREF__e VSS__e VSS sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* not in any group: MNR's cascode MCR, group 0's cascode (gate VC), the X-level sink
XMCR IREF VC XM__d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC0 C0 VC X0__d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXS XR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wire pieces and a bias capacitor (ignored)
R0 PB__g1 PB__g2 2.1
R1 VDD VDD__s1 0.4
C0 IREF VSS 5p
XCNB IREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends dietra_core
