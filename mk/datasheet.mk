# DIETRA datasheet: doc/datasheet.md (generated, committed with its generator
# scripts/datasheet.py) from the outputs of a whole sign-off run, and its plots.
# Included by the top Makefile; run from the repository root. Not run by CI.
#   make datasheet         doc/datasheet.md from SPEC, ARRAY_SPEC and CORE_SPEC (spec/ of a
#                          whole `signoff run` of signoff/dietra.toml, signoff/dietra_array.toml
#                          and signoff/dietra_core.toml, the core extracted with wire resistance:
#                          its rows, report and the ir bench's runs) and the wake runs in WAKE;
#                          RUN_COMMIT and RUN_DATE name the run; IR is doc/ir.md (`make ir`, the
#                          thresholds on the resistive and C-only extractions), required;
#                          the keeper and fall runs (no row) from KEEPER and FALL, all six of
#                          each (tt, ss_cold, ff_hot x 5, 20 uA), made by the Makefile's
#                          `make keeper` and `make fall`; each section dates its runs itself;
#                          the layout pictures doc/dietra_{array,core}_layout.png (make
#                          layout-png) go in when they are there
#   make datasheet-wake    the wake bench (no row) at tt, ss_cold, ff_hot, 5 and 20 uA, one run
#                          at a time, into WAKE
#   make datasheet-plots   doc/datasheet_*.png: reruns the step deck of SPEC at tt, 20 uA with a
#                          wrdata, then draws (installs matplotlib with pip if it is missing)
# For instance: make datasheet SPEC=/path/build/signoff/dietra/spec \
#   ARRAY_SPEC=/path/build/signoff/dietra_array/spec CORE_SPEC=/path/build/signoff/dietra_core/spec \
#   RUN_COMMIT=09d1b0c RUN_DATE=2026-12-24

SPEC ?= build/signoff/dietra/spec
ARRAY_SPEC ?= build/signoff/dietra_array/spec
CORE_SPEC ?= build/signoff/dietra_core/spec
IR ?= doc/ir.md
WAKE ?= build/datasheet/wake
KEEPER ?= build/keeper
FALL ?= build/fall
DATASHEET_DIR := build/datasheet
WAKE_CORNERS := tt ss_cold ff_hot
WAKE_IREFS := 5u 20u
# The run's files do not name their commit or date: the defaults are this tree's commit and
# the day table.md was written; give them when the run is another.
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_DATE ?= $(shell date -u -r $(SPEC)/table.md +%Y-%m-%d 2>/dev/null || echo unknown)

.PHONY: datasheet datasheet-wake datasheet-plots
datasheet:
	python3 scripts/datasheet.py --spec $(SPEC) --array-spec $(ARRAY_SPEC) --core-spec $(CORE_SPEC) \
	  --ir $(IR) --wake $(WAKE) --keeper $(KEEPER) --fall $(FALL) --commit "$(RUN_COMMIT)" \
	  --date "$(RUN_DATE)" --out doc/datasheet.md

datasheet-wake: netlists
	@mkdir -p $(WAKE)
	@for c in $(WAKE_CORNERS); do for i in $(WAKE_IREFS); do \
	  rm -rf $(WAKE)/wake_$${c}_$$i; \
	  signoff sim signoff/dietra.toml wake --corner $$c --at iref=$$i --samples 0 \
	    --out $(WAKE)/wake_$${c}_$$i > $(WAKE)/wake_$${c}_$$i.log 2>&1 || \
	    { tail -20 $(WAKE)/wake_$${c}_$$i.log; exit 1; }; \
	  grep -h '^wake_ns' $(WAKE)/wake_$${c}_$$i/spec/wake/*/run.log | sed "s/^/$$c $$i: /" || exit 1; \
	done; done

datasheet-plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --user matplotlib
	python3 scripts/datasheet_plots.py step-deck $(SPEC)/step/tt_iref_20u $(DATASHEET_DIR)/step
	cd $(DATASHEET_DIR)/step && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	python3 scripts/datasheet_plots.py draw --spec $(SPEC) --step $(DATASHEET_DIR)/step/step_wave.txt \
	  --plots doc --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"
