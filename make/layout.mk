# Layouts: one Magic script a cell on the kit's device generators, the macro from its drawn cells, and pictures

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR = $(BUILD)/layout
LAYOUT_LEAVES = $(patsubst layout/%.tcl,%,$(wildcard layout/preamp_*.tcl))
LAYOUT_GDS = $(foreach cell,$(LAYOUT_LEAVES),$(LAYOUT_DIR)/$(cell).gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic exits 0 after an error in the script, so the old GDS is removed first and the new one checked.
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

layout-png: doc/plots/preamp_core_layout.png

doc/plots/%_layout.png: $(LAYOUT_DIR)/%.gds scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $< $@
