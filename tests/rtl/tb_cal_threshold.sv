// ============================================================================
// tb_cal_threshold.sv   Search thresholds at 129.5 and 130.0 periods of ramp
// ============================================================================

`timescale 1ns / 1ps

module tb_cal_threshold;

`include "tb_common.svh"

    // Last kept crossing in periods from the start of a calibration ramp,
    // for trial codes from 8 up and below 8
    localparam real EDGE     = 129.5;
    localparam real EDGE_LOW = 130.0;
    localparam real MARGIN   = 0.1;

    // Landing codes of the three corners and both sides of the region edge
    logic [4:0] targets [5] = '{5'd3, 5'd7, 5'd8, 5'd12, 5'd25};

    int   waited;
    int   index;
    int   calibration_ramps;
    int   wrong_edge = 0;
    int   first_latch = 0;
    real  edge_of;

    real  first_expected;

    // Calibration ramps from code 8 up start while the clock is low, the
    // others while it is high
    always @(negedge rst_int) if (ana_en === 1'b1) begin
        if (sel_mid === 1'b1) calibration_ramps++;
        if (clk !== ~late_ramp()) wrong_edge++;
    end

    // First latch edge, half a period into a late-starting ramp
    always @(negedge rst_int) if (ana_en === 1'b1) begin
        first_expected = late_ramp() ? 0.5 : 1.0;
        @(posedge analog.latch_clock);
        if (half_periods($realtime - ramp_start) != first_expected) first_latch++;
    end

    task automatic search_at(input logic [4:0] code, input real periods, input logic [4:0] result);
        die_for_crossing(periods, code, VMID - VLO);
        calibration_ramps = 0;
        index = ramps;
        keep = 1'b0;
        wake_up(3000, waited);
        check(calibration_ramps == 5, $sformatf("%0d calibration ramps, expected 5", calibration_ramps));
        check(ramp_trim[index + 5] === result,
              $sformatf("code %0d crossing at %0.2f periods: search found %0d, expected %0d",
                        code, periods, ramp_trim[index + 5], result));
        power_down();
    endtask

    initial begin
        reset_all();

        // Just inside and just outside each code's edge
        foreach (targets[i]) begin
            edge_of = (targets[i] < 5'd8) ? EDGE_LOW : EDGE;
            search_at(targets[i], edge_of - MARGIN, targets[i]);
            search_at(targets[i], edge_of + MARGIN, targets[i] - 5'd1);
        end

        // Crossings that a rising-edge start at count 129 kept, now dropped
        search_at(5'd12, 129.9, 5'd11);
        search_at(5'd8, 129.6, 5'd7);

        // Below the region edge a crossing past 129.5 periods is kept
        search_at(5'd3, 129.8, 5'd3);
        search_at(5'd7, 129.8, 5'd7);

        check(wrong_edge == 0, $sformatf("%0d ramps released on the wrong clock edge", wrong_edge));
        check(first_latch == 0, $sformatf("%0d ramps with the first latch edge misplaced", first_latch));
        finish_test("tb_cal_threshold");
    end

endmodule
