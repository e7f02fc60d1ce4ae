# DIETRA full-linearity record from the real-number model (make linearity), outside CI.
# Included by the top Makefile; run from the repository root.
#   make linearity   at each corner (tt, ss_cold, ff_hot) and I_REF (5u, 20u): the model
#                    bench's block runs (bench model_blocks: gain stages, then the input block
#                    into the extracted array) once without mismatch and over LIN_SAMPLES
#                    fixed-seed mismatch samples; then scripts/linearity.py draws LIN_DRAWS
#                    parameter sets from those spreads (seed LIN_SEED) and runs the model on
#                    a dense ramp in Icarus for each. Writes doc/linearity.md and
#                    doc/linearity.png (generated, committed with this makefile and the script).
# Every run's log stays in build/linearity/; a failed run stops the target.
LIN_CONFIG ?= signoff/dietra.toml
LIN_SAMPLES ?= 8
LIN_DRAWS ?= 200
LIN_SEED ?= 1
LIN_JOBS ?= 3
LIN_DIR := build/linearity
LIN_CORNERS := tt ss_cold ff_hot
LIN_IREFS := 5u 20u

.PHONY: linearity linearity-runs
linearity: linearity-runs
	python3 scripts/linearity.py $(LIN_DIR) doc/linearity.md doc/linearity.png \
	  --draws $(LIN_DRAWS) --seed $(LIN_SEED) --jobs $(LIN_JOBS)

linearity-runs: netlists
	@mkdir -p $(LIN_DIR)
	@for c in $(LIN_CORNERS); do for i in $(LIN_IREFS); do \
	  d=$(LIN_DIR)/$${c}_$$i; mkdir -p $$d; \
	  echo "== model_blocks $$c $$i: nominal and $(LIN_SAMPLES) samples"; \
	  signoff sim $(LIN_CONFIG) model_blocks --corner $$c --at iref=$$i --samples 0 -j 1 \
	    --out $$d/nom > $$d/nom.log 2>&1 || { cat $$d/nom.log; exit 1; }; \
	  signoff sim $(LIN_CONFIG) model_blocks --corner $$c --at iref=$$i --samples $(LIN_SAMPLES) \
	    -j $(LIN_JOBS) --out $$d/mc > $$d/mc.log 2>&1 || { cat $$d/mc.log; exit 1; }; \
	done; done
