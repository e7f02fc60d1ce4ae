* DIETRA fall bench (R23): comparator 0's release on a fall from 1 LSB into the lowest code.
* dietra_core alone, each T[k] loaded by a kit dfrtp_1 D input (as in the encoder, like the
* ramp and keeper benches); photocurrent through the SiPM macro-pixel model, I_REF from the
* 1 GOhm / 2 pF pin model. The input sits at 1 LSB from the operating point for 3 us (the
* function bench gives its first level 5 us from near dark; here the operating point is
* already at 1 LSB, and 3 us is some 10 input-pole time constants at 1 LSB + P), then a 1 ns
* step down to 0.25 LSB, the function bench's fall 1 -> 0.25 LSB that revision 2 read wrong
* at ff_hot, 5 uA (924 ns, R23). The run ends 2.5 us after the step, so a release up to about
* 2 us is measured.
* Prints fall_ns (from the step's start to T[0] falling through VDD/2: comparator 0
* released; budget 400 ns at every corner, 5 uA) and y0_swing_v (Y[0], the drain of copy 0
* under its cascode: largest excursion, max minus min, from the step to the end of the run;
* revision 3's high clamp holds it saturated, so it should barely move). Where T[0] never
* falls, fall_ns is not printed and a line says so (benches/fall_measure.inc).
* A datasheet bench with no row: make fall runs it at every corner and both I_REF.
* Y[0] is probed by the drawn core's flat net name (xar_y0, R32): this deck runs on the
* extracted core, not --schematic.
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8
.param tfall=3u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VBIAS cath 0 14
* photocurrent in LSB (1 V = 1 LSB): 1 LSB, then a 1 ns step down to 0.25 LSB
VPH ph 0 PWL(0 1 {tfall} 1 {tfall+1n} 0.25)
XSIPM anode_s cath ph dietra_sipm lsb={iref}
* 0 V ammeter between the detector model and the pin
VAM anode_s anode 0
* a DC path of its own for the detector's side of the ammeter (1 TOhm: 0.6 pA, 1e-7 LSB):
* ngspice's operating point with KLU left this node, which the SiPM model reaches only
* through capacitors and the 0 V ammeter, up to 3 V off ANODE, and the transient's first
* step then emptied the model's capacitors into ANODE (design note 60)
RDC anode_s 0 1T
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(ph) v(vhalf) v(t0) v(xdut.xar_y0)
* KLU (the sparse solver, as the ramp bench) and TMAX 5 ns: a release of some 100 ns or more,
* read to well under 1 ns on its 1.8 V edge.
option klu
tran 1n 5.5u 0 5n
* the measurement (benches/fall_measure.inc) reads these names
let s_ph = v(ph)
let s_t0 = v(t0)
let s_vh = v(vhalf)
let s_y0 = v(xdut.xar_y0)
.include fall_measure.inc
.endc
.end
