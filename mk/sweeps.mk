# =============================================================================
# sweeps.mk   Crossed corners and mismatch runs outside CI
# =============================================================================

CROSSINGS         := bench/crossings.toml
CROSSING_BENCHES  := trim stability startup offset opbias powerdown bypass model model_hot
CROSSING_DIR      := build/crossings
MISMATCH_SAMPLES  := 6
MISMATCH_DIR      := build/mismatch

.PHONY: crossings mismatch

# -----------------------------------------------------------------------------
# Short benches at the crossed corners
# -----------------------------------------------------------------------------
# Every bench runs at every corner of bench/crossings.toml, the locked ones
# included, and the model bench also at 1.62 V and 85 C from each, as its
# rows ask. A bench that fails is listed at the end and fails the target.

crossings: build
	@mkdir -p $(CROSSING_DIR)
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench"; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --samples 0 > $(CROSSING_DIR)/$$bench.log 2>&1 \
	        || failed="$$failed $$bench"; \
	    grep -v ' settles at ' $(CROSSING_DIR)/$$bench.log | grep -E '^(row|[a-z]+ [a-z_0-9]+( [a-z]+=[-0-9.]+)*:)'; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi

# -----------------------------------------------------------------------------
# Gain after trim over mismatch samples at tt
# -----------------------------------------------------------------------------

mismatch: build
	@mkdir -p $(MISMATCH_DIR)
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples $(MISMATCH_SAMPLES) > $(MISMATCH_DIR)/convert.log 2>&1 \
	    || { cat $(MISMATCH_DIR)/convert.log; exit 1; }
	$(PYTHON) bench/mismatch_gain.py build/signoff/lumtick.sim.convert/spec/convert tt $(MISMATCH_SAMPLES) \
	    > $(MISMATCH_DIR)/gain.txt
	@cat $(MISMATCH_DIR)/gain.txt
