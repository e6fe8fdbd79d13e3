# Core layout: one Magic script on the kit's device generators, and its picture

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR = $(BUILD)/layout
LAYOUT_GDS = $(LAYOUT_DIR)/preamp_core.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic exits 0 after an error in the script, so the old GDS is removed first and the new one checked.
$(LAYOUT_GDS): layout/preamp_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/preamp_core.tcl \
	  < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }

layout-png: doc/plots/preamp_core_layout.png

doc/plots/preamp_core_layout.png: $(LAYOUT_GDS) scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $< $@
