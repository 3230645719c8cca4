# =============================================================================
# sequencer.mk   Sequencer tests, co-simulation image and gate netlist
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON   ?= python3

SEQUENCER_BUILD   := build/sequencer
SEQUENCER_RTL     := rtl/lt_sequencer.sv
SEQUENCER_COSIM   := $(SEQUENCER_BUILD)/lt_sequencer_cosim.vvp
SEQUENCER_GATES   := $(SEQUENCER_BUILD)/lt_sequencer_gates
SEQUENCER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
                     $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

# Subcircuit pin order of both sequencer views in SPICE
SEQUENCER_PORTS := clk en rst_n recal cal_bypass keep cmp ana_en rst_int trk sel_mid az swp lat_en \
                   trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid done

# Estimated wire load of each gate net, fF
SEQUENCER_WIRE_BASE     := 1
SEQUENCER_WIRE_PER_LOAD := 0.5

.PHONY: rtl-test cosim gates gates-test

# -----------------------------------------------------------------------------
# Icarus testbenches
# -----------------------------------------------------------------------------

rtl-test:
	IVERILOG=$(IVERILOG) VVP=$(VVP) tests/rtl/run.sh

# The same testbenches on the synthesised netlist, with the kit's cell models
gates-test: $(SEQUENCER_GATES).v
	IVERILOG=$(IVERILOG) VVP=$(VVP) BUILD_DIR=$(CURDIR)/build/rtl_tests_gates \
	GATE_NETLIST=$(SEQUENCER_GATES).v CELL_MODELS="$(SEQUENCER_MODELS)" tests/rtl/run.sh

# -----------------------------------------------------------------------------
# d_cosim image for ngspice
# -----------------------------------------------------------------------------

cosim: $(SEQUENCER_COSIM)

$(SEQUENCER_COSIM): rtl/lt_sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s lt_sequencer_cosim -o $@ $^

# -----------------------------------------------------------------------------
# Gate netlist of kit cells
# -----------------------------------------------------------------------------

gates: $(SEQUENCER_GATES).spice

$(SEQUENCER_GATES).json $(SEQUENCER_GATES).v &: $(SEQUENCER_RTL) synth/lt_sequencer.tcl
	@mkdir -p $(@D)
	LIBERTY=$(SEQUENCER_LIBERTY) SOURCE=$(SEQUENCER_RTL) OUTPUT=$(SEQUENCER_GATES) \
	$(YOSYS) -q -l $(SEQUENCER_GATES).log -c synth/lt_sequencer.tcl

$(SEQUENCER_GATES).spice: $(SEQUENCER_GATES).json synth/netlist_spice.py
	$(PYTHON) synth/netlist_spice.py $< --cells $(SEQUENCER_CELLS) --top lt_sequencer \
	    --name lt_sequencer_gates --ports "$(SEQUENCER_PORTS)" --supplies "vddd vss" \
	    --wire-base $(SEQUENCER_WIRE_BASE) --wire-per-load $(SEQUENCER_WIRE_PER_LOAD) \
	    --title "Sequencer gate netlist, generated from Yosys" -o $@
