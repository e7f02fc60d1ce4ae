* Test case fall_missing: Y[0] is absent (no node y0), although T0 falls as in fall_known:
* no figure may be printed, only the measurement's refusal line.
* Self-written input for benches/fall_measure.inc: ideal sources, no circuit, no kit models.
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 1 3u 1 3.001u 0.25)
VT0 t0 0 PWL(0 1.8 1u 1.8 1.001u 0 1.1u 0 1.101u 1.8 3.4235u 1.8 3.4245u 0)
.control
tran 1n 5.5u 0 2n
let s_ph = v(ph)
let s_t0 = v(t0)
let s_vh = v(vhalf)
let s_y0 = v(y0)
.include ../../benches/fall_measure.inc
.endc
.end
