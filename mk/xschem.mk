# DIETRA xschem leaf cells -> SPICE subcircuits.
# Included by the top Makefile; run from the repository root.
#   make xschem                        netlist every leaf into build/xschem/NAME.spice
#   make build/xschem/dietra_gain.spice  one leaf
# Each output is a plain ".subckt NAME PORTS ... .ends" in the port order of the
# architecture's port table; the recipe stops if the port line differs.
#
# xschem 3.4 writes the top cell's .subckt/.ends as comments (**.subckt) unless
# lvs_netlist is set, and lvs_netlist switches the kit devices to their
# lvs_format, which drops ad/as/pd/ps. So the normal spice netlist is taken and
# only those two comment marks and the final .end are edited.

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_DIR := build/xschem
XSCHEM_CELLS := dietra_input dietra_copy dietra_unit dietra_gain
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_DIR)/%.spice)

XSCHEM_PORTS_dietra_input := ANODE PB VGK VDD VSS
XSCHEM_PORTS_dietra_copy := D PB VDD
XSCHEM_PORTS_dietra_unit := D NB VSS
XSCHEM_PORTS_dietra_gain := IN OUT VDD VSS

# A fresh HOME with .xschem in it: xschem may exit 1 without ~/.xschem, and no
# user setting reaches the netlist.
$(XSCHEM_DIR)/%.spice: xschem/%.sch mk/xschem.mk
	@mkdir -p $(XSCHEM_DIR)
	@h=$$(mktemp -d) && mkdir -p $$h/.xschem && \
	HOME=$$h PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory' -o $(XSCHEM_DIR) -N $*.xschem.spice $< \
	  > $(XSCHEM_DIR)/$*.log 2>&1; rc=$$?; rm -rf $$h; \
	if [ $$rc -ne 0 ]; then cat $(XSCHEM_DIR)/$*.log; echo "xschem failed on $< (exit $$rc)"; exit 1; fi
	@! grep -n 'IS MISSING' $(XSCHEM_DIR)/$*.xschem.spice || { echo "$<: symbol missing"; exit 1; }
	@sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' \
	  $(XSCHEM_DIR)/$*.xschem.spice > $@.tmp
	@test "$$(grep '^\.subckt ' $@.tmp)" = ".subckt $* $(XSCHEM_PORTS_$*)" || \
	  { echo "$@: port line is '$$(grep '^\.subckt ' $@.tmp)', want '.subckt $* $(XSCHEM_PORTS_$*)'"; rm -f $@.tmp; exit 1; }
	@grep -q '^\.ends$$' $@.tmp || { echo "$@: no .ends"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@echo "netlisted $< -> $@"

.PHONY: xschem
xschem: $(XSCHEM_NETLISTS)
