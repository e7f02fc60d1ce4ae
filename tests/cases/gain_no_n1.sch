v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dietra_gain: two CMOS inverters after comparator node C[k]} 60 -560 0 0 0.4 0.4 {}
T {IN = C[k] (copy drain against sink group k), OUT = T[k] to the encoder's thermometer register.
INV1 is the decision stage; INV2 restores the edge and drives the flop input.} 60 -520 0 0 0.25 0.25 {}
T {P1: W=1 L=0.15 nf=1 (revision 3): with N1 at 2 um, VM 0.71 .. 0.83 V,
the middle of the window between the keep level K and the clamp level H;
the array's replica (MRP, MRN) copies P1 and N1} 430 -345 0 0 0.25 0.25 {layer=4}
T {N1: W=2 L=0.15 nf=1, twice P1 for a low VM
(R27, R28); its gate is part of the C[k] load} 430 -140 0 0 0.25 0.25 {layer=4}
T {P2: W=2 L=0.15 nf=1, 2 x N2 to offset
hole mobility: near-equal T[k] edges} 930 -345 0 0 0.25 0.25 {layer=4}
T {N2: W=1 L=0.15 nf=1, minimum size:
load is one flop D input} 930 -140 0 0 0.25 0.25 {layer=4}
T {Every device: ad/as/pd/ps from W and nf (kit template), nrd = nrs = 0.14/W (the models' own default, as in the prototype),
mult=1; repeated devices are separate instances.} 60 40 0 0 0.22 0.22 {layer=8}
N 100 -200 240 -200 {lab=IN}
N 240 -300 240 -200 {lab=IN}
N 240 -200 240 -100 {lab=IN}
N 240 -300 280 -300 {lab=IN}
N 240 -100 280 -100 {lab=IN}
N 320 -270 320 -200 {lab=MID}
N 320 -200 320 -130 {lab=MID}
N 320 -200 530 -200 {lab=MID}
N 530 -200 740 -200 {lab=MID}
N 740 -300 740 -200 {lab=MID}
N 740 -200 740 -100 {lab=MID}
N 740 -300 780 -300 {lab=MID}
N 740 -100 780 -100 {lab=MID}
N 820 -270 820 -200 {lab=OUT}
N 820 -200 820 -130 {lab=OUT}
N 820 -200 1100 -200 {lab=OUT}
N 100 -400 320 -400 {lab=VDD}
N 320 -400 410 -400 {lab=VDD}
N 410 -400 820 -400 {lab=VDD}
N 820 -400 910 -400 {lab=VDD}
N 100 0 320 0 {lab=VSS}
N 320 0 410 0 {lab=VSS}
N 410 0 820 0 {lab=VSS}
N 820 0 910 0 {lab=VSS}
N 320 -330 320 -400 {lab=VDD}
N 320 -300 410 -300 {lab=VDD}
N 410 -300 410 -400 {lab=VDD}
N 320 -70 320 0 {lab=VSS}
N 320 -100 410 -100 {lab=VSS}
N 410 -100 410 0 {lab=VSS}
N 820 -330 820 -400 {lab=VDD}
N 820 -300 910 -300 {lab=VDD}
N 910 -300 910 -400 {lab=VDD}
N 820 -70 820 0 {lab=VSS}
N 820 -100 910 -100 {lab=VSS}
N 910 -100 910 0 {lab=VSS}
C {lab_wire.sym} 530 -200 0 0 {name=l1 sig_type=std_logic lab=MID}
C {ipin.sym} 100 -200 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {opin.sym} 1100 -200 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {iopin.sym} 100 -400 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} 100 0 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=P1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=P2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=N2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
