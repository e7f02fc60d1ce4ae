* Test case ramp_gain: every threshold 10 % high: gain error +10 %, DNL and INL 0, first 0.55
* Self-written input for benches/ramp_measure.inc: an ideal current ramp of 1 LSB/us
* (I_REF = 5 uA) through VAM and ideal thermometer edges at the listed thresholds.
* No circuit and no kit models: only the measurement is under test.
VIREFV irefv 0 5u
VHALF vhalf 0 0.9
VPH ph 0 PWL(0 0 16u 16)
IRAMP 0 a PWL(0 0 16u 80u)
VAM a b 0
RB b 0 1k
VT0 t0 0 PWL(0 0 0.55u 0 551n 1.8)
VT1 t1 0 PWL(0 0 1.65u 0 1651n 1.8)
VT2 t2 0 PWL(0 0 2.75u 0 2751n 1.8)
VT3 t3 0 PWL(0 0 3.85u 0 3851n 1.8)
VT4 t4 0 PWL(0 0 4.95u 0 4951n 1.8)
VT5 t5 0 PWL(0 0 6.05u 0 6051n 1.8)
VT6 t6 0 PWL(0 0 7.15u 0 7151n 1.8)
VT7 t7 0 PWL(0 0 8.25u 0 8251n 1.8)
VT8 t8 0 PWL(0 0 9.35u 0 9351n 1.8)
VT9 t9 0 PWL(0 0 10.45u 0 10451n 1.8)
VT10 t10 0 PWL(0 0 11.55u 0 11551n 1.8)
VT11 t11 0 PWL(0 0 12.65u 0 12651n 1.8)
VT12 t12 0 PWL(0 0 13.75u 0 13751n 1.8)
VT13 t13 0 PWL(0 0 14.85u 0 14851n 1.8)
VT14 t14 0 PWL(0 0 15.95u 0 15951n 1.8)
.control
tran 1n 17u 0 5n
.include ../../benches/ramp_measure.inc
.endc
.end
