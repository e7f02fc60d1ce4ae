* DIETRA step bench: 4 -> 8 LSB through the SiPM model, read at the retiming edge.
* The whole circuit (dietra). The input sits at 4 LSB (mid-code), then a 1 ns step to
* 8 LSB (mid-code, 0.5 LSB above T_7) starts LEAD before the edge at TEDGE = 3.1 us:
* LEAD = 80 ns at I_REF 20 uA, 150 ns at 5 uA. The code latched there must be 8. Then the
* reverse step, 8 -> 4 LSB, starts LEAD before the next edge (3.3 us); code_down must be 4.
* Prints: code, code_down; lead_ns (edge minus the last rise of T4..T7); t_cross_ns (the
* anode current passes T_7 = 7.5 LSB, from the step); t_vm_ns (INV1 of comparator 7
* switches, i.e. C[7] reaches its trip level, from the step); dv_nb_mv (largest move of
* NB = IREF between step and edge); dv_pb_mv (largest rebound of PB above its running
* minimum between step and edge: the kick of copies entering triode, R1); t_pb_ns (PB's lag
* behind the pin current: the time PB takes to reach 63 % of its move from the 4 LSB level to
* the 8 LSB level, less the time the pin current takes to do the same, R17);
* x7_swing_mv (X[7]'s largest excursion, max minus min, from the step's start to the edge at
* 3.1 us: revision 3 holds the sink cascode saturated in both states, budget 10 mV).
* The probes inside the core name the drawn core's flat nets (xg7_mid, xar_x7: the names its
* extraction carries, R32), so this deck runs on the extracted core, not --schematic.
.include ../cells/dietra.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8
.param lead={iref > 1e-5 ? 80n : 150n}
.param tedge=3.1u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VT7 t7ref 0 {7.5*iref}
VBIAS cath 0 14
VPH ph 0 PWL(0 4 {tedge-lead} 4 {tedge-lead+1n} 8 {tedge+200n-lead} 8 {tedge+200n-lead+1n} 4)
XSIPM anode_s cath ph dietra_sipm lsb={iref}
* 0 V ammeter between the detector model and the pin
VAM anode_s anode 0
* a DC path of its own for the detector's side of the ammeter (1 TOhm: 0.6 pA, 1e-7 LSB):
* ngspice's operating point with KLU left this node, which the SiPM model reaches only
* through capacitors and the 0 V ammeter, up to 3 V off ANODE, and the transient's first
* step then emptied the model's capacitors into ANODE (design note 60)
RDC anode_s 0 1T
XIREF iref dietra_iref_pin iref={iref}
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
VRS rsp 0 PWL(0 0 1u 0 1.001u {vdd})
XDCK ckp clk vddb dietra_logic_drive
XDRS rsp rst_n vddb dietra_logic_drive
XDUT anode iref clk rst_n code0 code1 code2 code3 vdd 0 dietra
XLOAD code0 code1 code2 code3 vddb dietra_code_load

.control
save v(code0) v(code1) v(code2) v(code3) v(vhalf) i(vam) v(t7ref) v(iref) v(ph)
+ v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.xcore.pb) v(xdut.xcore.xg7_mid) v(xdut.xcore.xar_x7)
* Gear integration at the default TRTOL, as the staircase (notes 28 and 41): trapezoidal steps
* at TRTOL 7 let the kit flops miss an edge (note 7); Gear latched what trapezoidal TRTOL 1
* latched, and with revision 3's leads of 20 ns or more the 0.4 ns it moves the step's times
* can no longer turn a code (note 30). KLU, the sparse solver for this circuit of some 2,400
* devices, and TMAX 5 ns (R24, note 27): at tt, 5 uA (Yosys encoder netlist) every time
* printed moved by 0.1 ns or less against KLU-less TMAX 2 ns, the codes not at all.
option method=gear
option klu
tran 0.5n 3.4u 0 5n
* the measurement (benches/step_measure.inc) reads these names
let s_ph = v(ph)
let s_iin = i(vam)
let s_t7ref = v(t7ref)
let s_mid7 = v(xdut.xcore.xg7_mid)
let s_t4 = v(xdut.t4)
let s_t5 = v(xdut.t5)
let s_t6 = v(xdut.t6)
let s_t7 = v(xdut.t7)
let s_nb = v(iref)
let s_pb = v(xdut.xcore.pb)
let s_x7 = v(xdut.xcore.xar_x7)
let s_c0 = v(code0)
let s_c1 = v(code1)
let s_c2 = v(code2)
let s_c3 = v(code3)
let s_vh = v(vhalf)
.include step_measure.inc
.endc
.end
