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

    localparam int  CODES       = 32;
    localparam int  OTA_MAX     = 64;

    // Written by the testbench before the first wake-up, and checked at
    // every wake-up. The ramp delay is measured at code LAG_CODE and each
    // code adds its own shift. The OTA characteristic gives the incremental
    // gain at rising output differences from the balance (level 0).
    localparam int  LAG_CODE    = 12;

    real vref_diff;
    real rc [CODES];
    real ramp_delay;
    real delay_shift [CODES];
    int  ota_points;
    real ota_level [OTA_MAX];
    real ota_gain_at [OTA_MAX];
    real coupling_ratio;
    real comp_offset;
    real comp_delay;
    real droop;

    // Derived by prepare()
    real ota_gain;
    real reach;
    int  reach_point;
    real ground_at [OTA_MAX];
    real tau_at [OTA_MAX];

    localparam real NS           = 1.0e-9;
    localparam real NEVER        = 1.0e30;
    localparam int  SUBSTEPS     = 16;
    localparam int  NEWTON_STEPS = 60;
    localparam real NEWTON_DONE  = 1.0e-15;   // a thousandth of the time step

    function automatic bit parameters_valid();
        bit valid;
        valid = vref_diff > 0.0 && ramp_delay >= 0.0 && coupling_ratio > 0.0 && comp_delay >= 0.0 &&
                comp_offset == comp_offset && droop == droop &&
                ota_points >= 2 && ota_points <= OTA_MAX && ota_level[0] == 0.0;
        foreach (rc[code]) valid &= rc[code] > 0.0 && rc[code] < NEVER && ramp_delay + delay_shift[code] >= 0.0;
        for (int point = 0; valid && point < ota_points; point++) begin
            valid &= ota_gain_at[point] > 0.0 && ota_gain_at[point] < NEVER;
            if (point > 0) valid &= ota_level[point] > ota_level[point - 1];
        end
        return valid;
    endfunction

    always @(posedge ana_en) begin
        if (!parameters_valid()) $fatal(1, "lt_model: a parameter is missing or out of range");
        prepare();
    end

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

    // With V = VOP - VON and the virtual-ground difference g(V), the integral
    // of dV/a from the balance, each half-circuit gives
    //   (Vref - g)/RC = d(V + g)/dt,  so  dV/dt = (Vref - g)/(RC (1 + 1/a)).
    // RC is the network's own, without the finite-gain term, which the block
    // run divides out of the measured slope. Time then scales with RC alone:
    // t(V) = delay + RC tau(V), tau(V) the integral of (1 + 1/a)/(Vref - g).

    function automatic int interval(input real level);
        int point = 0;
        while (point < ota_points - 2 && level > ota_level[point + 1]) point++;
        return point;
    endfunction

    // 1/a is linear in V between points, so g is quadratic there
    function automatic real inverse_in(input int point, input real level);
        return 1.0 / ota_gain_at[point] + (1.0 / ota_gain_at[point + 1] - 1.0 / ota_gain_at[point]) *
               (level - ota_level[point]) / (ota_level[point + 1] - ota_level[point]);
    endfunction

    function automatic real slope_in(input int point, input real level);
        real inverse, ground;
        inverse = inverse_in(point, level);
        ground = ground_at[point] + (level - ota_level[point]) * (1.0 / ota_gain_at[point] + inverse) / 2.0;
        return (1.0 + inverse) / (vref_diff - ground);
    endfunction

    // dtau/dV
    function automatic real tau_slope(input real level);
        return slope_in(interval(level), level);
    endfunction

    // Simpson's rule from the point below
    function automatic real tau(input real level);
        int  point;
        real low, width, sum;
        point = interval(level);
        low = ota_level[point];
        width = (level - low) / SUBSTEPS;
        if (width <= 0.0) return tau_at[point];
        sum = slope_in(point, low) + slope_in(point, level);
        for (int step = 1; step < SUBSTEPS; step++)
            sum += ((step % 2) ? 4.0 : 2.0) * slope_in(point, low + step * width);
        return tau_at[point] + sum * width / 3.0;
    endfunction

    // Tables at the points. The ramp ends at the last point before g
    // reaches Vref or at the table's end, and never crosses beyond.
    function automatic void prepare();
        ota_gain = ota_gain_at[0];
        ground_at[0] = 0.0;
        tau_at[0] = 0.0;
        reach_point = 0;
        for (int point = 1; point < ota_points; point++) begin
            ground_at[point] = ground_at[point - 1] + (ota_level[point] - ota_level[point - 1]) *
                               (1.0 / ota_gain_at[point - 1] + 1.0 / ota_gain_at[point]) / 2.0;
            if (ground_at[point] >= vref_diff) break;
            tau_at[point] = tau(ota_level[point]);
            reach_point = point;
        end
        reach = ota_level[reach_point];
        if (reach_point == 0) $fatal(1, "lt_model: the ramp stops before the first point of the OTA characteristic");
    endfunction

    function automatic real start_delay(input int code);
        return ramp_delay + delay_shift[code];
    endfunction

    // Level at which the ramp would settle if the balance gain held throughout
    function automatic real final_level();
        return vref_diff * ota_gain;
    endfunction

    // Largest difference that the ramp reaches
    function automatic real output_reach();
        return reach;
    endfunction

    // Time after the release edge at which the ramp reaches a level
    function automatic real ramp_time(input real level, input int code);
        if (level <= 0.0) return start_delay(code);
        if (level > reach) return NEVER;
        return start_delay(code) + rc[code] * tau(level);
    endfunction

    // Difference VOP - VON at t after the release edge, held at the reach
    function automatic real ramp_difference(input real t, input int code);
        real target, level, low, high, error, step;
        if (t <= start_delay(code)) return 0.0;
        target = (t - start_delay(code)) / rc[code];
        if (target >= tau(reach)) return reach;
        low = 0.0;
        high = reach;
        level = target * vref_diff;
        for (int iteration = 0; iteration < NEWTON_STEPS; iteration++) begin
            if (level <= low || level >= high) level = (low + high) / 2.0;
            error = tau(level) - target;
            if (error < 0.0) low = level;
            else high = level;
            step = error / tau_slope(level);
            level = level - step;
            if (((step < 0.0) ? -step : step) * rc[code] <= NEWTON_DONE) return level;
        end
        $fatal(1, "lt_model: ramp level did not converge in %0d steps", NEWTON_STEPS);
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
        real level, drift, gap, low, high, ramp, slope, step;

        level = trip_level(held_level);
        drift = coupling_ratio * droop;

        // Trip level below the reset level, at the release or later
        if (level < 0.0) return 0.0;
        if (drift < 0.0 && level + drift * start_delay(code) < 0.0) return -level / drift;
        if (drift == 0.0) return (level < reach) ? ramp_time(level, code) : NEVER;

        // With droop the trip level moves as a line in time, and the search
        // runs on the ramp's level, where the time is explicit. A falling
        // trip level gives a rising gap with one root, kept inside its
        // bracket. A rising one gives a concave gap, so Newton's method from
        // the ramp start rises to the first root or stops where none is left.
        low = 0.0;
        high = reach;
        if (drift < 0.0 && reach - level - drift * ramp_time(reach, code) < 0.0) return NEVER;
        ramp = (drift < 0.0) ? level : 0.0;
        for (int iteration = 0; iteration < NEWTON_STEPS; iteration++) begin
            if (drift < 0.0 && (ramp <= low || ramp >= high)) ramp = (low + high) / 2.0;
            gap = ramp - level - drift * ramp_time(ramp, code);
            if (gap < 0.0) low = ramp;
            else high = ramp;
            slope = 1.0 - drift * rc[code] * tau_slope(ramp);
            if (slope <= 0.0) return NEVER;
            step = gap / slope;
            ramp = ramp - step;
            if (ramp > reach && drift > 0.0) return NEVER;
            if (((step < 0.0) ? -step : step) * rc[code] * tau_slope(ramp) <= NEWTON_DONE)
                return ramp_time(ramp, code);
        end
        $fatal(1, "lt_model: crossing did not converge in %0d steps", NEWTON_STEPS);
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
