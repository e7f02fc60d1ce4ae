# DIETRA encoder through the kit's stock OpenROAD flow; included by the top Makefile,
# run from the repository root. Not part of the default build.
#   make flow         flow/run.sh: one clean ORFS run in build/flow/, then its figures
#   make flow-spice   SPICE of the routed netlist (kit cells, ports and supplies mapped by
#                     name as in scripts/encoder_spice.py): build/logic/dietra_encoder_routed.spice
#                     The file's header still names the synthesis rule; its source is
#                     build/flow/.../6_final.v, read into Yosys JSON by the rule below
#                     (flow/open_outputs.py gives the clock tree's dummy loads an output net).

PDK_ROOT ?= /opt/pdk
FLOW_RESULTS := build/flow/results/sky130hd/dietra_encoder/base
FLOW_TT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow flow-spice
flow:
	flow/run.sh

$(FLOW_RESULTS)/6_final.v: rtl/dietra_encoder.sv flow/config.mk flow/dietra_encoder.sdc flow/corner_report.tcl flow/run.sh
	flow/run.sh

build/logic/dietra_encoder_routed.json: $(FLOW_RESULTS)/6_final.v flow/open_outputs.py
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(FLOW_TT_LIB); read_verilog $<; hierarchy -check -top dietra_encoder; write_json $@.tmp"
	python3 flow/open_outputs.py $@.tmp $@

build/logic/dietra_encoder_routed.spice: build/logic/dietra_encoder_routed.json scripts/encoder_spice.py
	python3 scripts/encoder_spice.py $< $(FLOW_KIT_SPICE) rtl/dietra_encoder.sv $@

flow-spice: build/logic/dietra_encoder_routed.spice
