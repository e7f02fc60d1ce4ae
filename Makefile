# DIETRA: 4-bit current-mode flash ADC on SKY130.
#   make          build every netlist from source, then run the whole circuit at the
#                 typical corner (function bench, I_REF 5 and 20 uA, both at once) and print
#                 a line as each run ends and its codes (about 15 minutes on 8 cores on the drawn core)
#   make netlists leaf netlists (xschem), the array and its layout, the encoder (Yosys -> kit
#                 cells, and the stock flow's routed netlist, which the benches simulate)
#   make test     what CI runs: the measurement tests, then `signoff run` whole on the three configurations
#   make signoff  `signoff run` on signoff/dietra.toml, dietra_array.toml and dietra_core.toml alone, at once
#   make layout, layout-png, crossings, keeper, fall, ir, anode-margins, linearity, flow, datasheet:
#                 see README.md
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

# The datasheet benches outside CI share one loop (keeper, fall, ir): $(call sim_runs,RUNS,OUT,
# FLAGS,FIGURES) starts `signoff sim` for every run in RUNS at once, one run a word
# CONFIG/BENCH/CORNER/IREF (CONFIG: the name under signoff/), each in OUT/CONFIG_BENCH_CORNER_IREF
# with its log beside it, waits for all, then prints a line a run with the figures whose names
# match the regular expression FIGURES (or where to look when there are none).
define sim_runs
	@mkdir -p $(2); for r in $(1); do set -- $$(echo $$r | tr / ' '); \
	  signoff sim signoff/$$1.toml $$2 --corner $$3 --at iref=$$4 --samples 0 $(3) \
	    --out $(2)/$$1_$$2_$$3_$$4 > $(2)/$$1_$$2_$$3_$$4.log 2>&1 & \
	done; wait; for r in $(1); do set -- $$(echo $$r | tr / ' '); \
	  d=$(2)/$$1_$$2_$$3_$$4/spec/$$2/$$3_iref_$$4; \
	  line=$$(cat $$d/run.log $$d/command.log 2>/dev/null | grep -hE '^($(4)) = |no figure is printed|not printed' | tr -s ' \n' ' '); \
	  echo "$$2 $$3 $$4 ($$1): $${line:-no figure: see $(2)/$$1_$$2_$$3_$$4.log}"; \
	done
endef
SIX_RUNS = $(foreach c,tt ss_cold ff_hot,$(foreach i,5u 20u,$(1)/$(c)/$(i)))

# Each keeper's and each high clamp's current at its trip, the bias levels and K, H against both
# cascodes' edges, at the three corners and both I_REF (schematic, no row).
.PHONY: keeper
keeper: netlists
	$(call sim_runs,$(call SIX_RUNS,dietra/keeper),build/keeper,,keeper_pct_max|clamp_lsb_max|xr_v|vk_v|vm_v|vh_v|k_min_v|h_max_v|sink_edge_v|copy_edge_v)

# Comparator 0's release on the fall 1 -> 0.25 LSB and Y[0]'s swing (R23), at the three corners
# and both I_REF, all six at once (no row: a datasheet bench, outside CI). On the extracted
# core; FALL_FLAGS=--schematic runs the schematic. One line a run.
FALL_FLAGS ?=
.PHONY: fall
fall: netlists
	$(call sim_runs,$(call SIX_RUNS,dietra/fall),build/fall,$(FALL_FLAGS),fall_ns|y0_swing_v)

# The 15 thresholds at 20 uA, tt on the core's resistive extraction and on its C-only one, by
# one DC sweep each (benches/ir_thresholds.py; both at once, R31): DNL and INL from each;
# scripts/ir_table.py writes doc/ir.md (generated, committed with it) from the two runs.
.PHONY: ir
ir: netlists
	$(call sim_runs,dietra_core/thresholds/tt/20u dietra/thresholds/tt/20u,build/ir,,t[0-9]+_lsb|dnl_lsb|inl_lsb|gain_pct)
	python3 scripts/ir_table.py build/ir/dietra_core_thresholds_tt_20u/spec/thresholds/tt_iref_20u/command.log \
	  build/ir/dietra_thresholds_tt_20u/spec/thresholds/tt_iref_20u/command.log doc/ir.md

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
	python3 tests/test_ir.py
	python3 tests/test_core_measures.py

# The three configurations at once (R24): the drawn array's and the core's runs fill the cores
# that the main configuration's last runs leave idle. Their logs are printed once all have ended.
# Cores for each (R33): one ngspice run on the drawn core holds about 1.75 GB (the kit's models
# and the extracted core), so the three together run at most 10 at once in the machine's 24 GB;
# with a signoff run on each configuration's default of all cores, the kernel killed function
# runs for memory (design note 52). The main configuration takes all 8 (its last runs, the
# mismatch samples of the staircase, then run 8 at once); the core's and the array's, one
# run at a time, end well before it.
SIGNOFF_J_MAIN ?= 8
SIGNOFF_J_CORE ?= 1
SIGNOFF_J_ARRAY ?= 1
signoff: netlists
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run -j $(SIGNOFF_J_ARRAY) signoff/dietra_array.toml > build/signoff_array.log 2>&1 & array=$$!; \
	signoff run -j $(SIGNOFF_J_CORE) signoff/dietra_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run -j $(SIGNOFF_J_MAIN) signoff/dietra.toml; main=$$?; \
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
