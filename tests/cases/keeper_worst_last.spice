* Test case keeper_worst_last: keeper 14 carries 0.6 % of its group at its threshold, the others
* 0.01 (k + 1) %: keeper_pct_max must read 0.6 (the largest, picked from the last).
* Self-written input for benches/keeper_measure.inc: ideal thermometer edges at t = k + 0.5 us
* and keeper currents that step at t = k + 0.5 us; I_REF = 5 uA. No circuit, no kit models.
VIREFV irefv 0 5u
VHALF vhalf 0 0.9
VT0 t0 0 PWL(0 0 0.5u 0 501n 1.8)
VT1 t1 0 PWL(0 0 1.5u 0 1501n 1.8)
VT2 t2 0 PWL(0 0 2.5u 0 2501n 1.8)
VT3 t3 0 PWL(0 0 3.5u 0 3501n 1.8)
VT4 t4 0 PWL(0 0 4.5u 0 4501n 1.8)
VT5 t5 0 PWL(0 0 5.5u 0 5501n 1.8)
VT6 t6 0 PWL(0 0 6.5u 0 6501n 1.8)
VT7 t7 0 PWL(0 0 7.5u 0 7501n 1.8)
VT8 t8 0 PWL(0 0 8.5u 0 8501n 1.8)
VT9 t9 0 PWL(0 0 9.5u 0 9501n 1.8)
VT10 t10 0 PWL(0 0 10.5u 0 10501n 1.8)
VT11 t11 0 PWL(0 0 11.5u 0 11501n 1.8)
VT12 t12 0 PWL(0 0 12.5u 0 12501n 1.8)
VT13 t13 0 PWL(0 0 13.5u 0 13501n 1.8)
VT14 t14 0 PWL(0 0 14.5u 0 14501n 1.8)
* keeper currents in volts = amperes: group k sinks (2k+1) x 2.5 uA
.param g=2.5e-6
VK0 k0 0 {0.0001*1*1*g}
VK1 k1 0 {0.0001*2*3*g}
VK2 k2 0 PWL(0 {0.0001*3*5*g} 10u {0.0001*3*5*g} 10.001u {0.05*5*g})
VK3 k3 0 {0.0001*4*7*g}
VK4 k4 0 {0.0001*5*9*g}
VK5 k5 0 {0.0001*6*11*g}
VK6 k6 0 {0.0001*7*13*g}
VK7 k7 0 {0.0001*8*15*g}
VK8 k8 0 {0.0001*9*17*g}
VK9 k9 0 {0.0001*10*19*g}
VK10 k10 0 {0.0001*11*21*g}
VK11 k11 0 {0.0001*12*23*g}
VK12 k12 0 {0.0001*13*25*g}
VK13 k13 0 {0.0001*14*27*g}
VK14 k14 0 {0.006*29*g}
.control
tran 1n 16u 0 5n
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ik$k = v(k$k)
end
.include ../../benches/keeper_measure.inc
.endc
.end
