# ============================================================================
# lt_sequencer.tcl   Synthesis of the sequencer to sky130_fd_sc_hd cells
# ============================================================================

set liberty $::env(LIBERTY)
set source  $::env(SOURCE)
set output  $::env(OUTPUT)

# Cells kept out of the netlist: power-gating, probe and bleeder cells
set avoid {
    -dont_use sky130_fd_sc_hd__lpflow_*
    -dont_use sky130_fd_sc_hd__probe*
    -dont_use sky130_fd_sc_hd__clkdlybuf*
    -dont_use sky130_fd_sc_hd__dlygate*
    -dont_use sky130_fd_sc_hd__dlymetal*
}

# Read and elaborate
yosys read_slang $source --top lt_sequencer
yosys hierarchy -check -top lt_sequencer

# Generic synthesis
yosys synth -top lt_sequencer -flatten
yosys opt_clean -purge

# Technology mapping
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge

# Constants from tie cells, one per constant bit
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge

# Netlists and report
yosys read_liberty -lib $liberty
yosys check -assert
yosys tee -o $output.stat.txt stat -liberty $liberty
yosys write_json $output.json
yosys write_verilog -noattr -noexpr -nohex -nodec $output.v
