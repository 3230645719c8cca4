# =============================================================================
# lt_sequencer.sdc   Timing constraints of the sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port environment
# -----------------------------------------------------------------------------

set inputs  [get_ports {en rst_n recal cal_bypass keep cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Switch gates in the analog blocks and their wiring
set_load 0.05 $outputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# The analog switches and the logic that reads DOUT get the last quarter of
# the period.

set_output_delay -clock clk -max [expr {$period / 4}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# EN, RST_N and RECAL reach the registers only as asynchronous resets. EN's
# rising edge is taken through a two-flop synchroniser, and RST_N is released
# while the phase machine is idle. CAL_BYPASS and KEEP are read only when the
# phase machine leaves IDLE, after the synchroniser. A StrongARM decision on
# a small difference can take any time, so CMP can change anywhere in the
# period, and one register samples it.
#
# None of the six has a clock. Each gets a bound of 5 ns from its pin, so the
# wiring stays short, and no hold or removal check.

set_max_delay 5.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
