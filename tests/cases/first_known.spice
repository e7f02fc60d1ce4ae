* Test case first_known: T0 rises when the pin current is 14 uA with I_REF = 20 uA:
* first_lsb must read 0.7 (not 0.5, not 1.4), and a later fall and second rise of T0 at
* 30 uA must not move it.
* Self-written input for benches/first_measure.inc: an ideal current ramp of 1 uA/us
* through VAM and an ideal T0 edge. No circuit and no kit models.
VIREFV irefv 0 20u
VHALF vhalf 0 0.9
IRAMP 0 a PWL(0 0 40u 40u)
VAM a b 0
RB b 0 1k
VT0 t0 0 PWL(0 0 14u 0 14.001u 1.8 20u 1.8 20.001u 0 30u 0 30.001u 1.8)
.control
tran 10n 35u 0 20n
.include ../../benches/first_measure.inc
.endc
.end
