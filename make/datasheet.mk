# Curves of the datasheet: the read step and the noise spectrum at each corner, on the extracted core

DATASHEET_RUNS = $(BUILD)/signoff/preamp.sim.read+noise/spec

.PHONY: datasheet-plots
datasheet-plots: build
	$(SIGNOFF) sim signoff/preamp.toml read noise --corner tt,slow,fast
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) --read doc/plots/read_step.png \
	  --noise doc/plots/noise_spectrum.png
