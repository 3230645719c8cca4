// ============================================================================
// tb_interrupted_search.sv   EN dropped mid-search forces a cold wake-up
// ============================================================================

`timescale 1ns / 1ps

module tb_interrupted_search;

`include "tb_common.svh"

    // Cycles after the start of the search at which EN is dropped
    int interrupt_cycles [5] = '{5, 150, 160, 400, 700};

    logic [4:0] first_code;
    logic [4:0] second_code;
    int waited;
    int index;
    int calibration_ramps;

    always @(negedge rst_int) if (sel_mid === 1'b1) calibration_ramps++;

    initial begin
        reset_all();
        keep = 1'b1;

        // A complete search leaves a valid stored code
        set_die(13.5);
        first_code = expected_search(129, 131);
        wake_up(3000, waited);
        check(trim === first_code, "first search stored");
        power_down();

        foreach (interrupt_cycles[i]) begin
            // A cold wake-up (KEEP low) that EN interrupts
            set_die(28.0);
            second_code = expected_search(129, 131);
            keep = 1'b0;
            @(negedge clk);
            en = 1'b1;
            cycles(interrupt_cycles[i]);
            check(trim !== first_code || interrupt_cycles[i] < 4, "trial code in use during the search");
            en = 1'b0;
            #(ASYNC_DELAY);
            check(powered_down(), "power-down values at once");
            check(trim === first_code, $sformatf("stored code %05b after the interrupt, expected %05b untouched",
                                                 trim, first_code));
            cycles(4);

            // The next wake-up with KEEP high must search again
            keep = 1'b1;
            calibration_ramps = 0;
            index = ramps;
            wake_up(3000, waited);
            check(calibration_ramps == 5, $sformatf("%0d calibration ramps after an interrupted search, expected 5",
                                                    calibration_ramps));
            check(ramp_trim[index] === 5'b10000, "search restarts at 10000");
            check(trim === second_code, $sformatf("code %05b after the new search, expected %05b", trim, second_code));
            power_down();

            // Restore the first code for the next round
            set_die(13.5);
            keep = 1'b0;
            wake_up(3000, waited);
            check(trim === first_code, "first code stored again");
            power_down();
        end

        finish_test("tb_interrupted_search");
    end

endmodule
