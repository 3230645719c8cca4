// ============================================================================
// tb_commit_edge.sv   EN falling around the stored-code write edge
// ============================================================================

`timescale 1ns / 1ps

module tb_commit_edge;

`include "tb_common.svh"

    // EN falls at these offsets from the edge that writes the stored code,
    // in periods. Zero and one fall exactly on the write and flag edges.
    real offsets    [14] = '{-2.0, -1.0, -0.5, -0.01, 0.0, 0.01, 0.3, 0.5, 0.99, 1.0, 1.01, 1.5, 2.0, 3.0};
    // 1: the next wake-up must be cold, 0: warm, 2: either, near an edge
    int  outcomes   [14] = '{1,    1,    1,    2,     2,   2,    1,   1,   2,    2,   2,    0,   0,   0};

    real        hidden_values [2] = '{21.3, 6.4};
    logic [4:0] codes [2];
    logic [4:0] previous;
    realtime    write_edge;
    int         calibration_ramps;
    int         calibration_length;
    int         waited;
    int         index;
    int         warm = 0;
    int         cold = 0;

    real calibration_crossing;

    always @(negedge rst_int) if (sel_mid === 1'b1) begin
        calibration_ramps++;
        calibration_crossing = cal_periods(trim) + CAL_START;
        calibration_length = (calibration_crossing < 132.0) ? $rtoi(calibration_crossing) + 3 : 134;
        write_edge = $realtime - CAL_START * PERIOD + PERIOD * calibration_length;
    end

    initial begin
        reset_all();
        keep = 1'b1;
        foreach (codes[i]) begin
            set_die(hidden_values[i]);
            codes[i] = expected_search(129, 131);
        end
        previous = 5'b01100;

        foreach (offsets[i]) begin
            // Cold wake-up, EN dropped near the end of the fifth step
            set_die(hidden_values[i % 2]);
            keep = 1'b0;
            calibration_ramps = 0;
            @(negedge clk);
            en = 1'b1;
            wait (calibration_ramps == 5);
            #(write_edge + offsets[i] * PERIOD - $realtime);
            en = 1'b0;
            #(ASYNC_DELAY);
            check(powered_down(), "power-down values");
            if (offsets[i] < -0.1)
                check(trim === previous, $sformatf("offset %0.2f: stored code %05b written early", offsets[i], trim));
            else if (offsets[i] > 0.1)
                check(trim === codes[i % 2],
                      $sformatf("offset %0.2f: stored code %05b, expected %05b", offsets[i], trim, codes[i % 2]));
            previous = trim;
            cycles(4);

            // KEEP high: warm only with a complete code
            keep = 1'b1;
            calibration_ramps = 0;
            index = ramps;
            wake_up(3000, waited);
            if (calibration_ramps == 0) begin
                warm++;
                check(ramp_trim[index] === codes[i % 2],
                      $sformatf("offset %0.2f: warm wake-up with code %05b, expected %05b",
                                offsets[i], ramp_trim[index], codes[i % 2]));
                check(outcomes[i] != 1, $sformatf("offset %0.2f: warm wake-up, expected cold", offsets[i]));
            end else begin
                cold++;
                check(calibration_ramps == 5, "a cold wake-up runs the whole search");
                check(trim === codes[i % 2], "the new search finds the code");
                check(outcomes[i] != 0, $sformatf("offset %0.2f: cold wake-up, expected warm", offsets[i]));
            end
            previous = trim;
            power_down();
        end

        $display("EN around the write edge: %0d warm, %0d cold wake-ups", warm, cold);
        finish_test("tb_commit_edge");
    end

endmodule
