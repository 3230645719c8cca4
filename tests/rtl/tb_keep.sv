// ============================================================================
// tb_keep.sv   Warm and cold wake-ups, KEEP and RECAL
// ============================================================================

`timescale 1ns / 1ps

module tb_keep;

`include "tb_common.svh"

    localparam int WARM_LIMIT = 359;

    logic [4:0] expected;
    int waited;
    int calibration_ramps;
    int index;

    always @(negedge rst_int) if (sel_mid === 1'b1) calibration_ramps++;

    // Wakes up once and checks whether it calibrated
    task automatic wake_and_check(input bit cold, input string label);
        calibration_ramps = 0;
        index = ramps;
        wake_up(3000, waited);
        check(calibration_ramps == (cold ? 5 : 0),
              $sformatf("%s: %0d calibration ramps, expected %0d", label, calibration_ramps, cold ? 5 : 0));
        check(ramp_trim[index + (cold ? 5 : 0)] === expected, $sformatf("%s: conversion with code %05b, expected %05b",
              label, ramp_trim[index + (cold ? 5 : 0)], expected));
        power_down();
    endtask

    initial begin
        reset_all();
        set_die(13.5);
        expected = expected_search(129, 131);

        // First wake-up has no valid code
        keep = 1'b1;
        wake_and_check(1'b1, "first wake-up with keep");

        // Warm wake-up to a full-scale code
        place_crossing = 1'b1;
        placed_periods = 255.5;
        wake_up(3000, waited);
        $display("warm wake-up: full-scale code %0d after %0d cycles of synchronised EN", dout, waited - 2);
        check(dout === 8'd255, "full-scale code");
        check(waited - 2 <= WARM_LIMIT, $sformatf("warm wake-up took %0d cycles", waited - 2));
        power_down();

        placed_periods = 1.0e6;
        wake_up(3000, waited);
        check(dout === 8'd255 && waited - 2 <= WARM_LIMIT,
              $sformatf("warm wake-up to the timeout: code %0d after %0d cycles", dout, waited - 2));
        power_down();
        placed_periods = 100.5;

        // KEEP low calibrates, and the flag is valid again afterwards
        keep = 1'b0;
        wake_and_check(1'b1, "keep low");
        keep = 1'b1;
        wake_and_check(1'b0, "keep high after a cold wake-up");
        wake_and_check(1'b0, "second warm wake-up");

        // RECAL pulsed in power-down with the clock stopped
        clock_run = 1'b0;
        #100;
        recal = 1'b1;
        #10;
        recal = 1'b0;
        #100;
        clock_run = 1'b1;
        wake_and_check(1'b1, "recal in power-down");
        wake_and_check(1'b0, "warm after recal");

        // RECAL pulsed while converting
        @(negedge clk);
        en = 1'b1;
        wait_done(3000, waited);
        recal = 1'b1;
        cycles(1);
        recal = 1'b0;
        wait_done(300, waited);
        power_down();
        wake_and_check(1'b1, "recal while converting");

        // RECAL held through a search leaves the flag clear
        recal = 1'b1;
        wake_and_check(1'b1, "recal held");
        recal = 1'b0;
        wake_and_check(1'b1, "after recal held");
        wake_and_check(1'b0, "warm after recal released");

        // A new die value is found only by a cold wake-up
        set_die(24.0);
        wake_and_check(1'b0, "warm keeps the old code");
        expected = expected_search(129, 131);
        keep = 1'b0;
        wake_and_check(1'b1, "keep low finds the new code");

        finish_test("tb_keep");
    end

endmodule
