* Test case fall_known: known fall waveforms. The photocurrent steps 1 -> 0.25 LSB at 3 us in
* 1 ns, so the step's start (0.95 LSB) is 3.0000667 us; T0 dips low at 1.0 .. 1.1 us (before
* the step: not a release) and falls through VDD/2 at 3.424 us, so fall_ns = 423.933. Y[0]
* sits at 1.94 V, dips to 1.0 V at 1.0 .. 1.1 us (outside the window), then from 3.01 us
* falls to 1.47 V at 3.5 us (after T0's fall) and settles at 1.60 V: y0_swing_v = 0.47
* (the whole run would read 0.94, the end minus the start 0.34).
* Self-written input for benches/fall_measure.inc: ideal sources, no circuit, no kit models.
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 1 3u 1 3.001u 0.25)
VT0 t0 0 PWL(0 1.8 1u 1.8 1.001u 0 1.1u 0 1.101u 1.8 3.4235u 1.8 3.4245u 0)
VY0 y0 0 PWL(0 1.94 1u 1.94 1.001u 1.0 1.1u 1.0 1.101u 1.94 3.01u 1.94 3.5u 1.47 4u 1.60)
.control
tran 1n 5.5u 0 2n
let s_ph = v(ph)
let s_t0 = v(t0)
let s_vh = v(vhalf)
let s_y0 = v(y0)
.include ../../benches/fall_measure.inc
.endc
.end
