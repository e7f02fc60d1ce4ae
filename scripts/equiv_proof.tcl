# DIETRA encoder: the equivalence proof of a kit-cell netlist against the RTL, shared by
# scripts/synth_encoder.tcl (Yosys's netlist) and flow/equiv_routed.tcl (the flow's routed
# netlist). Sourced inside yosys -c; run from the repository root.
#
# The netlist is read with the kit's Liberty functions, so every kit cell becomes its logic
# (buffers are wires, a tie cell its constant). Both sides' vectors are split into scalars
# (t_q[3], rst_sync[0]), and the proof asserts that every flop of the register (15) and of
# the reset synchroniser (2) is paired by name before it runs: an unpaired flop would leave
# the proof to the outputs alone. Then equiv_simple over two clocks and equiv_induct; the
# status is written to RESULT, and yosys exits non-zero if anything is unproven.

proc dietra_prove_equal {lib netlist result} {
    yosys design -reset
    yosys read_slang rtl/dietra_encoder.sv --top dietra_encoder
    yosys proc
    yosys splitnets
    yosys rename dietra_encoder gold
    yosys read_liberty -ignore_miss_func $lib
    yosys read_verilog $netlist
    yosys rename dietra_encoder gate
    yosys flatten gate
    yosys proc
    yosys splitnets gate
    yosys equiv_make gold gate equiv
    yosys hierarchy -top equiv
    yosys select -assert-count 15 {equiv/t:$equiv} {%co1:+[Y]} {equiv/w:t_q*} %i
    yosys select -assert-count 2 {equiv/t:$equiv} {%co1:+[Y]} {equiv/w:rst_sync*} %i
    yosys async2sync
    yosys equiv_simple -seq 2
    yosys equiv_induct
    yosys tee -o $result equiv_status -assert
}
