// ============================================================================
// tb_reset.sv   No unknown output after RST_N, power-down values
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

`include "tb_common.svh"

    int waited;
    int index;
    int unknown_cycles = 0;
    bit watch_unknown = 1'b0;

    always @(negedge clk) if (watch_unknown && unknown_bits() != 0) unknown_cycles++;

    initial begin
        // Reset with the clock stopped, so only the asynchronous path acts.
        // Inputs start unknown and reset falls after time zero, because the
        // simulator can miss an edge at time zero.
        clock_run = 1'b0;
        rst_n = 1'bx;
        en = 1'bx;
        #5;
        rst_n = 1'b0;
        #1;
        en = 1'b0;
        #(ASYNC_DELAY);
        unknown_outputs = unknown_bits();
        $display("unknown outputs after reset: %0d", unknown_outputs);
        check(unknown_outputs == 0, $sformatf("%0d unknown output bits after rst_n", unknown_outputs));
        check(powered_down(), "power-down values in reset");
        check(done === 1'b0 && dout === 8'd0, "done and dout cleared by reset");

        // Clock running, EN low
        clock_run = 1'b1;
        cycles(8);
        rst_n = 1'b1;
        watch_unknown = 1'b1;
        cycles(8);
        check(powered_down(), "power-down values with EN low after reset");

        // A whole cold wake-up with no unknown output
        set_die(13.5);
        wake_up(3000, waited);
        check(valid === 1'b1, "valid after the first code");

        // RST_N mid-conversion clears outputs and the flag
        cycles(60);
        check(rst_int === 1'b0, "reset falls inside a ramp");
        rst_n = 1'b0;
        #(ASYNC_DELAY);
        check(powered_down(), "power-down values at once after rst_n");
        check(dout === 8'd0 && done === 1'b0, "dout and done cleared by rst_n");
        check(trim === 5'b01100, "stored code back to the nominal code");
        en = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        keep = 1'b1;
        index = ramps;
        wake_up(3000, waited);
        check(ramp_cal[index] === 1'b1, "wake-up after rst_n must calibrate");
        power_down();

        watch_unknown = 1'b0;
        check(unknown_cycles == 0, $sformatf("%0d cycles with unknown outputs after reset", unknown_cycles));
        finish_test("tb_reset");
    end

endmodule
