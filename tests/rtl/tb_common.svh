// ============================================================================
// tb_common.svh   Shared testbench body around the analog path model
// ============================================================================

    // ------------------------------------------------------------------------
    // Clock and stimulus
    // ------------------------------------------------------------------------

    localparam real PERIOD      = 31.25;

    // Calibration ramps start on the falling edge, conversions on the rising
    localparam real CAL_START   = 0.5;
    localparam int  WATCHDOG    = 400000;

    // Gate models take 1 ns per cell, so asynchronous paths get a few
`ifdef GATE_LEVEL
    localparam real ASYNC_DELAY = 5.0;
`else
    localparam real ASYNC_DELAY = 1.0;
`endif

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b0;
    logic recal = 1'b0;
    logic cal_bypass = 1'b0;
    logic keep = 1'b0;
    logic cmp;
    bit   clock_run = 1'b1;

    logic       ana_en, rst_int, trk, sel_mid, az, swp, lat_en, valid, done;
    logic [4:0] trim;
    logic [7:0] dout;

    // The clock stops low, after finishing a high half period
    initial forever begin
        #(PERIOD / 2);
        if (clock_run || clk) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

`ifdef GATE_LEVEL
    lt_sequencer dut (
        .clk, .en, .rst_n, .recal, .cal_bypass, .keep, .cmp,
        .ana_en, .rst_int, .trk, .sel_mid, .az, .swp, .lat_en,
        .trim, .dout, .valid, .done
    );
`else
    lt_sequencer dut (.*);
`endif

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int cycle = 0;

    always @(posedge clk) cycle <= cycle + 1;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns (cycle %0d): %s", $realtime, cycle, message);
        end
    endtask

    task automatic finish_test(input string name);
        $display("RESULT %s checks=%0d failures=%0d unknown=%0d", name, checks, failures, unknown_outputs);
        $finish;
    endtask

    initial begin
        #(PERIOD * WATCHDOG);
        check(1'b0, "watchdog expired");
        finish_test("watchdog");
    end

    // ------------------------------------------------------------------------
    // Analog path
    // ------------------------------------------------------------------------

    localparam real VLO  = 0.1;
    localparam real VMID = 0.6;
    localparam real LSB  = 1.0 / 256.0;

    real  vin = VMID;
    logic model_cmp;

    lt_model #(.PERIOD(PERIOD * 1.0e-9)) analog (
        .clk, .ana_en, .rst_int, .trk, .sel_mid, .az, .swp, .lat_en, .trim,
        .vin, .vmid(VMID), .vlo(VLO), .cmp(model_cmp)
    );

`include "model_design.svh"

    initial set_design_values();

    // The die's RC at every code follows the bank, scaled so that code
    // die_code (any real value) meets the target
    real die_code = DESIGN_CODE;

    task automatic set_die(input real code);
        die_code = code;
        for (int n = 0; n < 32; n++) analog.rc[n] = RC_TARGET * (BANK_FIXED + real'(n)) / (BANK_FIXED + code);
    endtask

    // Crossing of a ramp in periods from its release edge. The design
    // values hold no droop, so the held level is the same at every edge.
    function automatic real ramp_periods(input real held, input logic [4:0] code);
        return analog.crossing_time(held, code) / (PERIOD * 1.0e-9);
    endfunction

    function automatic real cal_periods(input logic [4:0] code);
        return ramp_periods(VMID - VLO, code);
    endfunction

    // Held level whose conversion crosses at this many periods. Before the
    // ramp's intercept that is a level at or below VLO, which reads crossed
    // from the release, and past the ramp's reach it is one that never does.
    function automatic real held_for(input real periods, input logic [4:0] code);
        return analog.ramp_difference(periods * PERIOD * 1.0e-9, code) / analog.coupling_ratio - analog.comp_offset;
    endfunction

    // Whether the ramp at this code gets this far before it is clipped
    function automatic bit reachable(input real periods, input logic [4:0] code);
        return periods * PERIOD * 1.0e-9 < analog.ramp_time(analog.output_reach(), code);
    endfunction

    // Sets the die so that a ramp at this code and held level crosses at this
    // many periods from its release
    task automatic die_for_crossing(input real periods, input logic [4:0] code, input real held);
        real ratio;
        ratio = -$ln(1.0 - analog.trip_level(held) / analog.final_level());
        set_die(RC_TARGET * (BANK_FIXED + real'(code)) * (1.0 + analog.ota_gain) * ratio /
                (periods * PERIOD * 1.0e-9 - analog.ramp_delay) - BANK_FIXED);
    endtask

    // With place_crossing set, VIN is driven while the sampler tracks so
    // that the conversion at the code in use crosses at placed_periods.
    bit  place_crossing = 1'b0;
    real placed_periods = 128.0;

    always @(negedge clk) if (place_crossing && trk === 1'b1) vin = VLO + held_for(placed_periods, trim);

    // Stale decision: the SR latch is set through every auto-zero, and the
    // comparator output reads crossed while az is high
    bit stale_in_zero = 1'b0;

    always @(negedge az) if (stale_in_zero) analog.latch_q = 1'b1;

    assign cmp = model_cmp | (stale_in_zero & az);

    // Ramp start and latch edges, rounded to half periods against gate delays
    realtime ramp_start = 0.0;

    always @(negedge rst_int) ramp_start = $realtime;

    function automatic real half_periods(input realtime span);
        return real'($rtoi(2.0 * span / PERIOD + 0.5)) / 2.0;
    endfunction

    // ------------------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------------------

    function automatic int floor_code(input real counts);
        return $rtoi(counts);
    endfunction

    // Binary search on the model, with its calibration timeout. The latch
    // edges sit CAL_START periods earlier on a calibration ramp from trial
    // code CAL_LOW_CODES up, and where they are on a conversion below it.
    localparam int CAL_LOW_CODES = 8;

    function automatic logic [4:0] expected_search(input int threshold, input int timeout);
        logic [4:0] result = 5'b00000;
        for (int k = 4; k >= 0; k--) begin
            logic [4:0] candidate = result | (5'b00001 << k);
            real counts = cal_periods(candidate) + ((candidate < CAL_LOW_CODES) ? 0.0 : CAL_START);
            if (counts < real'(timeout + 1) && floor_code(counts) <= threshold) result = candidate;
        end
        return result;
    endfunction

    function automatic int expected_code(input real counts, input int timeout);
        int code;
        if (counts >= real'(timeout + 1)) code = timeout;
        else code = floor_code(counts);
        return (code > 255) ? 255 : code;
    endfunction

    // ------------------------------------------------------------------------
    // Ramp monitor
    // ------------------------------------------------------------------------

    localparam int MAX_RAMPS = 1024;

    int         ramps = 0;
    realtime    ramp_edge = 0.0;
    logic [4:0] ramp_trim [MAX_RAMPS];
    logic       ramp_cal  [MAX_RAMPS];
    int         ramp_length [MAX_RAMPS];
    realtime    trk_fall = 0.0, az_fall = 0.0, swp_rise = 0.0;
    bit         check_start_order = 1'b1;

    always @(negedge trk) trk_fall = $realtime;
    always @(negedge az) az_fall = $realtime;
    always @(posedge swp) swp_rise = $realtime;

    function automatic bit one_period(input realtime later, input realtime earlier);
        return (later - earlier > PERIOD - 2.0) && (later - earlier < PERIOD + 2.0);
    endfunction

    // Calibration ramps from code 8 up start on the falling edge
    function automatic logic late_ramp();
        return (sel_mid === 1'b1) && (trim >= 5'd8);
    endfunction

    // Rising clock edge that starts each ramp's count
    always @(negedge rst_int) ramp_edge = late_ramp() ? $realtime - CAL_START * PERIOD : $realtime;

    always @(negedge rst_int) if (ana_en === 1'b1) begin
        if (ramps < MAX_RAMPS) begin
            ramp_trim[ramps] = trim;
            ramp_cal[ramps]  = sel_mid;
            ramp_length[ramps] = -1;
        end
        ramps++;
        if (check_start_order) begin
            check(one_period(az_fall, trk_fall), "az must fall one cycle after trk");
            check(one_period(swp_rise, az_fall), "swp must rise one cycle after az falls");
            if (late_ramp())
                check(one_period($realtime - CAL_START * PERIOD, swp_rise),
                      "calibration ramp from code 8 up must start one and a half cycles after swp rises");
            else
                check(one_period($realtime, swp_rise), "ramp must start one cycle after swp rises");
            @(negedge clk);
            check(lat_en === 1'b1, "lat_en must rise with the ramp start");
        end
    end

    always @(posedge rst_int) begin
        if (ramps > 0 && ramps <= MAX_RAMPS && ramp_length[ramps-1] < 0)
            ramp_length[ramps-1] = $rtoi(($realtime - ramp_edge) / PERIOD + 0.5);
    end

    // DONE must be a single-cycle pulse, and VALID must follow the first code
    logic done_before = 1'b0;
    always @(negedge clk) begin
        if (done === 1'b1) begin
            check(done_before !== 1'b1, "done high for more than one cycle");
            check(valid === 1'b1, "valid must be high with done");
        end
        done_before = done;
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic reset_all();
        en = 1'b0;
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(2);
    endtask

    task automatic power_down();
        @(negedge clk);
        en = 1'b0;
        cycles(4);
    endtask

    // Returns the cycles from EN rising to the next DONE pulse
    task automatic wait_done(input int limit, output int waited);
        waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (done !== 1'b1 && waited < limit);
        check(done === 1'b1, $sformatf("no done within %0d cycles", limit));
    endtask

    task automatic wake_up(input int limit, output int waited);
        @(negedge clk);
        en = 1'b1;
        wait_done(limit, waited);
    endtask

    // Counts unknown output bits
    function automatic int unknown_bits();
        logic [21:0] outputs = {ana_en, rst_int, trk, sel_mid, az, swp, lat_en, trim, dout, valid, done};
        int count = 0;
        for (int i = 0; i < 22; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic bit powered_down();
        return ana_en === 1'b0 && rst_int === 1'b1 && trk === 1'b0 && sel_mid === 1'b0 &&
               az === 1'b0 && swp === 1'b0 && lat_en === 1'b0 && valid === 1'b0;
    endfunction
