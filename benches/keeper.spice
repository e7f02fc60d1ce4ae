* DIETRA keeper bench (R18): each keeper's current at its comparator's trip point.
* A bench-only copy of dietra_core with a 0 V ammeter in each keeper's drain
* (build/bench/dietra_core_keepers.spice, made by scripts/probe_keepers.py from the cells;
* schematic only), the ramp bench's slow ramp (16 LSB in 200 us through the SiPM model), each
* T[k] loaded by a kit flop input. At the first rise of T[k], keeper k's current over its
* group's (2k+1) I_REF/2: keeper_pct_k and the largest, keeper_pct_max (budget 0.1 %).
.include ../build/bench/dietra_core_keepers.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8
.param tramp=200u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VBIAS cath 0 14
VPH ph 0 PWL(0 0 2u 0 {2u+tramp} 16)
XSIPM anode_s cath ph dietra_sipm lsb={iref}
VAM anode_s anode 0
VIREFV irefv 0 {iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core_keepers
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(irefv) v(vhalf) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ i(v.xdut.xar.vak0) i(v.xdut.xar.vak1) i(v.xdut.xar.vak2) i(v.xdut.xar.vak3) i(v.xdut.xar.vak4)
+ i(v.xdut.xar.vak5) i(v.xdut.xar.vak6) i(v.xdut.xar.vak7) i(v.xdut.xar.vak8) i(v.xdut.xar.vak9)
+ i(v.xdut.xar.vak10) i(v.xdut.xar.vak11) i(v.xdut.xar.vak12) i(v.xdut.xar.vak13) i(v.xdut.xar.vak14)
tran 10n 203u 0 20n
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ik$k = i(v.xdut.xar.vak$k)
end
.include keeper_measure.inc
.endc
.end
