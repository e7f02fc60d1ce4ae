v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dietra_unit: one half-LSB NMOS sink unit (I_REF/2)} 60 -440 0 0 0.4 0.4 {}
T {Gate line NB comes from MNR (2 units, diode, NB = IREF) in dietra_array;
group k of the comparator array holds 2k+1 of these units.} 60 -400 0 0 0.25 0.25 {}
T {MN: W=8 L=5 nf=1 (WL = 40 um2, revision 2: 4 x the first cut, W/L kept, R19)
MNR is two of these units as a diode at NB,
so each unit sinks I_REF/2; long L for matching
and output resistance} 440 -230 0 0 0.25 0.25 {layer=4}
T {Every device: ad/as/pd/ps from W and nf (kit template), nrd = nrs = 0.14/W (the models' own default, as in the prototype),
mult=1; repeated devices are separate instances.} 60 -50 0 0 0.22 0.22 {layer=8}
N 320 -300 320 -230 {lab=D}
N 100 -200 280 -200 {lab=NB}
N 320 -170 320 -100 {lab=VSS}
N 100 -100 320 -100 {lab=VSS}
N 320 -100 410 -100 {lab=VSS}
N 320 -200 410 -200 {lab=VSS}
N 410 -200 410 -100 {lab=VSS}
C {opin.sym} 320 -300 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} 100 -200 0 0 {name=p2 lab=NB sim_pinnumber=2}
C {iopin.sym} 100 -100 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN
W=8
L=5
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
