* DIETRA wake bench: from dark to 1 LSB (R6), for the datasheet (no row).
* dietra_core; the SiPM model dark for 2 us, then 1 LSB (1 ns edge). wake_ns is the time
* from the step to T0's rise through VDD/2 (1 LSB lies 0.5 LSB above T_0).
.include ../cells/dietra_core.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VHALF vhalf 0 {vdd/2}
VBIAS cath 0 14
VPH ph 0 PWL(0 0 2u 0 2.001u 1)
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
XDUT anode iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 dietra_core
XLOAD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddb dietra_t_load

.control
save v(t0) v(vhalf)
tran 2n 8u 0 10n
meas tran trise when v(t0)=v(vhalf) rise=1 td=2u
let wake_ns = (trise - 2u) / 1n
print wake_ns
.endc
.end
