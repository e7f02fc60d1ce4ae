* Test case ramp_dnl_plus: T_5 0.3 LSB high: DNL +0.3 at k=5 and -0.3 at k=6, INL 0.3
* Self-written input for benches/ramp_measure.inc: an ideal current ramp of 1 LSB/us
* (I_REF = 5 uA) through VAM and ideal thermometer edges at the listed thresholds.
* No circuit and no kit models: only the measurement is under test.
VIREFV irefv 0 5u
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 0 16u 16)
IRAMP 0 a PWL(0 0 16u 80u)
VAM a b 0
RB b 0 1k
VT0 t0 0 PWL(0 0 0.5u 0 501n 1.8)
VT1 t1 0 PWL(0 0 1.5u 0 1501n 1.8)
VT2 t2 0 PWL(0 0 2.5u 0 2501n 1.8)
VT3 t3 0 PWL(0 0 3.5u 0 3501n 1.8)
VT4 t4 0 PWL(0 0 4.5u 0 4501n 1.8)
VT5 t5 0 PWL(0 0 5.8u 0 5801n 1.8)
VT6 t6 0 PWL(0 0 6.5u 0 6501n 1.8)
VT7 t7 0 PWL(0 0 7.5u 0 7501n 1.8)
VT8 t8 0 PWL(0 0 8.5u 0 8501n 1.8)
VT9 t9 0 PWL(0 0 9.5u 0 9501n 1.8)
VT10 t10 0 PWL(0 0 10.5u 0 10501n 1.8)
VT11 t11 0 PWL(0 0 11.5u 0 11501n 1.8)
VT12 t12 0 PWL(0 0 12.5u 0 12501n 1.8)
VT13 t13 0 PWL(0 0 13.5u 0 13501n 1.8)
VT14 t14 0 PWL(0 0 14.5u 0 14501n 1.8)
.control
tran 1n 17u 0 5n
.include ../../benches/ramp_measure.inc
.endc
.end
