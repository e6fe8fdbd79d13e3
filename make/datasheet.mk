# Datasheet: its tables from the last sign-off, and its curves

DATASHEET = doc/datasheet.md
DATASHEET_OUT ?= $(DATASHEET)
DATASHEET_TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
DATASHEET_RUNS = $(BUILD)/signoff/preamp.sim.read+noise/spec

.PHONY: datasheet datasheet-plots pin-resistance

# The tables come from build/signoff, so make signoff runs first.
datasheet: pin-resistance
	$(PYTHON) scripts/datasheet.py $(DATASHEET) --runs $(BUILD)/signoff --lef $(BUILD)/layout/colpreamp.lef \
	  --tech-lef $(DATASHEET_TECH_LEF) --output $(DATASHEET_OUT) --row-folder $(BUILD)/row_drop \
	  --pin-resistance $(PIN_RESISTANCE)

datasheet-plots: build
	$(SIGNOFF) sim signoff/preamp.toml read noise --corner tt,slow,fast
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) --read doc/plots/read_step.png \
	  --noise doc/plots/noise_spectrum.png

# Resistance inside one column from each bottom pin to the devices it feeds, by Magic's resistance extraction
PIN_RESISTANCE = $(BUILD)/pin_resistance/figures.txt

pin-resistance:
	@mkdir -p $(dir $(PIN_RESISTANCE))
	$(PYTHON) scripts/pin_resistance.py --gds $(BUILD)/layout/colpreamp.gds --folder $(BUILD)/pin_resistance \
	  > $(PIN_RESISTANCE).part
	mv $(PIN_RESISTANCE).part $(PIN_RESISTANCE)
	@cat $(PIN_RESISTANCE)
