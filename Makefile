# =============================================================================
# Makefile   Build, run and test targets of lumtick
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lumtick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build run test unit signoff clean

all: build

include mk/sequencer.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/plots.mk
include mk/flow.mk

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

build: cosim gates layout

# -----------------------------------------------------------------------------
# Main job: the convert bench at the typical corner, its two decks side by side
# -----------------------------------------------------------------------------

run: build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# -----------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off run
# -----------------------------------------------------------------------------

test: build unit signoff

unit: rtl-test
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, even after another has failed
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
