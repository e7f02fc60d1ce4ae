# DIETRA encoder constraints for the stock flow: CODE retimed at 5 MS/s.
current_design dietra_encoder

set period 200.0  ;# ns, 5 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk] ;# 1 ns edges from the pin's kit buffer

# 5 % derate on every cell and net delay, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# T[14:0] come from the comparators' gain stages. Setup: the register only has to take what
# is settled 20 % of a period before the edge, so the input delay max stays as the budget
# of the wiring from the core. Hold: none (R26). A comparator may switch at any time, with
# no relation to CLK; a switch inside the flop's window is a bubble or the next sample,
# which the 3-input AND corrects, so hold on T[k] guards nothing, and a minimum delay
# against the clock tree would only have the flow pad every T[k] with hold buffers.
set thermometer [get_ports t*]
set_input_delay -clock clk -max [expr {0.2 * $period}] $thermometer
set_input_delay -clock clk -min 0.0 $thermometer
set_false_path -hold -from $thermometer

# RST_N goes only to the reset synchroniser's two flops (rtl/dietra_encoder.sv). Its
# assertion is asynchronous by design (it clears the flops at once, no edge involved) and
# its release is asynchronous to CLK at those flops: a release inside their recovery or
# removal window is what the synchroniser is there to absorb (the first flop may go
# metastable and has a whole period to settle before the second samples it). No timing
# from RST_N bounds anything, so no path from it is timed: a false path, setup (recovery)
# and hold (removal) alike, and the flow buffers nothing on it for hold. The release that
# matters, from the synchroniser's second flop to the register's reset pins, is a clocked
# path inside the design: the flow times its recovery and removal at both corners.
set_false_path -from [get_ports rst_n]

# CODE is read by the next stage 20 % of a period after the edge.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports code*]
set_output_delay -clock clk -min 0.0 [get_ports code*]

# Drive and load: a kit inv_2 drives each input (the gain stage's second inverter is of that
# size), and each CODE bit sees a kit inv_1 and 10 fF of wire, as in the benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [list {*}$thermometer [get_ports rst_n]]
set_load 0.012 [get_ports code*]
