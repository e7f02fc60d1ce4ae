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

# T[14:0] come from the comparators' gain stages: a comparator may switch at any time, and the
# register only has to take what is settled 20 % of a period before the edge (a later switch
# is a bubble or the next sample). RST_N is an asynchronous reset from the pin (recovery and
# removal checked against the same budget). CODE is read by the next stage 20 % of a period
# after the edge. Minimum delays 0: the fastest arrival right at the edge (hold).
set inputs [list {*}[get_ports t*] [get_ports rst_n]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports code*]
set_output_delay -clock clk -min 0.0 [get_ports code*]

# Drive and load: a kit inv_2 drives each input (the gain stage's second inverter is of that
# size), and each CODE bit sees a kit inv_1 and 10 fF of wire, as in the benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.012 [get_ports code*]
