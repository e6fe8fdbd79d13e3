# The channel's benches at the crossings of the specification's ranges, outside CI

CROSSINGS = slow_cold_high,fast_hot_low,slow_hot_low,fast_passives_high,slow_passives_low
CROSSINGS_BENCHES = read noise loop wake sleep chain
CROSSINGS_JOBS ?= 3

.PHONY: crossings

# The table lands in build/signoff/crossings/spec/table.md and the figures in values.csv beside it.
crossings: build
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS) -j $(CROSSINGS_JOBS)
