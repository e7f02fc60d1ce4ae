# DIETRA encoder: RTL -> Yosys (sky130_fd_sc_hd, typical liberty) -> SPICE of kit cells.
# Included by the top Makefile; run from the repository root.
#   make build/logic/dietra_encoder.spice   synthesise, prove equal to the RTL, write SPICE
#                                           (the JSON is removed when the proof fails, the
#                                           script having written it before the proof)
#   make encoder_tt                         plain ngspice bench at tt, 1.8 V, on the routed
#                                           netlist (flow/flow.mk), as cells/dietra.spice

PDK_ROOT ?= /opt/pdk
ENC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ENC_DIR := build/logic

$(ENC_DIR)/dietra_encoder.json: rtl/dietra_encoder.sv scripts/synth_encoder.tcl scripts/equiv_proof.tcl
	@mkdir -p $(ENC_DIR)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(ENC_DIR)/yosys.log -c scripts/synth_encoder.tcl \
	  || { rm -f $@; exit 1; }

$(ENC_DIR)/dietra_encoder.spice: $(ENC_DIR)/dietra_encoder.json scripts/encoder_spice.py
	python3 scripts/encoder_spice.py $< $(ENC_KIT_SPICE) rtl/dietra_encoder.sv $@

.PHONY: encoder encoder_tt
encoder: $(ENC_DIR)/dietra_encoder.spice

encoder_tt: $(ENC_DIR)/dietra_encoder_routed.spice benches/encoder_tt.spice
	ngspice -b benches/encoder_tt.spice > $(ENC_DIR)/encoder_tt.log 2>&1
	@grep -E '^(cycle|[a-z_]+ = )' $(ENC_DIR)/encoder_tt.log
	@grep -q '^code_errors = 0$$' $(ENC_DIR)/encoder_tt.log
	@awk '/^reset_code_max_v = / { found = 1; if ($$3 > 0.18) { print "encoder_tt: CODE at " $$3 " V in reset"; exit 1 } } END { if (!found) exit 1 }' $(ENC_DIR)/encoder_tt.log
