* DIETRA function bench: the whole circuit converts a mid-code staircase, up then down.
* Levels (LSB): 0.25, 1, 2 .. 14, 15.25, then 14, 13 .. 1, 0.25, each in the middle of its
* code, so a threshold may sit 0.5 LSB off before a code is wrong. The first level lasts
* 5 us (wake from near dark, R6), the others 1 us; the last two retiming edges of each
* level are read (R6). The way down checks that comparators release as they trip (a late
* release shows as a code one high on a falling input).
* Input: photocurrent through the SiPM macro-pixel model (benches/sipm.spice); I_REF from
* the 1 GOhm / 2 pF pin model (R4); CLK 5 MHz and RST_N from PULSE/PWL sources with 1 ns
* edges through 50 Ohm into kit buffers; each CODE bit loaded by a kit inv_1 and 10 fF.
* Bench-only cells on VDDB. Prints code_errors (both directions), iref_err_pct, and nb_v, the
* mean of NB (the I_REF pin, MNR's gate): an analog figure that shows a mismatch sample act.
.include ../cells/dietra.spice
.include sipm.spice
.include pins.spice
.param iref=5u
.param vdd=1.8

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBIAS cath 0 14
* photocurrent in LSB (1 V = 1 LSB)
VPH ph 0 PWL(
+ 0 0.25 5u 0.25 5002n 1 6u 1 6002n 2 7u 2
+ 7002n 3 8u 3 8002n 4 9u 4 9002n 5 10u 5
+ 10002n 6 11u 6 11002n 7 12u 7 12002n 8 13u 8
+ 13002n 9 14u 9 14002n 10 15u 10 15002n 11 16u 11
+ 16002n 12 17u 12 17002n 13 18u 13 18002n 14 19u 14
+ 19002n 15.25 20u 15.25 20002n 14 21u 14 21002n 13 22u 13
+ 22002n 12 23u 12 23002n 11 24u 11 24002n 10 25u 10
+ 25002n 9 26u 9 26002n 8 27u 8 27002n 7 28u 7
+ 28002n 6 29u 6 29002n 5 30u 5 30002n 4 31u 4
+ 31002n 3 32u 3 32002n 2 33u 2 33002n 1 34u 1
+ 34002n 0.25 )
XSIPM anode cath ph dietra_sipm lsb={iref}
XIREF iref dietra_iref_pin iref={iref}
VREFV irefv 0 {iref}
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
VRS rsp 0 PWL(0 0 1u 0 1.001u {vdd})
XDCK ckp clk vddb dietra_logic_drive
XDRS rsp rst_n vddb dietra_logic_drive
XDUT anode iref clk rst_n code0 code1 code2 code3 vdd 0 dietra
XLOAD code0 code1 code2 code3 vddb dietra_code_load

.control
save v(code0) v(code1) v(code2) v(code3) v(vdd) v(irefv) i(v.xiref.vam) v(ph) v(iref)
* Step control (R24, doc/design_notes.md note 27): KLU, the sparse solver for this circuit of
* some 2,400 devices (4 x faster factor and solve, the same solution); TMAX 50 ns between
* clock edges (a longer one gains nothing: the clock edges take two thirds of the
* timepoints); Gear integration at ngspice's default TRTOL (7). With trapezoidal steps at
* TRTOL 7 the kit flops missed a thermometer bit settled 9.5 ns before the edge (note 7's
* fault), which TRTOL 1 cured at 1.6 x the time; Gear at TRTOL 7 latched the same codes as
* trapezoidal TRTOL 1 at 174 of 175 edges (tt, 5 uA, with the Yosys encoder netlist; at the
* other, not read here, T10 falls within 3 ns of the edge, a race, note 29). The step bench,
* which reads one edge right after a race, keeps trapezoidal steps at TRTOL 1.
option klu
option method=gear
tran 1n 35u 0 50n
meas tran nb_v avg v(iref) from=4u to=35u
print nb_v
.include function_measure.inc
.endc
.end
