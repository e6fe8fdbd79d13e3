# Channel model parameters: the model bench at each corner, its parameter files copied into model/params

MODEL_CORNERS = tt slow fast
MODEL_RUNS = $(BUILD)/signoff/preamp.sim.model/spec/model

.PHONY: model-params
model-params: build
	$(SIGNOFF) sim signoff/preamp.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS))
	for corner in $(MODEL_CORNERS); do \
	  cp $(MODEL_RUNS)/$$corner/parameters.txt model/params/$$corner.txt || exit 1; \
	done

comma := ,
space := $(subst ,, )
