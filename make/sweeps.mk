# Input pair sizing and polarity sweeps

NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
SWEEPS = $(BUILD)/sweeps
SWEEPS_LIB = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

# corners as model section, temperature and supply
SWEEPS_CORNER_tt = tt 27 1.8
SWEEPS_CORNER_slow = ss -20 1.62
SWEEPS_CORNER_polarity = tt 27 1.8

.PHONY: sizing polarity
.PRECIOUS: $(SWEEPS)/%/corner.spice $(SWEEPS)/%/.spiceinit

sizing: doc/plots/sizing.png

polarity: doc/plots/polarity.png

$(SWEEPS)/%/corner.spice: make/sweeps.mk
	mkdir -p $(@D)
	printf '.lib %s %s\n.temp %s\n.param celsius=%s supply=%s\n' $(SWEEPS_LIB) \
	  $(word 1,$(SWEEPS_CORNER_$*)) $(word 2,$(SWEEPS_CORNER_$*)) \
	  $(word 2,$(SWEEPS_CORNER_$*)) $(word 3,$(SWEEPS_CORNER_$*)) > $@

$(SWEEPS)/%/.spiceinit: make/sweeps.mk
	mkdir -p $(@D)
	printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > $@

# ngspice exits 0 after most deck errors, so the log is searched and a partial table removed.
$(SWEEPS)/%/sizing.csv: sweeps/sizing.sp $(SWEEPS)/%/corner.spice $(SWEEPS)/%/.spiceinit
	cd $(@D) && $(NGSPICE) -b -D corner=$* $(CURDIR)/sweeps/sizing.sp > sizing.log 2>&1 \
	  && ! grep -qi 'error' sizing.log || { rm -f $(abspath $(@D))/sizing.csv $(abspath $(@D))/mirror.csv; exit 1; }

$(SWEEPS)/polarity/polarity.csv: sweeps/polarity.sp $(SWEEPS)/polarity/corner.spice $(SWEEPS)/polarity/.spiceinit
	cd $(@D) && $(NGSPICE) -b $(CURDIR)/sweeps/polarity.sp > polarity.log 2>&1 \
	  && ! grep -qi 'error' polarity.log || { rm -f $(abspath $(@D))/polarity.csv $(abspath $(@D))/polarity_summary.csv; exit 1; }

doc/plots/sizing.png: sweeps/plot.py $(SWEEPS)/tt/sizing.csv $(SWEEPS)/slow/sizing.csv
	mkdir -p $(@D)
	$(PYTHON) sweeps/plot.py sizing $@ $(SWEEPS)/tt/sizing.csv $(SWEEPS)/slow/sizing.csv

doc/plots/polarity.png: sweeps/plot.py $(SWEEPS)/polarity/polarity.csv
	mkdir -p $(@D)
	$(PYTHON) sweeps/plot.py polarity $@ $(SWEEPS)/polarity/polarity.csv $(SWEEPS)/polarity/polarity_summary.csv
