* Test case power_missing_pin: no IREF node: no figure may be printed
* Self-written input for benches/power_measure.inc; no circuit and no kit models.
VDD vdd 0 1.8
RL vdd 0 1k
VIREFV irefv 0 20u
.control
tran 10n 4u 0 100n
.include ../../benches/power_measure.inc
.endc
.end
