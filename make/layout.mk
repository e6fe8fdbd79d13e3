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
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

layout-png: $(foreach cell,$(LAYOUT_LEAVES) colpreamp colpreamp_array4,doc/plots/$(cell)_layout.png)

doc/plots/%_layout.png: $(LAYOUT_DIR)/%.gds scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# The macro places the drawn leaves from their GDS. One run writes the macro and its LEF, a second one a short
# array of abutted columns, since Magic writes only its first GDS of a session whole.
MACRO_VIEWS = $(LAYOUT_DIR)/colpreamp.gds $(LAYOUT_DIR)/colpreamp.lef $(LAYOUT_DIR)/colpreamp_array4.gds

layout: $(MACRO_VIEWS)

$(MACRO_VIEWS) &: layout/colpreamp.tcl layout/paint.tcl $(LAYOUT_GDS)
	rm -f $(MACRO_VIEWS)
	for view in macro array; do \
	  LAYOUT_DIR=$(LAYOUT_DIR) LAYOUT_VIEW=$$view $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
	    < /dev/null > $(LAYOUT_DIR)/colpreamp_$$view.log 2>&1; \
	done
	@for view in $(MACRO_VIEWS); do test -s $$view || { tail -20 $(LAYOUT_DIR)/colpreamp_*.log; exit 1; }; done
