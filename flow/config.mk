# =============================================================================
# config.mk   OpenROAD flow settings of the sequencer
# =============================================================================

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
SEQUENCER_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME            = lt_sequencer
export DESIGN_NICKNAME        = lt_sequencer
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(SEQUENCER_ROOT)/rtl/lt_sequencer.sv
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 31250

# The flow unsets SDC_FILE before the tree is built, so the post-CTS script
# finds the constraints under a name of its own.
export SEQUENCER_SDC          = $(SEQUENCER_FLOW)/lt_sequencer.sdc
export SDC_FILE               = $(SEQUENCER_SDC)

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The supply range is 1.62 to 1.98 V at -40 to 85 C. The slow view is
# ss_n40C_1v60, the nearest ss supply below 1.62 V, at -40 C, where the kit's
# ss cells are slower than in its only hot view (100 C). The fast view is
# ff_n40C_1v95, the nearest ff supply to 1.98 V. The kit's other ff view at
# that supply is at 100 C, outside the range.

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION       = 30
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 4
export PLACE_DENSITY          = 0.55

# Left to itself, the resizer buffers the ports with a delay cell
# (clkdlybuf4s15_1), which adds up to about 1 ns to a port path at the slow
# corner.
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_2

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# Repair after the tree runs in the post-CTS script, once the constraints
# have been read again against the propagated clock.

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(SEQUENCER_FLOW)/final_checks.tcl
