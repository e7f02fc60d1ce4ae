* DIETRA keeper bench (R18, R28): each keeper's and each high clamp's current at its
* comparator's trip point, and the comparator node's levels against both cascodes' edges.
* A bench-only copy of dietra_core with a 0 V ammeter in each keeper's drain and in each
* high clamp's drain (build/bench/dietra_core_keepers.spice, made by scripts/probe_keepers.py
* from the cells; schematic only), the ramp bench's slow ramp (16 LSB in 200 us through the
* SiPM model, 2 us dark first), each T[k] loaded by a kit flop input. At the first rise of
* T[k]: keeper k's current over its group's (2k+1) I_REF/2, keeper_pct_k and the largest,
* keeper_pct_max (budget 0.1 %); clamp k's current in LSB, clamp_lsb_k and the largest,
* clamp_lsb_max (budget 0.01 LSB). Levels: xr_v, vk_v, vm_v, vh_v (XR, VK, VM = INV1's trip,
* VH) at comparator 7's trip; k_min_v, the lowest C[k] at the ramp's start (dark: every
* group's largest deficit, the keep level K); h_max_v, the highest C[k] with the pin current
* 0.5 LSB above that comparator's trip (the clamp level H at a 0.5 LSB surplus);
* sink_edge_v, the highest X[k] + Vdsat(MC[k]), and copy_edge_v, the lowest
* Y[k] - |Vdsat(CC[k])|, each at comparator k's trip (the window K..H must sit between them).
* Vdsat is the BSIM4 instance's vdsat, saved in the transient (@m...[vdsat]; the probe copy
* keeps the schematic's device names, so this holds in every run of this bench).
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
* a DC path of its own for the detector's side of the ammeter (1 TOhm: 0.6 pA, 1e-7 LSB):
* ngspice's operating point with KLU left this node, which the SiPM model reaches only
* through capacitors and the 0 V ammeter, up to 3 V off ANODE, and the transient's first
* step then emptied the model's capacitors into ANODE (design note 60)
RDC anode_s 0 1T
VIREFV irefv 0 {iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core_keepers
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(irefv) v(vhalf) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ i(vam) v(xdut.xar.xr) v(xdut.xar.vk) v(xdut.xar.vm) v(xdut.xar.vh)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  save i(v.xdut.xar.vak$k) i(v.xdut.xar.vah$k) v(xdut.c$k) v(xdut.xar.x$k) v(xdut.xar.y$k)
end
* Vdsat of each sink cascode MC[k] and copy cascode CC[k], written out: ngspice would read
* $k.msky130... inside a foreach as one variable name
save @m.xdut.xar.xmc0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc8.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc9.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc10.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc11.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc12.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc13.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc13.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xar.xmc14.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xar.xcc14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 10n 203u 0 20n
* the measurement (benches/keeper_measure.inc) reads these names
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ik$k = i(v.xdut.xar.vak$k)
  let ih$k = i(v.xdut.xar.vah$k)
  let s_c$k = v(xdut.c$k)
  let s_x$k = v(xdut.xar.x$k)
  let s_y$k = v(xdut.xar.y$k)
end
let s_vdmc0 = @m.xdut.xar.xmc0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc0 = @m.xdut.xar.xcc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc1 = @m.xdut.xar.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc1 = @m.xdut.xar.xcc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc2 = @m.xdut.xar.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc2 = @m.xdut.xar.xcc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc3 = @m.xdut.xar.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc3 = @m.xdut.xar.xcc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc4 = @m.xdut.xar.xmc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc4 = @m.xdut.xar.xcc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc5 = @m.xdut.xar.xmc5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc5 = @m.xdut.xar.xcc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc6 = @m.xdut.xar.xmc6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc6 = @m.xdut.xar.xcc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc7 = @m.xdut.xar.xmc7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc7 = @m.xdut.xar.xcc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc8 = @m.xdut.xar.xmc8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc8 = @m.xdut.xar.xcc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc9 = @m.xdut.xar.xmc9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc9 = @m.xdut.xar.xcc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc10 = @m.xdut.xar.xmc10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc10 = @m.xdut.xar.xcc10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc11 = @m.xdut.xar.xmc11.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc11 = @m.xdut.xar.xcc11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc12 = @m.xdut.xar.xmc12.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc12 = @m.xdut.xar.xcc12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc13 = @m.xdut.xar.xmc13.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc13 = @m.xdut.xar.xcc13.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_vdmc14 = @m.xdut.xar.xmc14.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_vdcc14 = @m.xdut.xar.xcc14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_iin = i(vam)
let b_xr = v(xdut.xar.xr)
let b_vk = v(xdut.xar.vk)
let b_vm = v(xdut.xar.vm)
let b_vh = v(xdut.xar.vh)
* the ramp's start (VPH): the input has been dark for 2 us
let t_dark = 2u
.include keeper_measure.inc
.endc
.end
