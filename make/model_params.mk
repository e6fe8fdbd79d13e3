# Channel model parameters: the model bench at each corner, its parameter files copied into model/params.
# MODEL_VIEW=schematic takes the blocks from their schematics, for a schematic that is newer than the drawn core,
# and each copied file says which view it came from.

MODEL_CORNERS = tt slow fast
MODEL_RUNS = $(BUILD)/signoff/preamp.sim.model/spec/model
MODEL_VIEW ?= extracted

ifeq ($(filter extracted schematic,$(MODEL_VIEW)),)
$(error MODEL_VIEW is extracted or schematic, not '$(MODEL_VIEW)')
endif

.PHONY: model-params
model-params: $(if $(filter extracted,$(MODEL_VIEW)),build)
	$(SIGNOFF) sim signoff/preamp.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  $(if $(filter schematic,$(MODEL_VIEW)),--schematic)
	for corner in $(MODEL_CORNERS); do \
	  sed '1a # blocks: $(MODEL_VIEW)' $(MODEL_RUNS)/$$corner/parameters.txt > model/params/$$corner.txt.part \
	    && mv model/params/$$corner.txt.part model/params/$$corner.txt || exit 1; \
	done

comma := ,
space := $(subst ,, )
