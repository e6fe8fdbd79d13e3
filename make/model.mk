# Long runs of the channel model in Icarus: noise histogram and gain linearity at each corner and gain mode

IVERILOG ?= iverilog
VVP ?= vvp
MODEL_BUILD = $(BUILD)/model
MODEL_CORNERS = tt slow fast
MODEL_GAINS = 8 2
MODEL_SOURCE = model/colpreamp_model.sv
MODEL_RECORD = doc/model_runs.md
MODEL_PLOTS = doc/plots

# bench supply of each corner, and the reference
MODEL_VDD_tt = 1.8
MODEL_VDD_slow = 1.62
MODEL_VDD_fast = 1.98
MODEL_VREF = 0.45

# Fixed seeds, so that a rerun with the same parameters gives the same figures
MODEL_SEED_tt = 11
MODEL_SEED_slow = 12
MODEL_SEED_fast = 13

# 4 ms resolves 1 kHz with four bins below it, and takes about four minutes a run
MODEL_NOISE_MS = 4
MODEL_NOISE_FALL = 0.1

# A run is CORNER/gainGAIN: its corner, and the gain selects of its mode as the benches drive them
MODEL_RUN_NAMES = $(foreach gain,$(MODEL_GAINS),$(foreach corner,$(MODEL_CORNERS),$(corner)/gain$(gain)))
model_corner = $(firstword $(subst /, ,$1))
model_selects = +g4=$(if $(filter 4 2,$(patsubst gain%,%,$(notdir $1))),1,0) \
  +g2=$(if $(filter 2,$(patsubst gain%,%,$(notdir $1))),1,0)

.PHONY: model-noise model-linearity
.PRECIOUS: $(MODEL_BUILD)/%_tb.vvp $(MODEL_BUILD)/linearity/%/falls.txt

model-noise: $(foreach run,$(MODEL_RUN_NAMES),$(MODEL_BUILD)/noise/$(run)/samples.txt)
	$(PYTHON) model/model_runs.py noise $(MODEL_CORNERS) --gains $(MODEL_GAINS) --runs $(MODEL_BUILD)/noise \
	  --params model/params --doc $(MODEL_RECORD) --plots $(MODEL_PLOTS)

model-linearity: $(foreach run,$(MODEL_RUN_NAMES),$(MODEL_BUILD)/linearity/$(run)/samples.txt)
	$(PYTHON) model/model_runs.py linearity $(MODEL_CORNERS) --gains $(MODEL_GAINS) --runs $(MODEL_BUILD)/linearity \
	  --params model/params --doc $(MODEL_RECORD) --plots $(MODEL_PLOTS)

# each run also rests on its corner's parameter file
$(foreach run,$(MODEL_RUN_NAMES),$(eval $(MODEL_BUILD)/noise/$(run)/samples.txt \
  $(MODEL_BUILD)/linearity/$(run)/falls.txt $(MODEL_BUILD)/linearity/$(run)/samples.txt: \
  model/params/$(call model_corner,$(run)).txt))

$(MODEL_BUILD)/%_tb.vvp: model/%_tb.sv $(MODEL_SOURCE)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(MODEL_SOURCE) $<

# A run writes to a partial file first, so that a failed or stopped run leaves no samples behind.
$(MODEL_BUILD)/noise/%/samples.txt: $(MODEL_BUILD)/model_noise_tb.vvp make/model.mk
	@mkdir -p $(@D)
	@start=$$(date +%s.%N); \
	$(VVP) -n $< +colpreamp_params=model/params/$(call model_corner,$*).txt \
	  +noise_seed=$(MODEL_SEED_$(call model_corner,$*)) +vdd=$(MODEL_VDD_$(call model_corner,$*)) \
	  +vref=$(MODEL_VREF) $(call model_selects,$*) +record_ms=$(MODEL_NOISE_MS) +fall=$(MODEL_NOISE_FALL) \
	  +out=$@.part > $(@D)/vvp.log 2>&1 || { tail -5 $(@D)/vvp.log; exit 1; }; \
	printf 'seed %s\nseconds %s\n' $(MODEL_SEED_$(call model_corner,$*)) $$(awk -v start=$$start \
	  -v end=$$(date +%s.%N) 'BEGIN { printf "%.1f", end - start }') > $(@D)/run.txt; \
	mv $@.part $@; \
	echo "model noise run at $*: $$(sed -n 's/seconds //p' $(@D)/run.txt) s"

$(MODEL_BUILD)/linearity/%/falls.txt: model/model_runs.py make/model.mk
	@mkdir -p $(@D)
	$(PYTHON) model/model_runs.py falls model/params/$(call model_corner,$*).txt $@ --vref $(MODEL_VREF) \
	  --gain $(patsubst gain%,%,$(notdir $*))

$(MODEL_BUILD)/linearity/%/samples.txt: $(MODEL_BUILD)/model_linearity_tb.vvp $(MODEL_BUILD)/linearity/%/falls.txt \
  make/model.mk
	@start=$$(date +%s.%N); \
	$(VVP) -n $< +colpreamp_params=model/params/$(call model_corner,$*).txt \
	  +vdd=$(MODEL_VDD_$(call model_corner,$*)) +vref=$(MODEL_VREF) $(call model_selects,$*) \
	  +falls=$(@D)/falls.txt +out=$@.part > $(@D)/vvp.log 2>&1 || { tail -5 $(@D)/vvp.log; exit 1; }; \
	printf 'seconds %s\n' $$(awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "%.1f", end - start }') \
	  > $(@D)/run.txt; \
	mv $@.part $@
