v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dietra_input: input mirror (MNI + MNIC diode under MNIK, MNM = 8 x MNI, MNMC = 8 x MNIC, MNMK = 8 x MNIK; PB is MNMK's drain)} 60 -1000 0 0 0.4 0.4 {}
T {ANODE takes the SiPM anode current I_in through the cascode MNIK into the self-cascoded diode MNIC over MNI (gates at ANODE).
MNM1..MNM8 with their self-cascodes MNMC1..MNMC8 mirror it 8 x into the turnaround leg through the cascode MNMK, so MPD (diode at PB,
in dietra_array) runs at 8 I_in and PB is fast and stiff (R2, R17). MNIK and MNMK (gates on VGK = ANODE + Vsg of a PMOS follower at
I_REF/2, in dietra_core's pedestal cell) hold MNIC's drain A3 and the MNMCs' drain M3 at one level, so MNI and MNM see equal terminal voltages
whatever PB does: without them MNMC's drain sat at PB, up to 1 V above ANODE, and MNM carried 1.5 % more than 8 x MNI at ff_hot.
MPD and its cascode are in dietra_array among the copies (R13). Every finger is its own instance (no m= copies).} 60 -960 0 0 0.25 0.25 {}
T {MNIC: W=200 L=0.25 nf=40 (nfet_01v8_lvt)
self-cascode: holds MNI's drain at A2
so MNI and MNM see equal Vds} 60 -375 0 0 0.25 0.25 {layer=4}
T {MNI: W=100 L=0.5 nf=20 (5 um fingers):
weak inversion at 20-80 uA
for a fast detector pole} 60 -175 0 0 0.25 0.25 {layer=4}
T {MNMC1: same device as MNIC,
1 of 8: MNMC = 8 x MNIC} 835 -420 0 0 0.25 0.25 {layer=4}
T {MNM1: same device as MNI,
1 of N = 8: leg at 8 I_in} 835 -185 0 0 0.25 0.25 {layer=4}
T {MNMC2: same device as MNIC,
2 of 8: MNMC = 8 x MNIC} 1135 -420 0 0 0.25 0.25 {layer=4}
T {MNM2: same device as MNI,
2 of N = 8: leg at 8 I_in} 1135 -185 0 0 0.25 0.25 {layer=4}
T {MNMC3: same device as MNIC,
3 of 8: MNMC = 8 x MNIC} 1435 -420 0 0 0.25 0.25 {layer=4}
T {MNM3: same device as MNI,
3 of N = 8: leg at 8 I_in} 1435 -185 0 0 0.25 0.25 {layer=4}
T {MNMC4: same device as MNIC,
4 of 8: MNMC = 8 x MNIC} 1735 -420 0 0 0.25 0.25 {layer=4}
T {MNM4: same device as MNI,
4 of N = 8: leg at 8 I_in} 1735 -185 0 0 0.25 0.25 {layer=4}
T {Every device: ad/as/pd/ps from W and nf (kit template), nrd = nrs = 0.14/W (the models' own default, as in the prototype),
mult=1; repeated devices are separate instances.} 60 40 0 0 0.22 0.22 {layer=8}
N 60 -400 460 -400 {lab=ANODE}
N 460 -400 460 -300 {lab=ANODE}
N 460 -400 460 -620 {lab=ANODE}
N 460 -620 520 -620 {lab=ANODE}
N 520 -620 520 -590 {lab=ANODE}
N 520 -530 520 -330 {lab=A3}
N 440 -560 480 -560 {lab=VGK}
N 520 -560 610 -560 {lab=VSS}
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
N 820 -330 820 -440 {lab=M3}
N 820 -300 910 -300 {lab=VSS}
N 1040 -100 1080 -100 {lab=ANODE}
N 1120 -130 1120 -200 {lab=M2}
N 1120 -70 1120 0 {lab=VSS}
N 1120 -100 1210 -100 {lab=VSS}
N 1210 -100 1210 0 {lab=VSS}
N 1040 -300 1080 -300 {lab=ANODE}
N 1120 -270 1120 -200 {lab=M2}
N 1120 -330 1120 -440 {lab=M3}
N 1120 -300 1210 -300 {lab=VSS}
N 1340 -100 1380 -100 {lab=ANODE}
N 1420 -130 1420 -200 {lab=M2}
N 1420 -70 1420 0 {lab=VSS}
N 1420 -100 1510 -100 {lab=VSS}
N 1510 -100 1510 0 {lab=VSS}
N 1340 -300 1380 -300 {lab=ANODE}
N 1420 -270 1420 -200 {lab=M2}
N 1420 -330 1420 -440 {lab=M3}
N 1420 -300 1510 -300 {lab=VSS}
N 1640 -100 1680 -100 {lab=ANODE}
N 1720 -130 1720 -200 {lab=M2}
N 1720 -70 1720 0 {lab=VSS}
N 1720 -100 1810 -100 {lab=VSS}
N 1810 -100 1810 0 {lab=VSS}
N 1640 -300 1680 -300 {lab=ANODE}
N 1720 -270 1720 -200 {lab=M2}
N 1720 -330 1720 -440 {lab=M3}
N 1720 -300 1810 -300 {lab=VSS}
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
N 60 -640 200 -640 {lab=VDD}
N 60 -700 200 -700 {lab=VGK}
N 780 -440 820 -440 {lab=M3}
N 820 -440 1080 -440 {lab=M3}
N 1080 -440 1120 -440 {lab=M3}
N 1120 -440 1380 -440 {lab=M3}
N 1380 -440 1420 -440 {lab=M3}
N 1420 -440 1680 -440 {lab=M3}
N 1680 -440 1720 -440 {lab=M3}
N 1720 -440 1860 -440 {lab=M3}
N 820 -200 970 -200 {lab=M2}
N 970 -200 1120 -200 {lab=M2}
N 1120 -200 1420 -200 {lab=M2}
N 1420 -200 1720 -200 {lab=M2}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=ANODE sim_pinnumber=1}
C {opin.sym} 3300 -620 0 0 {name=p2 lab=PB sim_pinnumber=2}
C {ipin.sym} 60 -700 0 0 {name=p5 lab=VGK sim_pinnumber=3}
C {iopin.sym} 60 -640 0 1 {name=p3 lab=VDD sim_pinnumber=4}
C {iopin.sym} 60 0 0 1 {name=p4 lab=VSS sim_pinnumber=5}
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
T {MNMC5: same device as MNIC,
5 of 8: MNMC = 8 x MNIC} 2035 -420 0 0 0.25 0.25 {layer=4}
T {MNM5: same device as MNI,
5 of N = 8: leg at 8 I_in} 2035 -185 0 0 0.25 0.25 {layer=4}
N 1940 -100 1980 -100 {lab=ANODE}
N 2020 -130 2020 -200 {lab=M2}
N 2020 -70 2020 0 {lab=VSS}
N 2020 -100 2110 -100 {lab=VSS}
N 2110 -100 2110 0 {lab=VSS}
N 1940 -300 1980 -300 {lab=ANODE}
N 2020 -270 2020 -200 {lab=M2}
N 2020 -300 2110 -300 {lab=VSS}
N 2020 0 2110 0 {lab=VSS}
C {lab_pin.sym} 1940 -100 0 0 {name=l16 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1940 -300 0 0 {name=l17 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2110 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MNM5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=MNMC5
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
T {MNMC6: same device as MNIC,
6 of 8: MNMC = 8 x MNIC} 2335 -420 0 0 0.25 0.25 {layer=4}
T {MNM6: same device as MNI,
6 of N = 8: leg at 8 I_in} 2335 -185 0 0 0.25 0.25 {layer=4}
N 2240 -100 2280 -100 {lab=ANODE}
N 2320 -130 2320 -200 {lab=M2}
N 2320 -70 2320 0 {lab=VSS}
N 2320 -100 2410 -100 {lab=VSS}
N 2410 -100 2410 0 {lab=VSS}
N 2240 -300 2280 -300 {lab=ANODE}
N 2320 -270 2320 -200 {lab=M2}
N 2320 -300 2410 -300 {lab=VSS}
N 2320 0 2410 0 {lab=VSS}
C {lab_pin.sym} 2240 -100 0 0 {name=l19 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2240 -300 0 0 {name=l20 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2410 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MNM6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -300 0 0 {name=MNMC6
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
T {MNMC7: same device as MNIC,
7 of 8: MNMC = 8 x MNIC} 2635 -420 0 0 0.25 0.25 {layer=4}
T {MNM7: same device as MNI,
7 of N = 8: leg at 8 I_in} 2635 -185 0 0 0.25 0.25 {layer=4}
N 2540 -100 2580 -100 {lab=ANODE}
N 2620 -130 2620 -200 {lab=M2}
N 2620 -70 2620 0 {lab=VSS}
N 2620 -100 2710 -100 {lab=VSS}
N 2710 -100 2710 0 {lab=VSS}
N 2540 -300 2580 -300 {lab=ANODE}
N 2620 -270 2620 -200 {lab=M2}
N 2620 -300 2710 -300 {lab=VSS}
N 2620 0 2710 0 {lab=VSS}
C {lab_pin.sym} 2540 -100 0 0 {name=l22 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2540 -300 0 0 {name=l23 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2710 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MNM7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -300 0 0 {name=MNMC7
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
T {MNMC8: same device as MNIC,
8 of 8: MNMC = 8 x MNIC} 2935 -420 0 0 0.25 0.25 {layer=4}
T {MNM8: same device as MNI,
8 of N = 8: leg at 8 I_in} 2935 -185 0 0 0.25 0.25 {layer=4}
N 2840 -100 2880 -100 {lab=ANODE}
N 2920 -130 2920 -200 {lab=M2}
N 2920 -70 2920 0 {lab=VSS}
N 2920 -100 3010 -100 {lab=VSS}
N 3010 -100 3010 0 {lab=VSS}
N 2840 -300 2880 -300 {lab=ANODE}
N 2920 -270 2920 -200 {lab=M2}
N 2920 -300 3010 -300 {lab=VSS}
N 2920 0 3010 0 {lab=VSS}
C {lab_pin.sym} 2840 -100 0 0 {name=l25 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 2840 -300 0 0 {name=l26 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 3010 -300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MNM8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -300 0 0 {name=MNMC8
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
N 1810 0 3010 0 {lab=VSS}
N 1720 -200 2920 -200 {lab=M2}
N 1860 -440 3120 -440 {lab=M3}
N 3120 -440 3120 -530 {lab=M3}
N 3120 -590 3120 -620 {lab=PB}
N 3120 -620 3300 -620 {lab=PB}
N 3040 -560 3080 -560 {lab=VGK}
N 3120 -560 3180 -560 {lab=VSS}
N 2020 -440 2020 -330 {lab=M3}
N 2320 -440 2320 -330 {lab=M3}
N 2620 -440 2620 -330 {lab=M3}
N 2920 -440 2920 -330 {lab=M3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -560 0 0 {name=MNIK
W=20
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -560 0 0 {name=MNMK
W=160
L=0.5
nf=16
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
C {lab_pin.sym} 440 -560 0 0 {name=l28 sig_type=std_logic lab=VGK}
C {lab_pin.sym} 610 -560 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 -560 0 0 {name=l30 sig_type=std_logic lab=VGK}
C {lab_pin.sym} 3180 -560 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -700 0 1 {name=l32 sig_type=std_logic lab=VGK}
T {MNIK: W=20 L=0.5 nf=2 (nfet_01v8_lvt, 10 um fingers)
cascode of the input leg, gate VGK: its source A3
sits at VGK - Vgs, 0.05 .. 0.25 V under ANODE} 60 -560 0 0 0.25 0.25 {layer=4}
T {MNMK: W=160 L=0.5 nf=16 (8 x MNIK, one finger each)
cascode of the MNM leg at 8 I_in, gate VGK: M3 = A3,
so MNMC sees MNIC's drain level, not PB's;
its drain on PB is 1/10 of the MNMCs' (PB's pole)} 3200 -700 0 0 0.25 0.25 {layer=4}
C {lab_wire.sym} 520 -450 0 0 {name=l33 sig_type=std_logic lab=A3}
C {lab_wire.sym} 970 -440 0 0 {name=l34 sig_type=std_logic lab=M3}
