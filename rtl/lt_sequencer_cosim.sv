// ============================================================================
// lt_sequencer_cosim.sv   Sequencer with vector ports for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first bridge pin to the most significant bit, so each
// vector lists its signals in the order of the SPICE subcircuit.
module lt_sequencer_cosim (
    input  logic [6:0]  digital_in,
    output logic [21:0] digital_out
);

    logic       clk, en, rst_n, recal, cal_bypass, keep, cmp;
    logic       ana_en, rst_int, trk, sel_mid, az, swp, lat_en, valid, done;
    logic [4:0] trim;
    logic [7:0] dout;

    assign {clk, en, rst_n, recal, cal_bypass, keep, cmp} = digital_in;
    assign digital_out = {ana_en, rst_int, trk, sel_mid, az, swp, lat_en, trim, dout, valid, done};

    lt_sequencer sequencer (.*);

endmodule
