* DIETRA anode bench: input headroom at full scale, by operating point.
* dietra_core with 16 LSB (320 uA at I_REF 20 uA) through the SiPM model (its cells' photo
* current sources carry the current at DC), one operating point: the core's resistive
* extraction (signoff/dietra_core.toml) runs a transient about 90 times slower than the
* C-only one, and the anode voltage at full scale is a DC figure (R32).
* Prints v_anode (the detector must see at most 1.1 V) and v_pb, the mirror output.
* The devices' Vdsat margins (R7) are @m probes, which need the schematic's device names:
* benches/anode_margins.spice, `make anode-margins`.
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=20u
.param vdd=1.8

VDD vdd 0 {vdd}
VBIAS cath 0 14
VPH ph 0 16
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core

* KLU: the resistive extraction is a sparse matrix of some 300,000 resistors
.option klu
.control
op
let v_anode = v(anode)
let v_pb = v(xdut.pb)
print v_anode v_pb
.endc
.end
