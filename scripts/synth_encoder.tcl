# Synthesis of the DIETRA encoder to sky130_fd_sc_hd (typical liberty).
# Run from the repository root:  TMPDIR=/tmp yosys -c scripts/synth_encoder.tcl
# Writes build/logic/dietra_encoder.json (mapped netlist, read by scripts/encoder_spice.py),
# build/logic/dietra_encoder_mapped.v, build/logic/synth_stat.txt, and proves the mapped
# netlist equal to the RTL (build/logic/equiv.txt; exits non-zero if not).

set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib  "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set out  "build/logic"
file mkdir $out

# Cells kept out: tie cells (constants go to VDD/VSS in the SPICE instead), low-power cells
# with extra supply pins, probes and the spare-cell macro.
set dont_use {
    sky130_fd_sc_hd__conb_*
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__probe*
    sky130_fd_sc_hd__macro_*
}
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

# Kit cells as blackboxes, so that check and write_json know their port directions.
yosys read_liberty -lib $lib
yosys read_slang rtl/dietra_encoder.sv --top dietra_encoder
yosys hierarchy -check -top dietra_encoder
yosys synth -top dietra_encoder -flatten
yosys dfflibmap -liberty $lib {*}$du_args
yosys abc -liberty $lib {*}$du_args
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/synth_stat.txt stat -liberty $lib
yosys write_json $out/dietra_encoder.json
yosys write_verilog -noattr $out/dietra_encoder_mapped.v

# Check: the mapped netlist (kit cells with their liberty functions) equals the RTL, every
# flop paired by name (scripts/equiv_proof.tcl; the routed netlist gets the same proof in
# flow/equiv_routed.tcl).
source scripts/equiv_proof.tcl
dietra_prove_equal $lib $out/dietra_encoder_mapped.v $out/equiv.txt
