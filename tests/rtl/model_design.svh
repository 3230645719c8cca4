// ============================================================================
// model_design.svh   Design values of the analog path for the testbenches
// ============================================================================

    // These are design values typed in from the signal path's budget, not
    // the output of a simulation. The bank is a fixed 35.3 units plus binary
    // units, and the input resistors put the RC target at code 12. The OTA
    // keeps a gain of 3000 up to a 1.0 V output difference and no further.
    localparam real RC_TARGET   = 4.0e-6;
    localparam real BANK_FIXED  = 35.3;
    localparam real DESIGN_CODE = 12.0;

    task automatic set_design_values();
        analog.vref_diff      = 0.5;
        analog.ota_points     = 2;
        analog.ota_level[0]   = 0.0;
        analog.ota_level[1]   = 1.0;
        analog.ota_gain_at[0] = 3000.0;
        analog.ota_gain_at[1] = 3000.0;
        analog.ramp_delay     = 12.5e-9;     // 0.4 clock periods
        analog.coupling_ratio = 1.0;
        analog.comp_offset    = 0.0;
        analog.comp_delay     = 3.0e-9;
        analog.droop          = 0.0;
        for (int code = 0; code < 32; code++) analog.delay_shift[code] = 0.0;
        analog.prepare();
        set_die(DESIGN_CODE);
    endtask
