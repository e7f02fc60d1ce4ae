# DIETRA drawn layout (Magic scripts) and its pictures.
# Included by the top Makefile; run from the repository root.
#   make layout       build/layout/dietra_core.gds: the comparator array (layout/dietra_array.tcl),
#                     the input mirror, the gain stage and the pedestal mirror (layout/dietra_input.tcl,
#                     dietra_gain.tcl, dietra_pedestal.tcl) and the core around them (layout/dietra_core.tcl),
#                     all in build/layout (the .mag cells and each cell's GDS)
#   make layout-png   doc/dietra_array_layout.png and doc/dietra_core_layout.png, drawn by KLayout
# The GDS is never committed; each script holds every size in its table.

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# one Magic script in build/layout: $(1) the script's cell; the log is build/layout/$(1).log
define run_magic
	@cd $(LAYOUT_DIR) && PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/$(1).tcl > $(1).log 2>&1 < /dev/null; \
	  rc=$$?; grep -E '^($(1):|unit map|unit pitch|copy rows|centroid|pins:)' $(1).log; \
	  if [ $$rc -ne 0 ] || [ ! -s $(1).gds ] || grep -q '^Error' $(1).log; then \
	    tail -20 $(1).log; echo "layout: magic failed on layout/$(1).tcl, see $(LAYOUT_DIR)/$(1).log"; rm -f $(1).gds; exit 1; fi
endef

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/dietra_core.gds

$(LAYOUT_DIR)/dietra_array.gds: layout/dietra_array.tcl layout/magic_procs.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/*.gds
	$(call run_magic,dietra_array)

# the leaf cells and the core, in one folder with the array's cells (the core loads them all)
$(LAYOUT_DIR)/dietra_core.gds: $(LAYOUT_DIR)/dietra_array.gds layout/dietra_input.tcl layout/dietra_gain.tcl \
    layout/dietra_pedestal.tcl layout/dietra_core.tcl layout/magic_procs.tcl mk/layout.mk
	@rm -f $@
	$(call run_magic,dietra_input)
	$(call run_magic,dietra_gain)
	$(call run_magic,dietra_pedestal)
	$(call run_magic,dietra_core)

layout-png: doc/dietra_array_layout.png doc/dietra_core_layout.png

doc/dietra_array_layout.png: $(LAYOUT_DIR)/dietra_array.gds layout/png.py
	@mkdir -p doc
	$(PYTHON_EXE) layout/png.py $< $@

doc/dietra_core_layout.png: $(LAYOUT_DIR)/dietra_core.gds layout/png.py
	@mkdir -p doc
	$(PYTHON_EXE) layout/png.py $< $@
