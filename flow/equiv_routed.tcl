# DIETRA encoder: the stock flow's routed netlist proven equal to the RTL.
# Run from the repository root (flow/flow.mk, in the rule that writes the routed SPICE):
#   TMPDIR=/tmp ROUTED_V=build/flow/results/sky130hd/dietra_encoder/base/6_final.v \
#     yosys -c flow/equiv_routed.tcl
# Writes build/logic/equiv_routed.txt.tmp (make renames it to .txt once proven); exits
# non-zero if not proven.
#
# The routed netlist (6_final.v) is read with the kit's Liberty functions (tt), so every kit
# cell becomes its logic: the clock tree's buffers, the port, hold and placement buffers are
# plain wires, the clock tree's dummy load drives nothing, the tie cell is its constant.
# The flow keeps the flops' output nets' names as scalars (\t_q[3], \rst_sync[0]); the RTL's
# vectors are split into the same scalars, so that equiv_make pairs every flop of the
# register and of the reset synchroniser, not only the ports. The check asserts that all 17
# are paired (15 register, 2 synchroniser bits) before the proof, as scripts/synth_encoder.tcl
# does for Yosys's own netlist: an unpaired flop would leave the proof to the outputs alone.
# Same proof as there: equiv_simple over two clocks, then equiv_induct.

set pdk    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib    "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set routed [expr {[info exists ::env(ROUTED_V)] ? $::env(ROUTED_V) : "build/flow/results/sky130hd/dietra_encoder/base/6_final.v"}]
set out    "build/logic"
file mkdir $out

yosys read_slang rtl/dietra_encoder.sv --top dietra_encoder
yosys proc
yosys splitnets
yosys rename dietra_encoder gold
yosys read_liberty -ignore_miss_func $lib
yosys read_verilog $routed
yosys rename dietra_encoder gate
yosys flatten gate
yosys proc
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
# every register and synchroniser flop paired by name
yosys select -assert-count 15 {equiv/t:$equiv} {%co1:+[Y]} {equiv/w:t_q*} %i
yosys select -assert-count 2 {equiv/t:$equiv} {%co1:+[Y]} {equiv/w:rst_sync*} %i
yosys async2sync
yosys equiv_simple -seq 2
yosys equiv_induct
yosys tee -o $out/equiv_routed.txt.tmp equiv_status -assert
