* DIETRA first-transition bench: the first threshold of the core from a slow ramp.
* dietra_core as in benches/ramp.spice (each T[k] loaded by a kit dfrtp_1 D input), the
* SiPM model and the I_REF pin model; the photocurrent ramps from the dark to 1.5 LSB at
* the ramp bench's rate (16 LSB in 200 us, so 1.5 LSB in 18.75 us) after 2 us in the dark.
* first_lsb = the current into the ANODE pin at the first rise of T0 through VDD/2, over
* the set I_REF (the pin current, as in the ramp bench). Ideal 0.5 LSB. Nothing is printed
* if T0 never rises.
* In signoff/dietra_array.toml the array is the extracted layout (row first_transition).
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8
.param tramp=18.75u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VBIAS cath 0 14
* photocurrent in LSB (1 V = 1 LSB): 2 us in the dark, then 0 -> 1.5 LSB
VPH ph 0 PWL(0 0 2u 0 {2u+tramp} 1.5)
XSIPM anode_s cath ph dietra_sipm lsb={iref}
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
save v(ph) i(vam) v(irefv) v(vhalf) v(t0) v(t1)
tran 10n 21u 0 20n
.include first_measure.inc
.endc
.end
