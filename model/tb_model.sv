// ============================================================================
// tb_model.sv   Sequencer and analog path model at one corner
// ============================================================================

`timescale 1ns / 1ps

module tb_model;

    // ------------------------------------------------------------------------
    // Clock and levels
    // ------------------------------------------------------------------------

    localparam real PERIOD     = 31.25;
    localparam real VLO        = 0.1;
    localparam real VMID       = 0.6;
    localparam real LOW_POINT  = 0.2;
    localparam real HIGH_POINT = 1.0;
    localparam real OVER_POINT = 1.08;

    // Cycles from EN rising, or from the last code, to the next code
    localparam int  DONE_LIMIT = 3000;
    localparam int  MARGIN_STEPS = 24;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b0;
    logic recal = 1'b0;
    logic cal_bypass = 1'b0;
    logic keep = 1'b0;
    real  vin = VMID;

    logic       cmp, ana_en, rst_int, trk, sel_mid, az, swp, lat_en, valid, done;
    logic [4:0] trim;
    logic [7:0] dout;

    initial forever #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    lt_sequencer dut (.*);

    lt_model #(.PERIOD(PERIOD * 1.0e-9)) analog (
        .clk, .ana_en, .rst_int, .trk, .sel_mid, .az, .swp, .lat_en, .trim,
        .vin, .vmid(VMID), .vlo(VLO), .cmp
    );

    // Parameters of the corner, written by the driver
`include "model_parameters.svh"

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic power_down();
        @(negedge clk);
        en = 1'b0;
        cycles(4);
    endtask

    // The next code, read half a period after DONE rises
    task automatic next_code(output int code, output real code_real);
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (done !== 1'b1 && waited < DONE_LIMIT);
        if (done !== 1'b1) $fatal(1, "tb_model: no code within %0d cycles", DONE_LIMIT);
        code = dout;
        code_real = analog.code_real;
    endtask

    // VIN is set while the sampler tracks or the converter sleeps, so the
    // conversion that ends with the next DONE holds it.
    task automatic convert(input real volts, output int code, output real code_real);
        vin = volts;
        if (en !== 1'b1) begin
            @(negedge clk);
            en = 1'b1;
        end
        next_code(code, code_real);
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    string mode;
    string results_path;
    string ramp_path;
    int    results;
    int    ramp_record;
    int    lines = 0;

    int  code_low, code_high, code_over, code_mid, ramp_code;
    real real_low, real_high, real_over, real_mid, ramp_real;
    real nominal_rc [32];

    task automatic write_points();
        $fdisplay(results, "point %.6f %0d %.9f", LOW_POINT, code_low, real_low);
        $fdisplay(results, "point %.6f %0d %.9f", HIGH_POINT, code_high, real_high);
        lines += 2;
    endtask

    // Cold wake-up and its search, conversions at the two gain points and
    // at 1.08 V, then one conversion per step of the ramp
    task automatic run_ramp();
        real first, step;
        int  points;
        if (!$value$plusargs("ramp=%s", ramp_path) || !$value$plusargs("ramp_first=%f", first) ||
            !$value$plusargs("ramp_step=%f", step) || !$value$plusargs("ramp_points=%d", points))
            $fatal(1, "tb_model: the ramp needs +ramp, +ramp_first, +ramp_step and +ramp_points");
        ramp_record = $fopen(ramp_path, "w");
        if (ramp_record == 0) $fatal(1, "tb_model: cannot write %s", ramp_path);

        convert(LOW_POINT, code_low, real_low);
        convert(HIGH_POINT, code_high, real_high);
        convert(OVER_POINT, code_over, real_over);
        $fdisplay(results, "trim %0d", trim);
        write_points();
        $fdisplay(results, "point %.6f %0d %.9f", OVER_POINT, code_over, real_over);
        lines += 2;

        for (int index = 0; index < points; index++) begin
            convert(first + index * step, ramp_code, ramp_real);
            $fdisplay(ramp_record, "%.12f %0d %.9f", vin, ramp_code, ramp_real);
        end
        $fdisplay(ramp_record, "end %0d", points);
        $fclose(ramp_record);
    endtask

    // CAL_BYPASS wake-up at the nominal code, a conversion at mid-scale,
    // then the two gain points in the order of the transistor deck
    task automatic run_bypass();
        cal_bypass = 1'b1;
        convert(VMID, code_mid, real_mid);
        convert(LOW_POINT, code_low, real_low);
        convert(HIGH_POINT, code_high, real_high);
        $fdisplay(results, "trim %0d", trim);
        $fdisplay(results, "point %.6f %0d %.9f", VMID, code_mid, real_mid);
        lines += 2;
        write_points();
    endtask

    // Cold wake-ups with every RC scaled by a common factor, each followed
    // by the two gain points
    task automatic run_window();
        real first, step, scale;
        int  points;
        if (!$value$plusargs("window_first=%f", first) || !$value$plusargs("window_step=%f", step) ||
            !$value$plusargs("window_points=%d", points))
            $fatal(1, "tb_model: the window needs +window_first, +window_step and +window_points");
        foreach (nominal_rc[code]) nominal_rc[code] = analog.rc[code];

        for (int index = 0; index < points; index++) begin
            scale = first + index * step;
            foreach (nominal_rc[code]) analog.rc[code] = nominal_rc[code] * scale;
            convert(LOW_POINT, code_low, real_low);
            convert(HIGH_POINT, code_high, real_high);
            $fdisplay(results, "window %.6f %0d %0d %.9f %0d %.9f",
                      scale, trim, code_low, real_low, code_high, real_high);
            lines++;
            power_down();
        end
    endtask

    // Cold wake-up with every RC scaled, returning the landing code
    task automatic landing(input real scale, output int code);
        foreach (nominal_rc[index]) analog.rc[index] = nominal_rc[index] * scale;
        convert(VMID, code_mid, real_mid);
        code = trim;
        power_down();
    endtask

    // RC scale, bisected within low to high, at which the calibration ramp
    // at code crosses at the time target
    task automatic scale_at_crossing(input int code, input real target, input real low_start,
                                     input real high_start, output real scale);
        real low = low_start, high = high_start, middle;
        for (int step = 0; step < MARGIN_STEPS; step++) begin
            middle = (low + high) / 2.0;
            foreach (nominal_rc[index]) analog.rc[index] = nominal_rc[index] * middle;
            if (analog.crossing_time(VMID - VLO, code) < target) low = middle;
            else high = middle;
        end
        scale = (low + high) / 2.0;
    endtask

    // RC scale of the landing edge between code and code - 1, within low
    // to high, where the search lands on code or above below the edge
    task automatic landing_edge(input int code, input real low_start, input real high_start,
                                output real scale);
        real low = low_start, high = high_start, middle;
        int  landed;
        for (int step = 0; step < MARGIN_STEPS; step++) begin
            middle = (low + high) / 2.0;
            landing(middle, landed);
            if (landed >= code) low = middle;
            else high = middle;
        end
        scale = (low + high) / 2.0;
    endtask

    // RC scale below which the search runs out of code at the top: the
    // landing edge between 30 and 31, then the scale at which the ramp at
    // code 31 crosses where the ramp at code 30 crossed on that edge, which
    // is where a bin of code 31 would end
    task automatic top_edge(output real scale);
        real boundary;
        landing_edge(31, 0.4, 1.5, boundary);
        foreach (nominal_rc[index]) analog.rc[index] = nominal_rc[index] * boundary;
        scale_at_crossing(31, analog.crossing_time(VMID - VLO, 30), 0.4, 1.5, scale);
    endtask

    // The same edge for code 0, from the landing edge between 1 and 0 and
    // the model's calibration crossing at codes 1 and 0, which share their
    // count rule
    task automatic bottom_edge(output real scale);
        real boundary;
        landing_edge(1, 0.5, 2.0, boundary);
        foreach (nominal_rc[index]) analog.rc[index] = nominal_rc[index] * boundary;
        scale_at_crossing(0, analog.crossing_time(VMID - VLO, 1), 0.5, 2.0, scale);
    endtask

    task automatic run_margin();
        real top, bottom;
        foreach (nominal_rc[code]) nominal_rc[code] = analog.rc[code];
        top_edge(top);
        bottom_edge(bottom);
        if (top < 0.401 || top > 1.499 || bottom < 0.501 || bottom > 1.999)
            $fatal(1, "tb_model: a code edge lies outside the RC scales searched (%f, %f)", top, bottom);
        $fdisplay(results, "margin %.9f %.9f", top, bottom);
        lines++;
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "tb_model: needs +mode and +results");
        results = $fopen(results_path, "w");
        if (results == 0) $fatal(1, "tb_model: cannot write %s", results_path);

        set_parameters();
        cycles(4);
        rst_n = 1'b1;
        cycles(2);

        if (mode == "ramp") run_ramp();
        else if (mode == "bypass") run_bypass();
        else if (mode == "window") run_window();
        else if (mode == "margin") run_margin();
        else $fatal(1, "tb_model: unknown mode %s", mode);

        $fdisplay(results, "end %0d", lines);
        $fclose(results);
        $finish;
    end

endmodule
