v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dietra_input: input mirror (MNI + MNIC diode, MNM = 4 x MNI, MNMC = 4 x MNIC, MPD = 4 copies wide)} 60 -840 0 0 0.4 0.4 {}
T {ANODE takes the SiPM anode current I_in into the self-cascoded diode MNIC over MNI (gate at ANODE). MNM1..MNM4
with cascodes MNMC1..MNMC4 mirror it 4 x into the turnaround leg, so MPD (diode at PB) runs at 4 I_in and PB is
fast and stiff (R2). Each MPD finger is one dietra_copy, so the 15 copies on PB each carry I_in.
Every finger is its own instance (no m= copies).} 60 -800 0 0 0.25 0.25 {}
T {MNIC: W=200 L=0.25 nf=40 (nfet_01v8_lvt)
self-cascode: holds MNI's drain at A2
so MNI and MNM see equal Vds} 60 -375 0 0 0.25 0.25 {layer=4}
T {MNI: W=100 L=0.5 nf=20 (5 um fingers):
weak inversion at 20-80 uA
for a fast detector pole} 60 -175 0 0 0.25 0.25 {layer=4}
T {MPD1: same device as a copy,
1 of 4: MPD = 4 copies} 835 -515 0 0 0.25 0.25 {layer=4}
T {MNMC1: same device as MNIC,
1 of 4: MNMC = 4 x MNIC} 835 -420 0 0 0.25 0.25 {layer=4}
T {MNM1: same device as MNI,
1 of N = 4: leg at 4 I_in} 835 -185 0 0 0.25 0.25 {layer=4}
T {MPD2: same device as a copy,
2 of 4: MPD = 4 copies} 1135 -515 0 0 0.25 0.25 {layer=4}
T {MNMC2: same device as MNIC,
2 of 4: MNMC = 4 x MNIC} 1135 -420 0 0 0.25 0.25 {layer=4}
T {MNM2: same device as MNI,
2 of N = 4: leg at 4 I_in} 1135 -185 0 0 0.25 0.25 {layer=4}
T {MPD3: same device as a copy,
3 of 4: MPD = 4 copies} 1435 -515 0 0 0.25 0.25 {layer=4}
T {MNMC3: same device as MNIC,
3 of 4: MNMC = 4 x MNIC} 1435 -420 0 0 0.25 0.25 {layer=4}
T {MNM3: same device as MNI,
3 of N = 4: leg at 4 I_in} 1435 -185 0 0 0.25 0.25 {layer=4}
T {MPD4: same device as a copy,
4 of 4: MPD = 4 copies} 1735 -515 0 0 0.25 0.25 {layer=4}
T {MNMC4: same device as MNIC,
4 of 4: MNMC = 4 x MNIC} 1735 -420 0 0 0.25 0.25 {layer=4}
T {MNM4: same device as MNI,
4 of N = 4: leg at 4 I_in} 1735 -185 0 0 0.25 0.25 {layer=4}
T {Every device: ad/as/pd/ps from W and nf (kit template), nrd = nrs = 0.14/W (the models' own default, as in the prototype),
mult=1; repeated devices are separate instances.} 60 40 0 0 0.22 0.22 {layer=8}
N 60 -400 460 -400 {lab=ANODE}
N 460 -400 520 -400 {lab=ANODE}
N 520 -400 520 -330 {lab=ANODE}
N 460 -400 460 -300 {lab=ANODE}
N 460 -300 460 -100 {lab=ANODE}
N 460 -300 480 -300 {lab=ANODE}
N 460 -100 480 -100 {lab=ANODE}
N 520 -270 520 -200 {lab=A2}
N 520 -200 520 -130 {lab=A2}
N 520 -200 560 -200 {lab=A2}
N 520 -300 610 -300 {lab=VSS}
N 520 -70 520 0 {lab=VSS}
N 520 -100 610 -100 {lab=VSS}
N 610 -100 610 0 {lab=VSS}
N 740 -100 780 -100 {lab=ANODE}
N 820 -130 820 -200 {lab=M2}
N 820 -70 820 0 {lab=VSS}
N 820 -100 910 -100 {lab=VSS}
N 910 -100 910 0 {lab=VSS}
N 740 -300 780 -300 {lab=ANODE}
N 820 -270 820 -200 {lab=M2}
N 820 -330 820 -440 {lab=PB}
N 820 -300 910 -300 {lab=VSS}
N 780 -560 780 -440 {lab=PB}
N 820 -530 820 -440 {lab=PB}
N 820 -590 820 -640 {lab=VDD}
N 820 -560 910 -560 {lab=VDD}
N 910 -560 910 -640 {lab=VDD}
N 1040 -100 1080 -100 {lab=ANODE}
N 1120 -130 1120 -200 {lab=M2}
N 1120 -70 1120 0 {lab=VSS}
N 1120 -100 1210 -100 {lab=VSS}
N 1210 -100 1210 0 {lab=VSS}
N 1040 -300 1080 -300 {lab=ANODE}
N 1120 -270 1120 -200 {lab=M2}
N 1120 -330 1120 -440 {lab=PB}
N 1120 -300 1210 -300 {lab=VSS}
N 1080 -560 1080 -440 {lab=PB}
N 1120 -530 1120 -440 {lab=PB}
N 1120 -590 1120 -640 {lab=VDD}
N 1120 -560 1210 -560 {lab=VDD}
N 1210 -560 1210 -640 {lab=VDD}
N 1340 -100 1380 -100 {lab=ANODE}
N 1420 -130 1420 -200 {lab=M2}
N 1420 -70 1420 0 {lab=VSS}
N 1420 -100 1510 -100 {lab=VSS}
N 1510 -100 1510 0 {lab=VSS}
N 1340 -300 1380 -300 {lab=ANODE}
N 1420 -270 1420 -200 {lab=M2}
N 1420 -330 1420 -440 {lab=PB}
N 1420 -300 1510 -300 {lab=VSS}
N 1380 -560 1380 -440 {lab=PB}
N 1420 -530 1420 -440 {lab=PB}
N 1420 -590 1420 -640 {lab=VDD}
N 1420 -560 1510 -560 {lab=VDD}
N 1510 -560 1510 -640 {lab=VDD}
N 1640 -100 1680 -100 {lab=ANODE}
N 1720 -130 1720 -200 {lab=M2}
N 1720 -70 1720 0 {lab=VSS}
N 1720 -100 1810 -100 {lab=VSS}
N 1810 -100 1810 0 {lab=VSS}
N 1640 -300 1680 -300 {lab=ANODE}
N 1720 -270 1720 -200 {lab=M2}
N 1720 -330 1720 -440 {lab=PB}
N 1720 -300 1810 -300 {lab=VSS}
N 1680 -560 1680 -440 {lab=PB}
N 1720 -530 1720 -440 {lab=PB}
N 1720 -590 1720 -640 {lab=VDD}
N 1720 -560 1810 -560 {lab=VDD}
N 1810 -560 1810 -640 {lab=VDD}
N 60 0 520 0 {lab=VSS}
N 520 0 610 0 {lab=VSS}
N 610 0 820 0 {lab=VSS}
N 820 0 910 0 {lab=VSS}
N 910 0 1120 0 {lab=VSS}
N 1120 0 1210 0 {lab=VSS}
N 1210 0 1420 0 {lab=VSS}
N 1420 0 1510 0 {lab=VSS}
N 1510 0 1720 0 {lab=VSS}
N 1720 0 1810 0 {lab=VSS}
N 60 -640 820 -640 {lab=VDD}
N 820 -640 910 -640 {lab=VDD}
N 910 -640 1120 -640 {lab=VDD}
N 1120 -640 1210 -640 {lab=VDD}
N 1210 -640 1420 -640 {lab=VDD}
N 1420 -640 1510 -640 {lab=VDD}
N 1510 -640 1720 -640 {lab=VDD}
N 1720 -640 1810 -640 {lab=VDD}
N 780 -440 820 -440 {lab=PB}
N 820 -440 1080 -440 {lab=PB}
N 1080 -440 1120 -440 {lab=PB}
N 1120 -440 1380 -440 {lab=PB}
N 1380 -440 1420 -440 {lab=PB}
N 1420 -440 1680 -440 {lab=PB}
N 1680 -440 1720 -440 {lab=PB}
N 1720 -440 1860 -440 {lab=PB}
N 820 -200 970 -200 {lab=M2}
N 970 -200 1120 -200 {lab=M2}
N 1120 -200 1420 -200 {lab=M2}
N 1420 -200 1720 -200 {lab=M2}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=ANODE sim_pinnumber=1}
C {opin.sym} 1860 -440 0 0 {name=p2 lab=PB sim_pinnumber=2}
C {iopin.sym} 60 -640 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} 60 0 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {lab_pin.sym} 560 -200 0 1 {name=l1 sig_type=std_logic lab=A2}
C {lab_pin.sym} 610 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -100 0 0 {name=l3 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 740 -300 0 0 {name=l4 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 910 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -100 0 0 {name=l6 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1040 -300 0 0 {name=l7 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1210 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -100 0 0 {name=l9 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1340 -300 0 0 {name=l10 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1510 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -100 0 0 {name=l12 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1640 -300 0 0 {name=l13 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1810 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 970 -200 0 0 {name=l15 sig_type=std_logic lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNI
W=100
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MNIC
W=200
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNM1
W=100
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNM2
W=100
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNM3
W=100
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MNM4
W=100
L=0.5
nf=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MNMC1
W=200
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MNMC2
W=200
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MNMC3
W=200
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -300 0 0 {name=MNMC4
W=200
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=MPD1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -560 0 0 {name=MPD2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -560 0 0 {name=MPD3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -560 0 0 {name=MPD4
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
