* DIETRA encoder, typical bench: thermometer codes through the kit-cell netlist at 5 MHz.
* The encoder is the stock flow's routed netlist, the one cells/dietra.spice includes.
* Run from the repository root after `make build/logic/dietra_encoder_routed.spice`
* (make encoder_tt):  ngspice -b benches/encoder_tt.spice
* CLK: 5 MHz, rising edges at 100 ns + k x 200 ns, 1 ns edges, through 50 Ohm into a kit
* buf_2. RST_N low until 240 ns (one clock edge with T all ones falls inside, R9), released
* between edges; the reset synchroniser takes the release on edges 1 and 2 (T still all
* ones, CODE stays 0) and the register samples again from edge 3.
* T[14:0] changes 1 ns edges at each falling edge (200 ns x k) and is read by edge k.
* CODE is read 150 ns after each edge; each bit loaded by a kit inv_1 and 10 fF.
* The clock stops at 3.25 us; 3.35..3.7 us is the idle (leakage) window.
* Bench-only cells on VDDB; the encoder alone on VDDE, whose current is measured.
*
* Cycle k: thermometer, expected code (3-input AND one-hot, OR ROM)
*   0  7FFF  0   in reset: CODE stays 0
*   1  7FFF  0   RST_N released 60 ns before: the synchroniser's first edge, CODE stays 0
*   2  7FFF  0   the synchroniser's second edge: CODE stays 0, the register leaves reset
*   3  0000  0     4  0001  1     5  001F  5
*   6  005F  5   lone 0 one below the top (bit 5 of top 6): bubble removed
*   7  017F  7   lone 0 one below the top (bit 7 of top 8): a 2-input AND would give 15
*   8  7FFF 15     9  07FF 11    10  00FF  8    11  0003  2    12  03FF 10    13  003F  6
*  14  3FFF 14
*  15  006F  7   known limit: lone 0 two below the top (bit 4 of top 6), h4 | h7 = 7

.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/logic/dietra_encoder_routed.spice

VDDE vdde 0 {vdd}
VDDB vddb 0 {vdd}

* Clock, gated off at 3.25 us (while low) for the idle window.
VCK ckp 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
BCK ckg 0 V = (time < 3.25u) ? V(ckp) : 0
RCK ckg ckb 50
XBCK ckb 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

VRST rstp 0 PWL(0 0 239.5n 0 240.5n {vdd})
RRST rstp rstb 50
XBRST rstb 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2

* Thermometer bits, values of the table above.
VT0 t0 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 799.5n 0 800.5n {vdd})
VT1 t1 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 999.5n 0 1000.5n {vdd})
VT2 t2 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 999.5n 0 1000.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd})
VT3 t3 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 999.5n 0 1000.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd})
VT4 t4 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 999.5n 0 1000.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT5 t5 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1399.5n 0 1400.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd})
VT6 t6 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1199.5n 0 1200.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd} 2599.5n {vdd} 2600.5n 0 2799.5n 0 2800.5n {vdd})
VT7 t7 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 2199.5n {vdd} 2200.5n 0 2399.5n 0 2400.5n {vdd} 2599.5n {vdd} 2600.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT8 t8 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1399.5n 0 1400.5n {vdd} 1999.5n {vdd} 2000.5n 0 2399.5n 0 2400.5n {vdd} 2599.5n {vdd} 2600.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT9 t9 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1999.5n {vdd} 2000.5n 0 2399.5n 0 2400.5n {vdd} 2599.5n {vdd} 2600.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT10 t10 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1999.5n {vdd} 2000.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT11 t11 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1799.5n {vdd} 1800.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT12 t12 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1799.5n {vdd} 1800.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT13 t13 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1799.5n {vdd} 1800.5n 0 2799.5n 0 2800.5n {vdd} 2999.5n {vdd} 3000.5n 0)
VT14 t14 0 PWL(0 {vdd} 599.5n {vdd} 600.5n 0 1599.5n 0 1600.5n {vdd} 1799.5n {vdd} 1800.5n 0)

XENC clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 code0 code1 code2 code3
+ vdde 0 dietra_encoder

* CODE loads: kit inv_1 and 10 fF per bit.
XL0 code0 0 0 vddb vddb ld0 sky130_fd_sc_hd__inv_1
XL1 code1 0 0 vddb vddb ld1 sky130_fd_sc_hd__inv_1
XL2 code2 0 0 vddb vddb ld2 sky130_fd_sc_hd__inv_1
XL3 code3 0 0 vddb vddb ld3 sky130_fd_sc_hd__inv_1
CL0 code0 0 10f
CL1 code1 0 10f
CL2 code2 0 10f
CL3 code3 0 10f

.control
set num_threads=1
save v(clk) v(code0) v(code1) v(code2) v(code3) i(VDDE)
* TMAX 1 ns with TRTOL 1, 30 s. With the default TRTOL 7 the edges smear (clk-to-code read
* 0.23 ns); TMAX 50-100 ps gives 0.43-0.45 ns, as this does, in 3-4 min.
option trtol=1
tran 20p 3.7u 0 1n
* Charge from the encoder supply, then all on a uniform 20 ps grid (read without meas).
let qe = integ(i(VDDE))
linearize v(clk) v(code0) v(code1) v(code2) v(code3) qe
let dt = 20e-12
let vth = 0.9
* R9: all CODE bits at 0 V while RST_N is low (one clock edge with T = 7FFF inside) and on
* through the synchroniser's two edges after the release (T = 7FFF), up to 5 ns before edge 3.
let i1 = floor(5e-9 / dt)
let i2 = floor(695e-9 / dt)
let rmax = max(max(vecmax(v(code0)[i1,i2]), vecmax(v(code1)[i1,i2])), max(vecmax(v(code2)[i1,i2]), vecmax(v(code3)[i1,i2])))
* Latched code, 150 ns after each edge (cycle 0 at 230 ns, still in reset).
compose want values 0 0 0 0 1 5 5 7 15 11 8 2 10 6 14 7
let errs = 0
let k = 0
while k < 16
  let tk = 250e-9 + 200e-9 * k
  if k = 0
    let tk = 230e-9
  end
  let j = floor(tk / dt + 0.5)
  let code = (v(code0)[j] gt vth) + 2 * (v(code1)[j] gt vth) + 4 * (v(code2)[j] gt vth) + 8 * (v(code3)[j] gt vth)
  let w = want[k]
  if code ne w
    let errs = errs + 1
  end
  echo "cycle $&k at $&tk s: code $&code, expected $&w"
  let k = k + 1
end
* Clock-to-code delay at edge 8 (code 7 -> 15, CODE3 rises): first crossings of VDD/2.
let j = floor(1.69e-6 / dt)
while v(clk)[j] lt vth
  let j = j + 1
end
let tck = time[j-1] + dt * (vth - v(clk)[j-1]) / (v(clk)[j] - v(clk)[j-1])
while v(code3)[j] lt vth
  let j = j + 1
end
let tq = time[j-1] + dt * (vth - v(code3)[j-1]) / (v(code3)[j] - v(code3)[j-1])
let tpd_ns = (tq - tck) * 1e9
* Encoder supply current: 12 clocked cycles, then the idle window with the clock stopped.
let a1 = floor(700e-9 / dt)
let a2 = floor(3.1e-6 / dt)
let b1 = floor(3.35e-6 / dt)
let b2 = floor(3.7e-6 / dt)
let i_clocked_ua = -(qe[a2] - qe[a1]) / (time[a2] - time[a1]) * 1e6
let i_idle_ua = -(qe[b2] - qe[b1]) / (time[b2] - time[b1]) * 1e6
echo "code_errors = $&errs"
echo "reset_code_max_v = $&rmax"
echo "clk_to_code_ns = $&tpd_ns"
echo "i_clocked_ua = $&i_clocked_ua"
echo "i_idle_ua = $&i_idle_ua"
.endc
.end
