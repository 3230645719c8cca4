// ============================================================================
// tb_convert.sv   Conversion codes, clamps and bypass timeout
// ============================================================================

`timescale 1ns / 1ps

module tb_convert;

`include "tb_common.svh"

    // Crossing in periods, and the code and ramp length that each must give.
    // A crossing exactly on a latch edge is a tie in the model, so the one
    // just after E1 sits 0.02 periods past it.
    real crossings    [12] = '{0.0, 0.5, 1.02, 1.5, 2.5, 127.5, 128.5, 200.5, 254.5, 255.5, 256.5, 1.0e6};
    int  codes        [12] = '{0,   0,   1,   1,   2,   127,   128,   200,   254,   255,   255,   255};
    int  lengths      [12] = '{3,   3,   4,   4,   5,   130,   131,   203,   257,   258,   258,   258};

    real bypass_crossings [4] = '{100.5, 300.5, 382.5, 1.0e6};
    int  bypass_codes     [4] = '{100,   255,   255,   255};
    int  bypass_lengths   [4] = '{103,   303,   385,   386};

    logic [4:0] calibrated;
    int waited;
    int index;

    initial begin
        reset_all();

        // Calibrate once, then convert with VIN placing each crossing. Near
        // full scale the ramp at this die's RC is clipped first, so from
        // there on a slower die places the crossing at mid-scale.
        set_die(13.5);
        calibrated = expected_search(129, 131);
        wake_up(3000, waited);
        place_crossing = 1'b1;

        foreach (crossings[i]) begin
            placed_periods = crossings[i];
            if (!place_crossing || !reachable(crossings[i], calibrated)) begin
                place_crossing = 1'b0;
                vin = VMID;
                die_for_crossing(crossings[i], calibrated, VMID - VLO);
            end
            index = ramps;
            wait_done(500, waited);
            check(dout === 8'(codes[i]), $sformatf("crossing %0.2f gave %0d, expected %0d", crossings[i], dout, codes[i]));
            check(ramp_length[index] == lengths[i],
                  $sformatf("crossing %0.2f ramp of %0d cycles, expected %0d", crossings[i], ramp_length[index], lengths[i]));
            check(ramp_trim[index] === calibrated, "conversion with the stored code");
            check(valid === 1'b1, "valid stays high between conversions");
        end
        power_down();

        // Bypass: nominal code, longer timeout, stored code untouched. Most
        // of these crossings lie beyond the ramp's reach at the design RC,
        // so a slower die places each of them at mid-scale.
        cal_bypass = 1'b1;
        place_crossing = 1'b0;
        vin = VMID;
        die_for_crossing(bypass_crossings[0], 5'b01100, VMID - VLO);
        @(negedge clk);
        en = 1'b1;
        cycles(4);
        check(sel_mid === 1'b0, "no calibration with cal_bypass");
        check(trim === 5'b01100, $sformatf("bypass trim %05b", trim));

        foreach (bypass_crossings[i]) begin
            die_for_crossing(bypass_crossings[i], 5'b01100, VMID - VLO);
            index = ramps;
            wait_done(600, waited);
            check(dout === 8'(bypass_codes[i]),
                  $sformatf("bypass crossing %0.1f gave %0d, expected %0d", bypass_crossings[i], dout, bypass_codes[i]));
            check(ramp_length[index] == bypass_lengths[i],
                  $sformatf("bypass crossing %0.1f ramp of %0d cycles, expected %0d",
                            bypass_crossings[i], ramp_length[index], bypass_lengths[i]));
            check(ramp_trim[index] === 5'b01100, "bypass ramp with the nominal code");
            check(ramp_cal[index] === 1'b0, "bypass ramp against VIN");
        end
        power_down();

        // A warm wake-up still finds the calibrated code
        cal_bypass = 1'b0;
        keep = 1'b1;
        place_crossing = 1'b1;
        placed_periods = 50.5;
        index = ramps;
        wake_up(400, waited);
        check(ramps - index == 1, "warm wake-up after bypass goes straight to a conversion");
        check(ramp_trim[index] === calibrated,
              $sformatf("stored code %05b after bypass, expected %05b", ramp_trim[index], calibrated));
        check(dout === 8'd50, "warm conversion code");
        power_down();

        finish_test("tb_convert");
    end

endmodule
