// ============================================================================
// tb_async_enable.sv   EN dropped with a stopped clock mid-ramp
// ============================================================================

`timescale 1ns / 1ps

module tb_async_enable;

`include "tb_common.svh"

    // Cycles after EN at which EN and CLK stop together, inside ramps
    int stop_cycles [4] = '{130, 300, 1000, 1040};
    bit stop_high   [4] = '{1'b0, 1'b1, 1'b0, 1'b1};
    bit in_search   [4] = '{1'b1, 1'b1, 1'b0, 1'b0};

    realtime enable_rise, bias_rise, first_ramp;
    logic [4:0] expected;
    int waited;
    int index;

    always @(posedge ana_en) bias_rise = $realtime;

    initial begin
        reset_all();
        set_die(13.5);
        expected = expected_search(129, 131);

        foreach (stop_cycles[i]) begin
            keep = 1'b0;
            @(negedge clk);
            en = 1'b1;
            cycles(stop_cycles[i]);
            if (stop_high[i]) @(posedge clk) #3;
            check(rst_int === 1'b0, "interrupt must fall inside a ramp");

            // Clock and EN stop together
            clock_run = 1'b0;
            en = 1'b0;
            #(ASYNC_DELAY);
            check(powered_down(), "power-down values at once after EN falling");
            check(done === 1'b0, "done low in power-down");
            #(PERIOD * 10);
            check(powered_down(), "power-down values held with the clock stopped");

            // Restart: a full wake phase precedes the first ramp
            clock_run = 1'b1;
            @(negedge clk);
            cycles(3);
            check(powered_down(), "power-down values with the clock running and EN low");
            index = ramps;
            keep = 1'b1;
            en = 1'b1;
            enable_rise = $realtime;
            @(negedge rst_int);
            first_ramp = $realtime;
            check($rtoi((bias_rise - enable_rise) / PERIOD + 0.5) == 3,
                  $sformatf("ana_en rose %0.2f cycles after EN, expected 3", (bias_rise - enable_rise) / PERIOD));
            check(half_periods(first_ramp - bias_rise) == (in_search[i] ? 99.5 : 99.0),
                  $sformatf("first ramp %0.2f cycles after ana_en, expected 96 wake and 3 start cycles, and a half before calibration",
                            (first_ramp - bias_rise) / PERIOD));
            if (in_search[i])
                check(ramp_cal[index] === 1'b1 && ramp_trim[index] === 5'b10000,
                      "an interrupted search restarts from its first step");
            else
                check(ramp_cal[index] === 1'b0 && ramp_trim[index] === expected,
                      "an interrupted conversion leaves the search valid");
            wait_done(3000, waited);
            check(trim === expected, $sformatf("code %05b after restart, expected %05b", trim, expected));
            power_down();
        end

        finish_test("tb_async_enable");
    end

endmodule
