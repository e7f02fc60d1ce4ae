* DIETRA ramp bench: static thresholds of the core from a slow ramp through the SiPM.
* dietra_core alone, each T[k] loaded by a kit dfrtp_1 D input (as in the encoder). The
* photocurrent ramps 0 -> 16 LSB in TRAMP; T_k is the current into the ANODE pin (in LSB of
* the set I_REF) at the first rise of T[k] through VDD/2. The pin current, not the
* photocurrent, because from the dark the detector's 7 pF must first charge to MNI's Vgs:
* on a ramp that costs about sqrt(2 Q r), some 0.5 LSB at T_0, which is the detector's
* start-up and not the converter's threshold (doc/design_notes.md). DNL_k = (T_k - T_k-1)/LSB_fit - 1 (k = 1..14) and
* INL_k = (T_k - T_0)/LSB_fit - k with LSB_fit = (T_14 - T_0)/14, each as its largest
* magnitude; first_lsb = T_0; gain_err_pct = 100 (LSB_fit - 1); extra_crossings counts
* every crossing of any T[k] beyond its one rise (R1: chatter; 0 expected).
* Ramp rate: 16 LSB in 200 us. At 80 us, halving the rate moved T_0 by 0.035 LSB (the PB
* pole at 0.6 LSB, about 250 ns, lags the ramp); the lag scales with the rate.
* At 200 us, halving the rate (400 us, tt, I_REF 5 uA, no mismatch, schematic) moved T_0 by
* 0.015 LSB, T_1 by 0.009 and every other threshold by 0.006 LSB or less (limit 0.02).
* Step control (R10, R24, doc/design_notes.md note 27): TMAX bounds ngspice's steps on the
* slow ramp (0.008 LSB of input a step at 100 ns), KLU solves this circuit of some 1,700
* devices 4 x faster than the default sparse solver with the same solution. Against a 5 ns
* reference run (tt, 5 uA, no mismatch, extracted array) every threshold sits within
* 0.0037 LSB at TMAX 100 ns (0.0005 at 20 ns, 0.0015 at 50 ns), 6 times faster than 20 ns.
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8
.param tramp=200u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VBIAS cath 0 14
* photocurrent in LSB (1 V = 1 LSB): 2 us in the dark, then the ramp
VPH ph 0 PWL(0 0 2u 0 {2u+tramp} 16)
XSIPM anode_s cath ph dietra_sipm lsb={iref}
* 0 V ammeter between the detector model and the pin
VAM anode_s anode 0
* a DC path of its own for the detector's side of the ammeter (1 TOhm: 0.6 pA, 1e-7 LSB):
* ngspice's operating point with KLU left this node, which the SiPM model reaches only
* through capacitors and the 0 V ammeter, up to 3 V off ANODE, and the transient's first
* step then emptied the model's capacitors into ANODE (design note 60)
RDC anode_s 0 1T
VIREFV irefv 0 {iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(ph) i(vam) v(irefv) v(vhalf) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
option klu
tran 10n 203u 0 100n
.include ramp_measure.inc
.endc
.end
