* SiPM macro-pixel model, bench-only (the detector, not part of the IP).
* 100 microcells. Each: 50 fF diode capacitance from the cathode to its node, with the
* cell's photocurrent (1/100 of the pixel's) across it, and a 236 kOhm quench resistor
* from that node to the anode (cell time constant 11.8 ns). 2 pF grid capacitance from
* ANODE to CATH. CATH sits on the bias source of the bench.
* PH: the photocurrent as a voltage in LSB (1 V = 1 LSB = lsb amperes), so each cell
* carries lsb/100 x V(PH).
.subckt dietra_sipm_cell ANODE CATH PH lsb=5u
CD CATH N 50f
GPH CATH N PH 0 {lsb/100}
RQ N ANODE 236k
.ends dietra_sipm_cell

.subckt dietra_sipm ANODE CATH PH lsb=5u
CG ANODE CATH 2p
* the detector's pad and its route to the core's ANODE pin: an ESTIMATE, the sensor's
* connection and not the IP's
CW_PAD ANODE 0 200f
XC0 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC1 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC2 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC3 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC4 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC5 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC6 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC7 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC8 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC9 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC10 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC11 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC12 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC13 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC14 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC15 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC16 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC17 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC18 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC19 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC20 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC21 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC22 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC23 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC24 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC25 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC26 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC27 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC28 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC29 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC30 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC31 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC32 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC33 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC34 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC35 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC36 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC37 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC38 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC39 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC40 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC41 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC42 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC43 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC44 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC45 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC46 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC47 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC48 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC49 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC50 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC51 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC52 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC53 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC54 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC55 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC56 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC57 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC58 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC59 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC60 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC61 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC62 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC63 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC64 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC65 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC66 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC67 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC68 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC69 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC70 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC71 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC72 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC73 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC74 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC75 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC76 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC77 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC78 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC79 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC80 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC81 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC82 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC83 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC84 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC85 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC86 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC87 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC88 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC89 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC90 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC91 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC92 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC93 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC94 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC95 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC96 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC97 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC98 ANODE CATH PH dietra_sipm_cell lsb={lsb}
XC99 ANODE CATH PH dietra_sipm_cell lsb={lsb}
.ends dietra_sipm
