* Step bench measurements, read inside the .control block of benches/step.spice after its
* transient (and of tests/cases/step_*.spice, which feed known waveforms). The step to
* 8 LSB starts where s_ph passes 4.5 LSB, the retiming edges are at 3.1 and 3.3 us. Needs the
* vectors s_ph (photocurrent, LSB), s_iin (pin current), s_t7ref (T_7 as a current), s_mid7
* (INV1 output of comparator 7), s_t4 .. s_t7, s_nb (NB), s_pb (PB), s_x7 (X[7]), s_c0 .. s_c3
* (CODE bits) and s_vh (VDD/2). Prints code, code_down, t_cross_ns, dv_nb_mv, lead_ns,
* t_pb_ns, t_vm_ns, x7_swing_mv, dv_pb_mv (see the deck's header); lead_ns and t_vm_ns only
* when the comparators they rest on switched.
let tedge = 3.1u
* the step's start: where the photocurrent leaves 4 LSB
meas tran tstep when s_ph=4.5 rise=1
meas tran tcross when s_iin=s_t7ref rise=1 td=2.5u
* sentinels: a comparator that never switches leaves its measure failed, and a failed meas
* keeps the value it had; the figures that rest on these are printed only when measured
let tvm = -1
let tr4 = -1
let tr5 = -1
let tr6 = -1
let tr7 = -1
meas tran tvm when s_mid7=s_vh fall=1 td=2.5u
meas tran tr4 when s_t4=s_vh rise=1 td=2.5u
meas tran tr5 when s_t5=s_vh rise=1 td=2.5u
meas tran tr6 when s_t6=s_vh rise=1 td=2.5u
meas tran tr7 when s_t7=s_vh rise=1 td=2.5u
meas tran nb0 find s_nb at=2.9u
meas tran nbmax max s_nb from=2.9u to=3.1u
meas tran nbmin min s_nb from=2.9u to=3.1u
* CODE 40 ns after the edge, and 40 ns after the next one
let vh = s_vh[0]
meas tran b0 find s_c0 at=3.14u
meas tran b1 find s_c1 at=3.14u
meas tran b2 find s_c2 at=3.14u
meas tran b3 find s_c3 at=3.14u
meas tran d0 find s_c0 at=3.34u
meas tran d1 find s_c1 at=3.34u
meas tran d2 find s_c2 at=3.34u
meas tran d3 find s_c3 at=3.34u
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
meas tran pb4 find s_pb at=2.9u
* the 8 LSB level ends 200 ns after the step starts
let t8 = tstep + 195n
meas tran pb8 find s_pb at=$&t8
meas tran ia4 find s_iin at=2.9u
meas tran ia8 find s_iin at=$&t8
let pb63 = pb4 + 0.632 * (pb8 - pb4)
let ia63 = ia4 + 0.632 * (ia8 - ia4)
meas tran tpb63 when s_pb=$&pb63 fall=1 td=2.9u
meas tran tia63 when s_iin=$&ia63 rise=1 td=2.9u
let t_pb_ns = (tpb63 - tia63) / 1n
print t_pb_ns
* INV1 of comparator 7 switches (C[7] reaches its trip level)
if tvm > 0
  let t_vm_ns = (tvm - tstep) / 1n
  print t_vm_ns
else
  echo "t_vm_ns not printed: comparator 7 did not switch"
end
* X[7]'s largest excursion, max minus min, from the step's start to the retiming edge
* (revision 3: the sink cascode stays saturated in both states, budget 10 mV)
meas tran x7max max s_x7 from=$&tstep to=3.1u
meas tran x7min min s_x7 from=$&tstep to=3.1u
let x7_swing_mv = 1000 * (x7max - x7min)
print x7_swing_mv
let i0 = floor(tstep / 0.5n)
* linearize makes a new plot on a 0.5 ns grid, in which the rest is computed
linearize s_pb
* rebound of PB above its running minimum, step to edge
let pb = s_pb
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
