// ============================================================================
// lt_model.sv   Real-number model of the converter's analog path
// ============================================================================

`timescale 1ns / 1ps

module lt_model #(
    parameter real PERIOD = 31.25e-9
) (
    input  logic       clk,
    input  logic       ana_en,
    input  logic       rst_int,
    input  logic       trk,
    input  logic       sel_mid,
    input  logic       az,
    input  logic       swp,
    input  logic       lat_en,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vmid,
    input  real        vlo,
    output logic       cmp
);

    // ------------------------------------------------------------------------
    // Parameters, SI units
    // ------------------------------------------------------------------------

    // Written by the testbench before the first wake-up, and checked at
    // every wake-up
    real vref_diff;
    real rc [32];
    real ota_gain;
    real ota_out_min;
    real ota_out_max;
    real vcm_out;
    real ramp_delay;
    real coupling_ratio;
    real comp_offset;
    real comp_delay;
    real droop;

    localparam real NS           = 1.0e-9;
    localparam real NEVER        = 1.0e30;
    localparam int  NEWTON_STEPS = 60;
    localparam real NEWTON_DONE  = 1.0e-15;   // a thousandth of the time step

    function automatic bit parameters_valid();
        bit valid;
        valid = vref_diff > 0.0 && ota_gain > 0.0 && ota_out_max > vcm_out && vcm_out > ota_out_min &&
                ramp_delay >= 0.0 && coupling_ratio > 0.0 && comp_delay >= 0.0 &&
                comp_offset == comp_offset && droop == droop;
        foreach (rc[code]) valid &= rc[code] > 0.0 && rc[code] < NEVER;
        return valid;
    endfunction

    always @(posedge ana_en)
        if (!parameters_valid()) $fatal(1, "lt_model: a parameter is missing or out of range");

    // ------------------------------------------------------------------------
    // Sampler
    // ------------------------------------------------------------------------

    // The hold capacitors follow VIN (VMID with sel_mid) against VLO until
    // trk falls, then drift at the droop rate.
    real held_sample = 0.0;
    real hold_time = 0.0;

    always @(negedge trk) begin
        held_sample = (sel_mid === 1'b1) ? vmid - vlo : vin - vlo;
        hold_time   = $realtime * NS;
    end

    function automatic real held(input real when);
        return held_sample + droop * (when - hold_time);
    endfunction

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------

    // The OTA's finite gain makes a leaky integrator with the time constant
    // (1 + A) RC, heading for A times the reference difference.
    function automatic real time_constant(input int code);
        return (1.0 + ota_gain) * rc[code];
    endfunction

    function automatic real final_level();
        return vref_diff * ota_gain;
    endfunction

    // Largest difference that keeps both outputs inside their swing
    function automatic real output_reach();
        real above, below;
        above = ota_out_max - vcm_out;
        below = vcm_out - ota_out_min;
        return 2.0 * ((above < below) ? above : below);
    endfunction

    // Difference VOP - VON at t after the release edge, unclipped
    function automatic real ramp_unclipped(input real t, input int code);
        if (t <= ramp_delay) return 0.0;
        return final_level() * (1.0 - $exp(-(t - ramp_delay) / time_constant(code)));
    endfunction

    function automatic real ramp_difference(input real t, input int code);
        real ramp;
        ramp = ramp_unclipped(t, code);
        return (ramp < output_reach()) ? ramp : output_reach();
    endfunction

    // Time after the release edge at which the unclipped ramp reaches a level
    function automatic real ramp_time(input real level, input int code);
        if (level <= 0.0) return ramp_delay;
        if (level >= final_level()) return NEVER;
        return ramp_delay - time_constant(code) * $ln(1.0 - level / final_level());
    endfunction

    // ------------------------------------------------------------------------
    // Comparator threshold
    // ------------------------------------------------------------------------

    // VOP rises against VON. The swap moves the preamplifier inputs by the
    // held difference through Cc, and the ramp brings them back through Cr,
    // so the preamplifier crosses where VOP - VON reaches the held difference
    // scaled by the coupling ratio. The offset is referred to the held input.
    function automatic real trip_level(input real held_level);
        return coupling_ratio * (held_level + comp_offset);
    endfunction

    // Time after the release edge at which the ramp reaches the trip level,
    // with held_level the held difference at the release edge
    function automatic real crossing_time(input real held_level, input int code);
        real level, drift, reach, reach_time, t, error, slope, step;
        bit  converged;

        level = trip_level(held_level);
        drift = coupling_ratio * droop;
        reach = output_reach();
        reach_time = ramp_time(reach, code);

        // Trip level below the reset level, at the release or later
        if (level < 0.0) return 0.0;
        if (drift < 0.0 && level + drift * ramp_delay < 0.0) return -level / drift;

        if (drift == 0.0) return (level < reach) ? ramp_time(level, code) : NEVER;

        // With droop the trip level moves as a line. Ramp less trip level is
        // concave, so Newton's method from the ramp start rises to the first
        // root and stops short of it only where the ramp turns away.
        t = ramp_delay;
        converged = 1'b0;
        for (int iteration = 0; iteration < NEWTON_STEPS && !converged; iteration++) begin
            error = ramp_unclipped(t, code) - (level + drift * t);
            slope = final_level() / time_constant(code) * $exp(-(t - ramp_delay) / time_constant(code)) - drift;
            if (slope <= 0.0) break;
            step = error / slope;
            t = t - step;
            converged = step <= NEWTON_DONE && step >= -NEWTON_DONE;
        end
        if (converged && t <= reach_time) return t;
        if (!converged && slope > 0.0) $fatal(1, "lt_model: crossing did not converge in %0d steps", NEWTON_STEPS);

        // On the clipped ramp only a falling trip level still crosses
        if (drift < 0.0) return (reach - level) / drift;
        return NEVER;
    endfunction

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------

    // The ramp is timed from the clock edge that releases the reset, which
    // rst_int follows within a few gate delays.
    real clock_edge = 0.0;
    real release_edge = 0.0;
    real release_time = 0.0;
    real crossing = NEVER;
    bit  ramping = 1'b0;
    bit  crossing_known = 1'b0;

    // Real-valued code of the last ramp: rst_int falling to the crossing, in
    // clock periods, or NaN when the ramp stopped first
    real code_real = 0.0;

    always @(clk) clock_edge = $realtime * NS;

    always @(negedge rst_int) if (ana_en === 1'b1) begin
        release_edge   = clock_edge;
        release_time   = $realtime * NS;
        crossing_known = !$isunknown(trim);
        if (crossing_known) crossing = release_edge + crossing_time(held(release_edge), trim);
        ramping = 1'b1;
    end

    always @(posedge rst_int) if (ramping) begin
        ramping = 1'b0;
        if (crossing_known && crossing <= $realtime * NS) code_real = (crossing - release_time) / PERIOD;
        else code_real = 0.0 / 0.0;
    end

    // ------------------------------------------------------------------------
    // Latch clock gate
    // ------------------------------------------------------------------------

    // As sky130_fd_sc_hd__dlclkp_1 in the analog top
    logic gate_open = 1'b0;
    logic latch_clock;

    always @(clk or lat_en) if (!clk) gate_open = lat_en;
    assign latch_clock = clk & gate_open;

    // ------------------------------------------------------------------------
    // StrongARM and SR latch
    // ------------------------------------------------------------------------

    // Each latch edge decides whether the ramp is past the trip level, and
    // the SR latch shows it comp_delay later and holds it to the next edge.
    // An edge outside a swapped, held ramp has no meaningful decision.
    logic latch_q = 1'b0;
    logic decision;

    always @(posedge latch_clock) begin
        if (!ramping || !crossing_known || trk !== 1'b0 || az !== 1'b0 || swp !== 1'b1) decision = 1'bx;
        else decision = $realtime * NS > crossing;
        latch_q <= #(comp_delay / NS) decision;
    end

    // Power-down clears the SR latch
    always @(posedge ana_en or negedge ana_en) begin
        latch_q  = 1'b0;
        ramping  = 1'b0;
    end

    assign cmp = (ana_en === 1'b1) ? latch_q : 1'b0;

endmodule
