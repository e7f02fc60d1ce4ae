# DIETRA: 4-bit current-mode flash ADC on SKY130.
#   make          build every netlist from source, then run the whole circuit at the
#                 typical corner (function bench, I_REF 5 and 20 uA, both at once) and print
#                 a line as each run ends and its codes (about 8 minutes on 8 cores)
#   make netlists leaf netlists (xschem), the array and its layout, the encoder (Yosys -> kit
#                 cells, and the stock flow's routed netlist, which the benches simulate)
#   make test     what CI runs: the measurement tests, then `signoff run` whole on the three configurations
#   make signoff  `signoff run` on signoff/dietra.toml, dietra_array.toml and dietra_core.toml alone, at once
#   make layout, layout-png, crossings, keeper, fall, anode-margins, linearity, flow, datasheet: see README.md
# Run from the repository root. Everything generated goes under build/.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# The included makefiles define targets of their own: the main job stays the default goal.
.DEFAULT_GOAL := all

include mk/xschem.mk
include mk/encoder.mk
include mk/crossings.mk
include mk/layout.mk
include mk/datasheet.mk
include flow/flow.mk
include mk/linearity.mk

.PHONY: all netlists typical test signoff unit-tests clean
all: typical

# The encoder twice: Yosys's netlist (proven equal to the RTL; the reset test's gate view) and
# the flow's routed netlist, whose SPICE the transistor benches simulate.
netlists: xschem build/logic/dietra_encoder.json build/logic/dietra_encoder_routed.spice array-check build/bench/dietra_core_keepers.spice layout

# Bench-only copy of the core with an ammeter in each keeper's and each high clamp's drain
# (keeper bench, R18, R28).
build/bench/dietra_core_keepers.spice: cells/dietra_core.spice cells/dietra_array.spice scripts/probe_keepers.py xschem
	python3 scripts/probe_keepers.py $@

# Each keeper's and each high clamp's current at its trip, the bias levels and K, H against both
# cascodes' edges, at the three corners and both I_REF (schematic, no row).
.PHONY: keeper
keeper: netlists
	@for c in tt ss_cold ff_hot; do for i in 5u 20u; do \
	  signoff sim signoff/dietra.toml keeper --corner $$c --at iref=$$i --samples 0 --out build/keeper/$${c}_$$i > build/keeper_$${c}_$$i.log 2>&1 & \
	done; done; wait; for c in tt ss_cold ff_hot; do for i in 5u 20u; do \
	  log=build/keeper/$${c}_$$i/spec/keeper/$${c}_iref_$$i/run.log; echo "== keeper $$c $$i"; \
	  grep -hE '^(keeper_pct_max|clamp_lsb_max|xr_v|vk_v|vm_v|vh_v|k_min_v|h_max_v|sink_edge_v|copy_edge_v) = |no figure is printed|not printed' $$log \
	    || echo "no figure: see build/keeper_$${c}_$$i.log"; \
	done; done

# Comparator 0's release on the fall 1 -> 0.25 LSB and Y[0]'s swing (R23), at the three corners
# and both I_REF, all six at once (no row: a datasheet bench, outside CI). On the extracted
# array; FALL_FLAGS=--schematic runs the schematic. One line a run.
FALL_FLAGS ?=
.PHONY: fall
fall: netlists
	@for c in tt ss_cold ff_hot; do for i in 5u 20u; do \
	  signoff sim signoff/dietra.toml fall --corner $$c --at iref=$$i --samples 0 $(FALL_FLAGS) --out build/fall/$${c}_$$i > build/fall_$${c}_$$i.log 2>&1 & \
	done; done; wait; for c in tt ss_cold ff_hot; do for i in 5u 20u; do \
	  log=build/fall/$${c}_$$i/spec/fall/$${c}_iref_$$i/run.log; \
	  line=$$(grep -hE '^(fall_ns|y0_swing_v) = |no figure is printed|not printed' $$log 2>/dev/null | tr -s ' \n' ' '); \
	  echo "fall $$c $$i: $${line:-no figure: see build/fall_$${c}_$$i.log}"; \
	done; done

# The input mirror's Vdsat margins at full scale (R7) on the schematic: @m probes need the
# schematic's device names (R32). ss_cold and ss / 1.62 V / 125 C are the binding corners; this
# runs the three corners of signoff/dietra.toml at I_REF 20 uA (no row).
.PHONY: anode-margins
anode-margins: netlists
	@for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/dietra.toml anode_margins --schematic --corner $$c --at iref=20u --samples 0 \
	    --out build/anode_margins/$$c > build/anode_margins_$$c.log 2>&1 || { cat build/anode_margins_$$c.log; exit 1; }; \
	  grep -h "^anode_margins" build/anode_margins_$$c.log; \
	done

# The array's netlist is committed with its generator; this fails if they differ.
.PHONY: array-check
array-check:
	@python3 scripts/gen_array.py build/dietra_array.check.spice
	@cmp -s build/dietra_array.check.spice cells/dietra_array.spice || \
	  { echo "cells/dietra_array.spice differs from scripts/gen_array.py's output: run python3 scripts/gen_array.py"; exit 1; }

# The main job (R25): the whole circuit converts a staircase up and down at the typical corner,
# I_REF 5 and 20 uA at once; a line as each run ends and each level's code (scripts/typical.sh).
typical: netlists
	@scripts/typical.sh build/typical

unit-tests: netlists
	python3 tests/run_tests.py
	python3 tests/test_datasheet.py
	python3 flow/test_report.py
	python3 tests/encoder/test_benches.py
	python3 tests/test_model.py
	python3 tests/test_run_times.py

# The three configurations at once (R24): the drawn array's and the core's runs fill the cores
# that the main configuration's last runs leave idle. Their logs are printed once all have ended.
signoff: netlists
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run signoff/dietra_array.toml > build/signoff_array.log 2>&1 & array=$$!; \
	signoff run signoff/dietra_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/dietra.toml; main=$$?; \
	echo "== signoff run signoff/dietra.toml took $$(( $$(date +%s) - start )) s"; \
	wait $$array; arr=$$?; wait $$core; cor=$$?; \
	echo "== signoff run signoff/dietra_array.toml and signoff/dietra_core.toml (run beside it; all ended after $$(( $$(date +%s) - start )) s)"; \
	cat build/signoff_array.log build/signoff_core.log; \
	[ $$main -eq 0 ] && [ $$arr -eq 0 ] && [ $$cor -eq 0 ]

test: unit-tests signoff
	@echo "== signoff/pending (open items, printed by CI)"
	@cat signoff/pending

clean:
	rm -rf build
