v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dietra_copy: one PMOS copy finger of the input mirror} 60 -460 0 0 0.4 0.4 {}
T {Gate line PB is MPD's cascoded diode in dietra_array; MPD is eight of these
fingers wide, so each copy carries I_in into its cascode and comparator node C[k].} 60 -420 0 0 0.25 0.25 {}
T {MP: W=200 L=3 nf=10 (20 um fingers)
identical to each of MPD's 8 fingers, so copy = MPD / 8 = I_in;
WL = 600 um2 for copy matching (budget sigma <= 0.45 %
at 72.5 uA), long L for output resistance} 440 -230 0 0 0.25 0.25 {layer=4}
T {Every device: ad/as/pd/ps from W and nf (kit template), nrd = nrs = 0.14/W (the models' own default, as in the prototype),
mult=1; repeated devices are separate instances.} 60 -50 0 0 0.22 0.22 {layer=8}
N 100 -300 320 -300 {lab=VDD}
N 320 -300 410 -300 {lab=VDD}
N 320 -300 320 -230 {lab=VDD}
N 320 -200 410 -200 {lab=VDD}
N 410 -300 410 -200 {lab=VDD}
N 100 -200 280 -200 {lab=PB}
N 320 -170 320 -100 {lab=D}
C {opin.sym} 320 -100 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} 100 -200 0 0 {name=p2 lab=PB sim_pinnumber=2}
C {iopin.sym} 100 -300 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP
W=200
L=3
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
