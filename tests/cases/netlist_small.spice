* ============================================================================
* netlist_small.spice   Known answer of the netlister
* ============================================================================

.subckt tiny_gates clk d q qn y1 y0 k alias vpwr vgnd
x0 clk d tie_hi vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
x1 q vgnd vgnd vpwr vpwr qn sky130_fd_sc_hd__inv_1
x2 d stage_0 vgnd vgnd vpwr vpwr y0 sky130_fd_sc_hd__nand2_1
x3 q vgnd vgnd vpwr vpwr stage_0 sky130_fd_sc_hd__buf_2
x4 tie_lo vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__buf_2
x5 tie_hi vgnd vgnd vpwr vpwr k sky130_fd_sc_hd__buf_2
x6 q vgnd vgnd vpwr vpwr alias sky130_fd_sc_hd__buf_2
x7 vgnd vgnd vpwr vpwr tie_hi tie_lo sky130_fd_sc_hd__conb_1
* estimated wire loads
cw0 clk vgnd 1.5e-15
cw1 d vgnd 2e-15
cw2 q vgnd 2.5e-15
cw3 stage_0 vgnd 1.5e-15
cw4 tie_hi vgnd 2e-15
cw5 tie_lo vgnd 1.5e-15
.ends tiny_gates
