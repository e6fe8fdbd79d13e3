# Miller capacitor sweep at the fast corner, on schematic copies of circuits/ with the capacitor redrawn

MILLER = $(BUILD)/sweeps/miller
MILLER_PF = 3 4 5 6 7 7.73 8 10
MILLER_BENCHES = read noise loop wake
MILLER_JOBS ?= 3
MILLER_LOGS = $(foreach value,$(MILLER_PF),$(MILLER)/c$(subst .,p,$(value))/signoff.log)
MILLER_INPUTS = sweeps/miller.py sweeps/miller.toml signoff/preamp.limits.toml $(wildcard circuits/*.spice) \
  $(addprefix benches/,$(addsuffix .sp,$(MILLER_BENCHES))) benches/amplify_channel.cir benches/measure.py

.PHONY: miller

# The wake bench reads the routed sequencer, so make flow must have run.
miller:
	@test -f $(BUILD)/flow/wake_sequencer.spice \
	  || { echo "miller: no $(BUILD)/flow/wake_sequencer.spice, run make flow"; exit 1; }
	$(MAKE) --no-print-directory -j $(MILLER_JOBS) doc/plots/miller.png
	@cat $(MILLER)/miller.txt

# signoff sim exits 1 when a point misses a row, which is a result here. The check that follows fails on a
# bench that gave no figures and on a deck that holds any Miller capacitor other than the copy's.
$(MILLER)/%/signoff.log: $(MILLER_INPUTS)
	$(PYTHON) sweeps/miller.py copy circuits $(@D)/circuits $(subst p,.,$(patsubst c%,%,$*))
	status=0; $(SIGNOFF) sim sweeps/miller.toml $(MILLER_BENCHES) --corner fast --schematic \
	  -D circuits=$(@D)/circuits --out $(@D)/signoff -j 1 > $@ 2>&1 || status=$$?; \
	if [ $$status -gt 1 ]; then tail -20 $@; rm -f $@; exit 1; fi
	$(PYTHON) sweeps/miller.py check $(@D) $(subst p,.,$(patsubst c%,%,$*)) > /dev/null || { rm -f $@; exit 1; }

$(MILLER)/miller.csv: $(MILLER_LOGS)
	$(PYTHON) sweeps/miller.py collect $@ $(MILLER) $(MILLER_PF) > $(MILLER)/miller.txt

doc/plots/miller.png: sweeps/plot.py $(MILLER)/miller.csv
	mkdir -p $(@D)
	$(PYTHON) sweeps/plot.py miller $@ $(MILLER)/miller.csv
