* DIETRA anode margins: the input mirror's headroom at full scale, on the schematic alone
* (`make anode-margins`, signoff sim --schematic: the @m probes below name the schematic's
* devices, which an extraction renumbers, R32). No row: the row anode is benches/anode.spice.
* dietra_core with 16 LSB (320 uA at I_REF 20 uA) through the SiPM model, settled in a
* transient. Prints v_anode and mnm_margin_v = V(M3) - V(M2) - Vdsat(MNMC): the headroom
* that the cascode MNMK leaves the mirror output under it (R7). MNM itself sits under its
* self-cascode at M2, the same Vds as MNI has at A2, so its ratio needs no margin of its own
* there; m2_margin_v = V(M2) - Vdsat(MNM) is printed for the record, and mnk_margin_v =
* V(PB) - V(M3) - Vdsat(MNMK), which is negative where PB sits under ANODE at full scale
* (ss_cold: MNMK in triode, M3 then 0.07 V under PB; the ratio 0.34 % low at 14.5 LSB).
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=20u
.param vdd=1.8

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBIAS cath 0 14
VPH ph 0 PWL(0 0 100n 0 101n 16)
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(anode) v(xdut.pb) v(xdut.xin.m2) v(xdut.xin.m3) @m.xdut.xin.xmnm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xin.xmnmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xin.xmnmk.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 2n 3u 0 10n
meas tran v_anode avg v(anode) from=2.5u to=3u
meas tran vpb avg v(xdut.pb) from=2.5u to=3u
meas tran vm2 avg v(xdut.xin.m2) from=2.5u to=3u
meas tran vm3 avg v(xdut.xin.m3) from=2.5u to=3u
meas tran vds1 avg @m.xdut.xin.xmnm1.msky130_fd_pr__nfet_01v8[vdsat] from=2.5u to=3u
meas tran vds2 avg @m.xdut.xin.xmnmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=2.5u to=3u
meas tran vds3 avg @m.xdut.xin.xmnmk.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=2.5u to=3u
let m2_margin_v = vm2 - vds1
let mnm_margin_v = vm3 - vm2 - vds2
let mnk_margin_v = vpb - vm3 - vds3
print v_anode mnm_margin_v m2_margin_v mnk_margin_v
.endc
.end
