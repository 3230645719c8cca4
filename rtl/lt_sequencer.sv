// ============================================================================
// lt_sequencer.sv   Wake, RC calibration search and conversion sequencer
// ============================================================================

`timescale 1ns / 1ps

module lt_sequencer #(
    parameter int unsigned WAKE_CYCLES       = 96,
    parameter int unsigned RESET_CYCLES      = 32,
    parameter int unsigned CAL_THRESHOLD     = 129,
    parameter logic [4:0]  CAL_LOW_CODES     = 5'd8,
    parameter int unsigned CAL_TIMEOUT       = 131,
    parameter int unsigned CONV_TIMEOUT      = 255,
    parameter int unsigned BYPASS_TIMEOUT    = 383,
    parameter logic [4:0]  NOMINAL_TRIM      = 5'b01100
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       cal_bypass,
    input  logic       keep,
    input  logic       cmp,
    output logic       ana_en,
    output logic       rst_int,
    output logic       trk,
    output logic       sel_mid,
    output logic       az,
    output logic       swp,
    output logic       lat_en,
    output logic [4:0] trim,
    output logic [7:0] dout,
    output logic       valid,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    // The sample taken at E(n+1) holds the decision of En, and the code of
    // that decision is n - 1, so the code is the ramp count less two.
    localparam int unsigned LATENCY = 2;
    localparam int unsigned COUNT_BITS = 9;

    typedef logic [COUNT_BITS-1:0] count_t;

    localparam count_t WAKE_LAST   = count_t'(WAKE_CYCLES - 1);
    localparam count_t RESET_LAST  = count_t'(RESET_CYCLES - 1);
    localparam count_t CAL_STOP    = count_t'(CAL_TIMEOUT);
    localparam count_t CONV_STOP   = count_t'(CONV_TIMEOUT);
    localparam count_t BYPASS_STOP = count_t'(BYPASS_TIMEOUT);
    localparam count_t THRESHOLD   = count_t'(CAL_THRESHOLD);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        RESET,
        START_TRACK,
        START_ZERO,
        START_SWAP,
        RAMP
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset domains
    // ------------------------------------------------------------------------

    // EN low clears the phase machine at once, because CLK may stop with it.
    // The stored code and its flag live in the RST_N domain only.
    logic run_rst_n;
    assign run_rst_n = en & rst_n;

    // RECAL clears the flag asynchronously for the same reason.
    logic flag_rst_n;
    assign flag_rst_n = rst_n & ~recal;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic       en_meta, en_synced;
    phase_t     phase, phase_next;
    count_t     count, count_next;
    logic       cmp_sample;

    logic       calibrating, calibrating_next;
    logic       bypass, bypass_next;
    logic [4:0] trial, trial_next;
    logic [4:0] trial_bit, trial_bit_next;
    logic       commit_pending, commit_pending_next;
    logic       sel_mid_next;

    logic [4:0] stored_code;
    logic       stored_valid;

    logic       rst_ramp;
    logic       rst_late;

    // ------------------------------------------------------------------------
    // Decision and timeout
    // ------------------------------------------------------------------------

    count_t code_raw;
    count_t timeout;
    logic   sample_valid;
    logic   crossed;
    logic   timed_out;
    logic   ramp_stop;
    logic   low_trial;
    logic   bit_kept;
    logic [7:0] code;

    assign code_raw     = count - count_t'(LATENCY);
    assign sample_valid = count >= count_t'(LATENCY);
    assign timeout      = calibrating ? CAL_STOP : (bypass ? BYPASS_STOP : CONV_STOP);
    assign crossed      = sample_valid & cmp_sample;
    assign timed_out    = sample_valid & (code_raw >= timeout);
    assign ramp_stop    = (phase == RAMP) & (crossed | timed_out);
    assign bit_kept     = crossed & (code_raw <= THRESHOLD);
    assign code         = (code_raw > count_t'(255)) ? 8'd255 : code_raw[7:0];

    // Trial codes below CAL_LOW_CODES are where a slow, high-RC part lands.
    // Every trial code keeps the same count, and the low codes get their
    // later edge from the ramp's release (integrator reset, below).
    assign low_trial = trial < CAL_LOW_CODES;

    // ------------------------------------------------------------------------
    // Phase machine
    // ------------------------------------------------------------------------

    logic wake_cold;
    logic last_step;
    logic search_start;
    logic search_end;
    logic conversion_end;

    assign wake_cold      = ~cal_bypass & ~(keep & stored_valid);
    assign search_start   = (phase == IDLE) & en_synced & wake_cold;
    assign last_step      = trial_bit == 5'b00001;
    assign search_end     = ramp_stop & calibrating & last_step;
    assign conversion_end = ramp_stop & ~calibrating;

    always_comb begin
        phase_next          = phase;
        count_next          = count + count_t'(1);
        calibrating_next    = calibrating;
        bypass_next         = bypass;
        trial_next          = trial;
        trial_bit_next      = trial_bit;
        commit_pending_next = 1'b0;
        sel_mid_next        = sel_mid;

        case (phase)
            IDLE: begin
                count_next = '0;
                if (en_synced) begin
                    phase_next       = WAKE;
                    bypass_next      = cal_bypass;
                    calibrating_next = wake_cold;
                    sel_mid_next     = wake_cold;
                    trial_next       = 5'b10000;
                    trial_bit_next   = 5'b10000;
                end
            end

            WAKE: begin
                if (count == WAKE_LAST) phase_next = START_TRACK;
            end

            RESET: begin
                if (count == RESET_LAST) phase_next = START_TRACK;
            end

            START_TRACK: phase_next = START_ZERO;

            START_ZERO: phase_next = START_SWAP;

            START_SWAP: begin
                phase_next = RAMP;
                count_next = '0;
            end

            RAMP: begin
                if (ramp_stop) begin
                    phase_next = RESET;
                    count_next = '0;

                    // Search step, most significant bit first
                    if (calibrating) begin
                        trial_next     = (bit_kept ? trial : (trial & ~trial_bit)) | (trial_bit >> 1);
                        trial_bit_next = trial_bit >> 1;
                        if (last_step) begin
                            calibrating_next    = 1'b0;
                            commit_pending_next = 1'b1;
                            sel_mid_next        = 1'b0;
                        end
                    end
                end
            end

            default: phase_next = IDLE;
        endcase
    end

    // ------------------------------------------------------------------------
    // Run domain registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge run_rst_n) begin
        if (!run_rst_n) begin
            en_meta        <= 1'b0;
            en_synced      <= 1'b0;
            phase          <= IDLE;
            count          <= '0;
            cmp_sample     <= 1'b0;
            calibrating    <= 1'b0;
            bypass         <= 1'b0;
            trial          <= 5'b00000;
            trial_bit      <= 5'b00000;
            commit_pending <= 1'b0;
            ana_en         <= 1'b0;
            rst_ramp       <= 1'b1;
            trk            <= 1'b0;
            sel_mid        <= 1'b0;
            az             <= 1'b0;
            swp            <= 1'b0;
            lat_en         <= 1'b0;
            valid          <= 1'b0;
            done           <= 1'b0;
        end else begin
            en_meta        <= 1'b1;
            en_synced      <= en_meta;
            phase          <= phase_next;
            count          <= count_next;
            cmp_sample     <= cmp;
            calibrating    <= calibrating_next;
            bypass         <= bypass_next;
            trial          <= trial_next;
            trial_bit      <= trial_bit_next;
            commit_pending <= commit_pending_next;
            sel_mid        <= sel_mid_next;

            // Outputs decoded from the next phase, so each is a flop
            ana_en  <= phase_next != IDLE;
            rst_ramp <= phase_next != RAMP;
            trk     <= (phase_next == WAKE) | (phase_next == RESET);
            az      <= (phase_next == WAKE) | (phase_next == RESET) | (phase_next == START_TRACK);
            swp     <= (phase_next == START_SWAP) | (phase_next == RAMP);
            lat_en  <= phase_next == RAMP;

            done <= conversion_end;
            if (conversion_end) valid <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Integrator reset
    // ------------------------------------------------------------------------

    // A calibration ramp from trial code 8 up is released on the falling
    // edge, half a period after its conversion counterpart. Every latch edge
    // then falls half a period earlier on the ramp, so its last kept crossing
    // is 129.5 periods of ramp. Below code 8, where the slow high-RC part
    // lands, the ramp is released on the rising edge and the last kept
    // crossing is 130.0 periods. Only one term of the OR changes at any edge,
    // so rst_int can't glitch.
    always_ff @(negedge clk or negedge run_rst_n) begin
        if (!run_rst_n) rst_late <= 1'b1;
        else rst_late <= rst_ramp;
    end

    assign rst_int = rst_ramp | (rst_late & calibrating & ~low_trial);

    // ------------------------------------------------------------------------
    // Stored code and output code
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored_code <= NOMINAL_TRIM;
            dout        <= 8'd0;
        end else begin
            if (search_end) stored_code <= trial_next;
            if (conversion_end) dout <= code;
        end
    end

    // The flag follows the write by one cycle and needs the phase machine
    // still running, so EN falling on the write never validates a torn code.
    always_ff @(posedge clk or negedge flag_rst_n) begin
        if (!flag_rst_n) stored_valid <= 1'b0;
        else if (commit_pending) stored_valid <= 1'b1;
        else if (search_start) stored_valid <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Capacitor code in use
    // ------------------------------------------------------------------------

    assign trim = bypass ? NOMINAL_TRIM : (calibrating ? trial : stored_code);

endmodule
