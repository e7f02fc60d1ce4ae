* Test case first_missing: T0 never rises, so no first_lsb may be printed.
* Self-written input for benches/first_measure.inc: an ideal current ramp through VAM and
* T0 held low. No circuit and no kit models.
VIREFV irefv 0 5u
VHALF vhalf 0 0.9
IRAMP 0 a PWL(0 0 10u 10u)
VAM a b 0
RB b 0 1k
VT0 t0 0 0
.control
tran 10n 10u 0 20n
.include ../../benches/first_measure.inc
.endc
.end
