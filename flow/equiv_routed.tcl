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
# The proof itself is scripts/equiv_proof.tcl, the same as for Yosys's netlist:
# equiv_simple over two clocks, then equiv_induct.

set pdk    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib    "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set routed [expr {[info exists ::env(ROUTED_V)] ? $::env(ROUTED_V) : "build/flow/results/sky130hd/dietra_encoder/base/6_final.v"}]
set out    "build/logic"
file mkdir $out

source scripts/equiv_proof.tcl
dietra_prove_equal $lib $routed $out/equiv_routed.txt.tmp
