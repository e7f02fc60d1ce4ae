* Test case step_no_switch: comparator 7 never switches (INV1 output and T7 stay put) and
* CODE reads 7 at the first edge: code must be printed as 7, and lead_ns and t_vm_ns
* must not be printed; x7_swing_mv (300 mV, X[7] from 0.3 to 0.6 V between the step
* and the edge) rests on no comparator and is printed.
* Self-written input for benches/step_measure.inc: ideal sources, no circuit, no kit models.
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 4 2.95u 4 2.951u 8 3.15u 8 3.151u 4)
VT7R t7ref 0 37.5u
IIN 0 a PWL(0 20u 2.95u 20u 3.05u 40u 3.15u 40u 3.151u 20u)
VAM a b 0
RB b 0 1k
VMID mid7 0 1.8
VT4 t4 0 PWL(0 0 2.99u 0 2.991u 1.8)
VT5 t5 0 PWL(0 0 3.00u 0 3.001u 1.8)
VT6 t6 0 PWL(0 0 3.02u 0 3.021u 1.8)
VT7 t7 0 0
VNB nb 0 PWL(0 0.6 2.98u 0.6 3.0u 0.603 3.02u 0.6)
VPB pb 0 PWL(0 1.2 2.95u 1.2 3.04u 1.05 3.05u 1.055 3.10u 1.0)
VX7 x7 0 PWL(0 0.3 3.0u 0.3 3.06u 0.6)
VC0 c0 0 PWL(0 0 3.11u 0 3.111u 1.8)
VC1 c1 0 PWL(0 0 3.11u 0 3.111u 1.8 3.31u 1.8 3.311u 0)
VC2 c2 0 PWL(0 0 3.11u 0 3.111u 1.8)
VC3 c3 0 0
.control
tran 0.5n 3.4u 0 2n
let s_ph = v(ph)
let s_iin = i(vam)
let s_t7ref = v(t7ref)
let s_mid7 = v(mid7)
let s_t4 = v(t4)
let s_t5 = v(t5)
let s_t6 = v(t6)
let s_t7 = v(t7)
let s_nb = v(nb)
let s_pb = v(pb)
let s_x7 = v(x7)
let s_c0 = v(c0)
let s_c1 = v(c1)
let s_c2 = v(c2)
let s_c3 = v(c3)
let s_vh = v(vhalf)
.include ../../benches/step_measure.inc
.endc
.end
