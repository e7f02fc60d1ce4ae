# DIETRA encoder through the kit's stock OpenROAD flow; included by the top Makefile,
# run from the repository root.
#   make flow         flow/run.sh: one clean ORFS run in build/flow/, then its figures
#   make flow-spice   SPICE of the routed netlist, the encoder that the transistor benches
#                     simulate (cells/dietra.spice): build/logic/dietra_encoder_routed.spice.
#                     Its source is build/flow/.../6_final.v (the flow runs first if that is
#                     older than the RTL or the flow's files); on the way the routed netlist is
#                     proven equal to the RTL (flow/equiv_routed.tcl, every flop of the
#                     register and the synchroniser paired; build/logic/equiv_routed.txt), and
#                     the rule fails if it is not. Then it is read into Yosys JSON
#                     (flow/open_outputs.py gives the clock tree's dummy loads an output net)
#                     and written as kit cells (scripts/encoder_spice.py, ports and supplies
#                     mapped by name; physical-only cells left out, counted from 6_final.def).
# `make netlists` builds build/logic/dietra_encoder_routed.spice, so it runs the flow.

PDK_ROOT ?= /opt/pdk
FLOW_RESULTS := build/flow/results/sky130hd/dietra_encoder/base
FLOW_TT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow flow-spice
flow:
	flow/run.sh

$(FLOW_RESULTS)/6_final.v: rtl/dietra_encoder.sv flow/config.mk flow/dietra_encoder.sdc flow/corner_report.tcl flow/run.sh
	flow/run.sh

# The routed netlist equals the RTL, or nothing is written (a failed proof leaves no file).
build/logic/equiv_routed.txt: $(FLOW_RESULTS)/6_final.v rtl/dietra_encoder.sv flow/equiv_routed.tcl scripts/equiv_proof.tcl
	@mkdir -p build/logic
	rm -f $@ build/logic/equiv_routed.txt.tmp
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) ROUTED_V=$< yosys -q -l build/logic/equiv_routed.log -c flow/equiv_routed.tcl
	mv build/logic/equiv_routed.txt.tmp $@
	@tail -n 1 $@

build/logic/dietra_encoder_routed.json: $(FLOW_RESULTS)/6_final.v flow/open_outputs.py build/logic/equiv_routed.txt
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(FLOW_TT_LIB); read_verilog $<; hierarchy -check -top dietra_encoder; write_json $@.tmp"
	python3 flow/open_outputs.py $@.tmp $@

# 6_final.def comes from the same run as 6_final.v (written just before it).
build/logic/dietra_encoder_routed.spice: build/logic/dietra_encoder_routed.json scripts/encoder_spice.py
	python3 scripts/encoder_spice.py $< $(FLOW_KIT_SPICE) rtl/dietra_encoder.sv $@ $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def

flow-spice: build/logic/dietra_encoder_routed.spice
