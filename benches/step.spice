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
* the 8 LSB level, less the time the pin current takes to do the same, R17); x7_rise_ns (from
* t_cross until X[7], the sink group's node under its cascode, has made 90 % of its rise from
* its 4 LSB level to its level when INV1 of comparator 7 switches, R21).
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
XIREF iref dietra_iref_pin iref={iref}
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
VRS rsp 0 PWL(0 0 1u 0 1.001u {vdd})
XDCK ckp clk vddb dietra_logic_drive
XDRS rsp rst_n vddb dietra_logic_drive
XDUT anode iref clk rst_n code0 code1 code2 code3 vdd 0 dietra
XLOAD code0 code1 code2 code3 vddb dietra_code_load

.control
save v(code0) v(code1) v(code2) v(code3) v(vhalf) i(vam) v(t7ref) v(iref) v(ph)
+ v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.xcore.pb) v(xdut.xcore.xg7.mid) v(xdut.xcore.xar.x7)
* TRTOL 1: at the default (7) the kit flops can miss a clock edge (doc/design_notes.md)
option trtol=1
tran 0.5n 3.4u 0 2n
let tedge = 3.1u
* the step's start: where the photocurrent leaves 4 LSB
meas tran tstep when v(ph)=4.5 rise=1
meas tran tcross when i(vam)=v(t7ref) rise=1 td=2.5u
* sentinels: a comparator that never switches leaves its measure failed, and a failed meas
* keeps the value it had; the figures that rest on these are printed only when measured
let tvm = -1
let tr4 = -1
let tr5 = -1
let tr6 = -1
let tr7 = -1
let tx7 = -1
meas tran tvm when v(xdut.xcore.xg7.mid)=v(vhalf) fall=1 td=2.5u
meas tran tr4 when v(xdut.t4)=v(vhalf) rise=1 td=2.5u
meas tran tr5 when v(xdut.t5)=v(vhalf) rise=1 td=2.5u
meas tran tr6 when v(xdut.t6)=v(vhalf) rise=1 td=2.5u
meas tran tr7 when v(xdut.t7)=v(vhalf) rise=1 td=2.5u
meas tran nb0 find v(iref) at=2.9u
meas tran nbmax max v(iref) from=2.9u to=3.1u
meas tran nbmin min v(iref) from=2.9u to=3.1u
* CODE 40 ns after the edge, and 40 ns after the next one
let vh = v(vhalf)[0]
meas tran b0 find v(code0) at=3.14u
meas tran b1 find v(code1) at=3.14u
meas tran b2 find v(code2) at=3.14u
meas tran b3 find v(code3) at=3.14u
meas tran d0 find v(code0) at=3.34u
meas tran d1 find v(code1) at=3.34u
meas tran d2 find v(code2) at=3.34u
meas tran d3 find v(code3) at=3.34u
let code = (b0 gt vh) + 2 * (b1 gt vh) + 4 * (b2 gt vh) + 8 * (b3 gt vh)
let code_down = (d0 gt vh) + 2 * (d1 gt vh) + 4 * (d2 gt vh) + 8 * (d3 gt vh)
let t_cross_ns = (tcross - tstep) / 1n
compose dnb values $&nbmax $&nbmin
let dv_nb_mv = 1000 * vecmax(abs(dnb - nb0))
print code code_down t_cross_ns dv_nb_mv
compose trs values $&tr4 $&tr5 $&tr6 $&tr7
if vecmin(trs) > 0
  let lead_ns = (3.1u - vecmax(trs)) / 1n
  print lead_ns
else
  echo "lead_ns not printed: T4..T7 did not all rise"
end
* PB and the pin current: levels before the step and at the end of the 8 LSB level
meas tran pb4 find v(xdut.xcore.pb) at=2.9u
* the 8 LSB level ends 200 ns after the step starts
let t8 = tstep + 195n
meas tran pb8 find v(xdut.xcore.pb) at=$&t8
meas tran ia4 find i(vam) at=2.9u
meas tran ia8 find i(vam) at=$&t8
let pb63 = pb4 + 0.632 * (pb8 - pb4)
let ia63 = ia4 + 0.632 * (ia8 - ia4)
meas tran tpb63 when v(xdut.xcore.pb)=$&pb63 fall=1 td=2.9u
meas tran tia63 when i(vam)=$&ia63 rise=1 td=2.9u
let t_pb_ns = (tpb63 - tia63) / 1n
print t_pb_ns
* X[7]: its level before the step and when INV1 of comparator 7 switches
if tvm > 0
  let t_vm_ns = (tvm - tstep) / 1n
  print t_vm_ns
  meas tran x7a find v(xdut.xcore.xar.x7) at=2.9u
  meas tran x7b find v(xdut.xcore.xar.x7) at=$&tvm
  let x790 = x7a + 0.9 * (x7b - x7a)
  meas tran tx7 when v(xdut.xcore.xar.x7)=$&x790 rise=1 td=2.9u
  if tx7 > 0
    let x7_rise_ns = (tx7 - tcross) / 1n
    print x7_rise_ns
  end
else
  echo "t_vm_ns and x7_rise_ns not printed: comparator 7 did not switch"
end
let i0 = floor(tstep / 0.5n)
* linearize makes a new plot on a 0.5 ns grid, in which the rest is computed
linearize v(xdut.xcore.pb)
* rebound of PB above its running minimum, step to edge
let pb = v(xdut.xcore.pb)
let i = tran1.i0
let iend = floor(3.1u / 0.5n)
let pbmin = pb[i]
let reb = 0
while i <= iend
  if pb[i] < pbmin
    let pbmin = pb[i]
  end
  if pb[i] - pbmin > reb
    let reb = pb[i] - pbmin
  end
  let i = i + 1
end
let dv_pb_mv = 1000 * reb
print dv_pb_mv
.endc
.end
