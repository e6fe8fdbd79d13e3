# Column preamplifier: build, main job, tests, sign-off and design sweeps

PYTHON ?= python3
BUILD = build
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all build tt test deps signoff sweeps clean

all: build

build: sequencer layout flow

# main job: the whole channel with the sequencer on transistors, at the typical corner
tt: build
	$(SIGNOFF) sim signoff/preamp.toml chain --corner tt

# Python packages the tests and sweeps import
deps:
	$(PYTHON) -m pip install -q pytest==9.2.0 matplotlib==3.11.2

test: deps build
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

sweeps: sizing polarity

clean:
	rm -rf $(BUILD)

include $(sort $(wildcard make/*.mk))
