* Test case step_known: known step waveforms. The step starts at 2.950125 us (ph through
* 4.5 LSB); the pin current crosses T_7 at 3.0375 us (t_cross 87.375 ns); INV1 of comparator
* 7 switches at 3.0605 us (t_vm 110.375 ns) and T7 rises last, so lead_ns = 39.5; NB bumps
* by 3 mV (dv_nb_mv 3); PB reaches 63 % of its move 12.64 ns after the pin current does
* (t_pb_ns) and rebounds 5 mV (dv_pb_mv 5); X[7] makes 90 % of its rise 16.5 ns after
* t_cross and swings 350 mV between the step and the edge (x7_swing_mv); CODE reads 8 at
* the first edge and 5 at the second (bit order: a swap reads 1, 10).
* Self-written input for benches/step_measure.inc: ideal sources, no circuit, no kit models.
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 4 2.95u 4 2.951u 8 3.15u 8 3.151u 4)
VT7R t7ref 0 37.5u
IIN 0 a PWL(0 20u 2.95u 20u 3.05u 40u 3.15u 40u 3.151u 20u)
VAM a b 0
RB b 0 1k
VMID mid7 0 PWL(0 1.8 3.06u 1.8 3.061u 0)
VT4 t4 0 PWL(0 0 2.99u 0 2.991u 1.8)
VT5 t5 0 PWL(0 0 3.00u 0 3.001u 1.8)
VT6 t6 0 PWL(0 0 3.02u 0 3.021u 1.8)
VT7 t7 0 PWL(0 0 3.06u 0 3.061u 1.8)
VNB nb 0 PWL(0 0.6 2.98u 0.6 3.0u 0.603 3.02u 0.6)
VPB pb 0 PWL(0 1.2 2.95u 1.2 3.04u 1.05 3.05u 1.055 3.10u 1.0)
* X[7]: 0.6 V up and back at 1 us and 1.2 V at 3.2 us, both outside the step-to-edge window;
* inside it a 50 mV dip (2.96 to 2.98 us) then the rise to 0.6 V: x7_swing_mv = 350 (the end
* minus the start would read 300, the whole run 900)
VX7 x7 0 PWL(0 0.3 1u 0.3 1.01u 0.9 1.5u 0.9 1.51u 0.3 2.96u 0.3 2.97u 0.25 2.98u 0.3 3.0u 0.3 3.06u 0.6
+ 3.15u 0.6 3.2u 1.2)
VC0 c0 0 PWL(0 0 3.32u 0 3.321u 1.8)
VC1 c1 0 0
VC2 c2 0 PWL(0 0 3.32u 0 3.321u 1.8)
VC3 c3 0 PWL(0 0 3.11u 0 3.111u 1.8 3.31u 1.8 3.311u 0)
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
