# DIETRA drawn comparator array (Magic script) and its picture.
# Included by the top Makefile; run from the repository root.
#   make layout       build/layout/dietra_array.gds (and the .mag cells) from layout/dietra_array.tcl
#   make layout-png   doc/dietra_array_layout.png, drawn by KLayout from that GDS
# The GDS is never committed; the script holds every size in its table.

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/dietra_array.gds

$(LAYOUT_DIR)/dietra_array.gds: layout/dietra_array.tcl layout/magic_procs.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/dietra_array.gds
	@cd $(LAYOUT_DIR) && PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/dietra_array.tcl > magic.log 2>&1 < /dev/null; \
	  rc=$$?; grep -E '^(unit map|dietra_array|unit pitch)' magic.log; \
	  if [ $$rc -ne 0 ] || [ ! -s dietra_array.gds ] || grep -q '^Error' magic.log; then \
	    tail -20 magic.log; echo "layout: magic failed, see $(LAYOUT_DIR)/magic.log"; rm -f dietra_array.gds; exit 1; fi

layout-png: doc/dietra_array_layout.png

doc/dietra_array_layout.png: $(LAYOUT_DIR)/dietra_array.gds layout/png.py
	@mkdir -p doc
	$(PYTHON_EXE) layout/png.py $< $@
