// ============================================================================
// tb_stale_decision.sv   Stale comparator decisions never stop a ramp
// ============================================================================

`timescale 1ns / 1ps

module tb_stale_decision;

`include "tb_common.svh"

    real hidden_values [3] = '{3.5, 13.5, 28.0};
    real stale_crossings [4] = '{40.5, 1.5, 90.5, 2.5};

    logic [4:0] expected;
    int waited;
    int index;
    int high_at_start = 0;
    int low_in_ramp = 0;

    // Comparator level seen by the sequencer at each ramp start
    always @(negedge rst_int) if (cmp === 1'b1) high_at_start++;
    always @(negedge clk) if (rst_int === 1'b0 && cmp === 1'b0) low_in_ramp++;

    initial begin
        reset_all();

        // Decision held high through every auto-zero, during the search too
        stale_in_zero = 1'b1;
        foreach (hidden_values[h]) begin
            set_die(hidden_values[h]);
            expected = expected_search(129, 131);
            index = ramps;
            high_at_start = 0;
            wake_up(3000, waited);
            check(high_at_start == 6, $sformatf("cmp high at %0d of 6 ramp starts", high_at_start));
            check(ramp_trim[index + 5] === expected,
                  $sformatf("search with a stale high found %05b, expected %05b", ramp_trim[index + 5], expected));
            power_down();
        end

        // Conversions each start with the previous ramp's decision still high
        stale_in_zero = 1'b0;
        keep = 1'b1;
        place_crossing = 1'b1;
        placed_periods = 40.5;
        wake_up(500, waited);
        foreach (stale_crossings[i]) begin
            placed_periods = stale_crossings[i];
            index = ramps;
            high_at_start = 0;
            wait_done(300, waited);
            check(high_at_start == 1, "previous decision must still be high at the ramp start");
            check(dout === 8'($rtoi(placed_periods)),
                  $sformatf("stale high gave %0d, expected %0d", dout, $rtoi(placed_periods)));
            check(ramp_length[index] == $rtoi(placed_periods) + 3, $sformatf("ramp of %0d cycles", ramp_length[index]));
        end

        // A crossing at E1 after a stale high is a level with no edge on cmp
        repeat (2) begin
            placed_periods = 0.5;
            low_in_ramp = 0;
            index = ramps;
            wait_done(300, waited);
            check(low_in_ramp == 0, "cmp must stay high through the ramp");
            check(dout === 8'd0, $sformatf("level decision at E1 gave %0d, expected 0", dout));
            check(ramp_length[index] == 3, $sformatf("ramp of %0d cycles, expected 3", ramp_length[index]));
        end

        // Stale high through auto-zero ahead of a crossing at E1
        stale_in_zero = 1'b1;
        placed_periods = 0.0;
        index = ramps;
        wait_done(300, waited);
        check(dout === 8'd0, "crossing at E1 after a stale auto-zero gives 0");
        placed_periods = 17.5;
        index = ramps;
        wait_done(300, waited);
        check(dout === 8'd17, $sformatf("stale auto-zero then crossing 17.5 gave %0d", dout));
        check(ramp_length[index] == 20, $sformatf("ramp of %0d cycles, expected 20", ramp_length[index]));
        power_down();

        finish_test("tb_stale_decision");
    end

endmodule
