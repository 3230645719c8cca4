# =============================================================================
# plots.mk   Datasheet plots from the outputs of one sign-off run
# =============================================================================

PLOT_RUN   ?= build/signoff/lumtick
PLOT_SPEC  := $(PLOT_RUN)/spec
PLOT_DIR   := doc/plots
CORNERS    := tt ss_cold ff_hot

.PHONY: plots

plots:
	$(PYTHON) $(PLOT_DIR)/transfer.py $(PLOT_SPEC)/model/tt/icarus/ramp_record.txt tt $(PLOT_DIR)/transfer.png
	$(PYTHON) $(PLOT_DIR)/rc_code.py $(PLOT_DIR)/rc_code.png \
	    $(foreach corner,$(CORNERS),$(PLOT_SPEC)/model/$(corner)/blocks/parameters.txt)
	$(PYTHON) $(PLOT_DIR)/gain_trim.py $(PLOT_SPEC)/values.csv $(PLOT_DIR)/gain_trim.png
	$(PYTHON) $(PLOT_DIR)/wake.py $(PLOT_SPEC)/convert/tt/trimmed.dat tt $(PLOT_DIR)/wake.png
