# DIETRA crossings (R15, R28): the shortest benches once at the corners of
# crossings/dietra_crossings.toml, outside CI: anode, first and step (the array extracted),
# the keeper bench (the comparator node's window K, VM, H against both cascodes' edges, the
# keepers' and clamps' currents at the trip; schematic, its ammeter copy) and the fall bench.
# Writes doc/crossings.md (generated, committed with its generator scripts/crossings_table.py).
#   make crossings
CROSS_CONFIG := crossings/dietra_crossings.toml
CROSS_CORNERS := ff_lowv_hot ss_lowv_hot ff_highv_cold tt_rc_high tt_rc_low
CROSS_DIR := build/crossings

.PHONY: crossings
crossings: netlists
	@mkdir -p $(CROSS_DIR)
	@for c in $(CROSS_CORNERS); do \
	  signoff sim $(CROSS_CONFIG) anode --corner $$c --at iref=20u --samples 0 --out $(CROSS_DIR)/anode_$$c > $(CROSS_DIR)/anode_$$c.log 2>&1 & \
	  for i in 5u 20u; do \
	    signoff sim $(CROSS_CONFIG) step --corner $$c --at iref=$$i --samples 0 --out $(CROSS_DIR)/step_$${c}_$$i > $(CROSS_DIR)/step_$${c}_$$i.log 2>&1 & \
	    signoff sim $(CROSS_CONFIG) first --corner $$c --at iref=$$i --samples 0 --out $(CROSS_DIR)/first_$${c}_$$i > $(CROSS_DIR)/first_$${c}_$$i.log 2>&1 & \
	    signoff sim $(CROSS_CONFIG) keeper --corner $$c --at iref=$$i --samples 0 --out $(CROSS_DIR)/keeper_$${c}_$$i > $(CROSS_DIR)/keeper_$${c}_$$i.log 2>&1 & \
	  done; \
	  signoff sim $(CROSS_CONFIG) fall --corner $$c --at iref=5u --samples 0 --out $(CROSS_DIR)/fall_$${c}_5u > $(CROSS_DIR)/fall_$${c}_5u.log 2>&1 & \
	  wait; \
	done
	python3 scripts/crossings_table.py $(CROSS_DIR) doc/crossings.md
