// ============================================================================
// tb_search.sv   Calibration search against hidden RC values
// ============================================================================

`timescale 1ns / 1ps

module tb_search;

`include "tb_common.svh"

    localparam int LIMIT_CYCLES = 1440;   // 45 us at 32 MHz

    // Hidden landing codes, from below code 0 to above code 31
    real hidden_values [10] = '{-20.0, -2.0, 0.2, 3.5, 6.4, 13.5, 13.9, 21.3, 28.0, 45.0};

    initial begin
        int waited;
        int step;
        int first;
        logic [4:0] expected;
        logic [4:0] decided;
        logic [4:0] candidate;

        reset_all();

        foreach (hidden_values[h]) begin
            set_die(hidden_values[h]);
            vin         = VMID;
            expected    = expected_search(129, 131);
            first       = ramps;

            wake_up(3000, waited);
            $display("hidden %5.1f: code %0d, first valid code after %0d cycles", die_code, expected, waited);
            check(waited <= LIMIT_CYCLES, $sformatf("cold wake-up took %0d cycles", waited));
            check(ramps - first == 6, $sformatf("%0d ramps before the first code, expected 6", ramps - first));

            // Trial path, most significant bit first
            decided = 5'b00000;
            for (int k = 4; k >= 0; k--) begin
                step = first + 4 - k;
                candidate = decided | (5'b00001 << k);
                check(ramp_cal[step] === 1'b1, $sformatf("step %0d must ramp against VMID", 4 - k));
                check(ramp_trim[step] === candidate,
                      $sformatf("step %0d trial %05b, expected %05b", 4 - k, ramp_trim[step], candidate));
                if (expected[k]) decided = candidate;
            end

            // First conversion with the stored code
            check(ramp_cal[first + 5] === 1'b0, "conversion must ramp against VIN");
            check(ramp_trim[first + 5] === expected,
                  $sformatf("conversion trim %05b, expected %05b", ramp_trim[first + 5], expected));
            check(trim === expected, "trim must show the stored code");
            check(dout === 8'(expected_code(ramp_periods(vin - VLO, expected), 255)),
                  $sformatf("dout %0d, expected %0d", dout, expected_code(ramp_periods(vin - VLO, expected), 255)));
            check(valid === 1'b1, "valid after the first code");

            // Conversions repeat while EN is high
            vin = VLO + 60.25 * LSB;
            wait_done(300, waited);
            check(dout === 8'(expected_code(ramp_periods(vin - VLO, expected), 255)),
                  $sformatf("second dout %0d, expected %0d", dout, expected_code(ramp_periods(vin - VLO, expected), 255)));
            check(ramps - first == 7, "one more ramp per conversion");

            power_down();
            check(powered_down(), "power-down values after EN falls");
        end

        finish_test("tb_search");
    end

endmodule
