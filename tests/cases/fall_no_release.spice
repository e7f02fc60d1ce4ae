* Test case fall_no_release: T0 dips low before the step (1.0 .. 1.1 us) but stays high from
* the step (3 us) to the end: fall_ns must not be printed; y0_swing_v (Y[0] from 1.94 V down
* to 1.74 V after the step, 1.0 V before it) must read 0.2.
* Self-written input for benches/fall_measure.inc: ideal sources, no circuit, no kit models.
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 1 3u 1 3.001u 0.25)
VT0 t0 0 PWL(0 1.8 1u 1.8 1.001u 0 1.1u 0 1.101u 1.8)
VY0 y0 0 PWL(0 1.94 1u 1.94 1.001u 1.0 1.1u 1.0 1.101u 1.94 3.01u 1.94 3.5u 1.74)
.control
tran 1n 5.5u 0 2n
let s_ph = v(ph)
let s_t0 = v(t0)
let s_vh = v(vhalf)
let s_y0 = v(y0)
.include ../../benches/fall_measure.inc
.endc
.end
