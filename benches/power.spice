* DIETRA power bench: supply power at full scale with the clock running.
* dietra at 16 LSB through the SiPM model, CLK at 5 MHz; the average over 2 us after 2 us
* of settling. p_mw = -VDD x avg(i(VDD)) + V(IREF) x I_REF (R8: ngspice's i(VDD) is
* negative for a source that delivers current). VDD feeds the IP alone; the bench's
* drivers and loads sit on VDDB.
.include ../cells/dietra.spice
.include sipm.spice
.include pins.spice
.param iref=20u
.param vdd=1.8

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VIREFV irefv 0 {iref}
VBIAS cath 0 14
VPH ph 0 16
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
VRS rsp 0 PWL(0 0 500n 0 501n {vdd})
XDCK ckp clk vddb dietra_logic_drive
XDRS rsp rst_n vddb dietra_logic_drive
XDUT anode iref clk rst_n code0 code1 code2 code3 vdd 0 dietra
XLOAD code0 code1 code2 code3 vddb dietra_code_load

.control
save i(vdd) v(vdd) v(iref) v(irefv)
* TRTOL 1: at the default (7) the kit flops can miss a clock edge (doc/design_notes.md)
option trtol=1
tran 1n 4u 0 5n
.include power_measure.inc
.endc
.end
