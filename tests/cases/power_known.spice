* Test case power_known: 1.8 V into 1 kOhm (3.24 mW) and 20 uA at 0.5 V on the pin (0.01 mW): p_mw = 3.25
* Self-written input for benches/power_measure.inc; no circuit and no kit models.
VDD vdd 0 1.8
RL vdd 0 1k
VIREFV irefv 0 20u
IIREF 0 iref 20u
RP iref 0 25k
.control
tran 10n 4u 0 100n
.include ../../benches/power_measure.inc
.endc
.end
