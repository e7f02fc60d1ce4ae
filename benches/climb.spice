* DIETRA climb bench: the top codes read right however recently the lower comparators flipped.
* The whole circuit (dietra). From the dark the input climbs 0 -> 12 -> 13 -> 14 LSB, holds
* 14 LSB for 1.6 us, rises to 15.25 LSB and falls back to 14 LSB for another 1.6 us; every
* level is mid-code, so a threshold may sit 0.5 LSB off before a code is wrong. Each change
* starts 150 ns before a retiming edge; every edge after the first of each level is read
* (benches/climb_measure.inc), 23 in all. The function bench holds each level 1 us and reads
* its last two edges, 700 and 900 ns after a change; here 12 and 13 LSB last 600 ns, so
* level 14 is read from 350 ns after twelve, then thirteen comparators flipped, while the
* bias lines that the flips disturb (VK above all, which follows I_REF/190) still recover.
* Input: photocurrent through the SiPM macro-pixel model (benches/sipm.spice); I_REF from
* the 1 GOhm / 2 pF pin model (R4); CLK 5 MHz and RST_N from PULSE/PWL sources with 1 ns
* edges through 50 Ohm into kit buffers; each CODE bit loaded by a kit inv_1 and 10 fF.
* Bench-only cells on VDDB. Prints code_errors.
.include ../cells/dietra.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBIAS cath 0 14
* photocurrent in LSB (1 V = 1 LSB); changes at 2.35, 2.95, 3.55, 5.15 and 5.75 us, each
* 150 ns before an edge (edges at 100 ns + n x 200 ns)
VPH ph 0 PWL(
+ 0 0 2350n 0 2351n 12 2950n 12 2951n 13 3550n 13 3551n 14
+ 5150n 14 5151n 15.25 5750n 15.25 5751n 14 )
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
VRS rsp 0 PWL(0 0 1u 0 1.001u {vdd})
XDCK ckp clk vddb dietra_logic_drive
XDRS rsp rst_n vddb dietra_logic_drive
XDUT anode iref clk rst_n code0 code1 code2 code3 vdd 0 dietra
XLOAD code0 code1 code2 code3 vddb dietra_code_load

.control
save v(code0) v(code1) v(code2) v(code3) v(vdd)
* Step control as in the function bench (design notes 27 and 28): KLU, TMAX 50 ns between
* clock edges, Gear integration at ngspice's default TRTOL.
option klu
option method=gear
tran 1n 7.4u 0 50n
.include climb_measure.inc
.endc
.end
