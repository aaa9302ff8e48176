// =====================================================================
// scrampkey_model.sv   Real-number model of the PUF macro
// =====================================================================
`timescale 1ns/1ps

module scrampkey_model #(
    parameter int  SEED              = 1,

    // start-up, offsets referred to the Q-side pull-up, positive towards Q high
    parameter real SIGMA_MV          = 60.0,
    parameter real NOISE_MV          = 3.4,
    parameter real SYSTEMATIC_20_MV  = 0.0,
    parameter real SYSTEMATIC_200_MV = 0.0,
    parameter real RAMP_NS           = 60.0,

    // pin timing. T_DONE_NS is the datasheet's wait for DONE, above the
    // latest DONE at the 200 ns end of the ramp window (463.2 ns, ss_hot,
    // extracted core, make ramp-200 on 2a8c498).
    parameter real T_DONE_NS         = 500.0,
    parameter real T_OFF_NS          = 200.0,
    parameter real SETUP_NS          = 2.0,
    parameter real HOLD_NS           = 8.0,

    // read path, times from the WLCLK rise
    parameter real VDD_MV            = 1800.0,
    parameter real T_WL_NS           = 1.0,
    parameter real T_SAE_NS          = 2.5,
    parameter real I_READ_UA         = 20.0,
    parameter real C_BL_FF           = 60.0,
    parameter real TAU_NS            = 0.1,
    parameter real T_0_NS            = 0.3,
    parameter real V_SWING_MV        = 1800.0,
    parameter real T_LATCH_NS        = 0.4,
    parameter real SIGMA_SA_MV       = 12.0,
    parameter real K_SIGMA           = 5.0
) (
    input  logic       VDD,
    input  logic       VSS,
    input  logic       EN,
    input  logic       WLCLK,
    input  logic [4:0] A,
    input  logic       WE,
    input  logic [7:0] D,
    output logic [7:0] Q
);

    localparam int  CELLS = 256;
    localparam real SCALE = 1.0e6;

    // -----------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------

    // Systematic offset as a fixed part plus a part that follows the
    // slew of VDDA, fitted through the two ends of the ramp window.
    function automatic real systematic_mv(input real ramp_ns);
        real slope, fixed;
        slope = (SYSTEMATIC_20_MV - SYSTEMATIC_200_MV) / (1.0 / 20.0 - 1.0 / 200.0);
        fixed = SYSTEMATIC_20_MV - slope / 20.0;
        return fixed + slope / ramp_ns;
    endfunction

    // Split on DL and DLB when SAE rises, clamped at the supply
    function automatic real split_mv();
        real developed;
        developed = I_READ_UA * (T_SAE_NS - T_WL_NS) / C_BL_FF * 1.0e3;
        return (developed < VDD_MV) ? developed : VDD_MV;
    endfunction

    function automatic logic split_resolves();
        return split_mv() >= K_SIGMA * SIGMA_SA_MV;
    endfunction

    // StrongARM regeneration from the split. A split under K_SIGMA sigma
    // is timed as if it were at that floor, and its Q is unknown.
    function automatic real read_access_ns();
        real split;
        split = split_resolves() ? split_mv() : K_SIGMA * SIGMA_SA_MV;
        return T_SAE_NS + TAU_NS * $ln(V_SWING_MV / split) + T_0_NS + T_LATCH_NS;
    endfunction

    // -----------------------------------------------------------------
    // State
    // -----------------------------------------------------------------

    real          offset_mv [CELLS];
    logic [255:0] key;
    logic [255:0] cells;
    integer       violations;
    integer       power_ups;
    real          access_ns;

    integer       draw;
    real          enable_rise_ns;
    real          enable_fall_ns;
    real          clock_rise_ns;
    real          clock_fall_ns;
    real          input_change_ns;
    logic         erased;
    logic [7:0]   read_word;
    integer       read_violations;
    event         read_started;

    // -----------------------------------------------------------------
    // Mismatch of each cell, drawn once from SEED
    // -----------------------------------------------------------------

    initial begin
        if (!(C_BL_FF > 0.0 && I_READ_UA > 0.0 && SIGMA_SA_MV > 0.0 && K_SIGMA > 0.0
              && V_SWING_MV > 0.0 && TAU_NS >= 0.0))
            $fatal(1, "scrampkey_model: read path parameters out of range");
        draw = SEED;
        for (int index = 0; index < CELLS; index++)
            offset_mv[index] = SIGMA_MV * $dist_normal(draw, 0, 1000000) / SCALE;
        access_ns       = read_access_ns();
        violations      = 0;
        power_ups       = 0;
        key             = 'x;
        cells           = 'x;
        Q               = 'x;
        enable_rise_ns  = -1.0e9;
        enable_fall_ns  = -1.0e9;
        clock_rise_ns   = -1.0e9;
        clock_fall_ns   = -1.0e9;
        input_change_ns = -1.0e9;
    end

    task automatic violation(input string what);
        violations = violations + 1;
        Q = 'x;
        $display("scrampkey_model: %s at %0.3f ns", what, $realtime);
    endtask

    // -----------------------------------------------------------------
    // Power-up: each cell settles on the sign of its offset and noise
    // -----------------------------------------------------------------

    always @(posedge EN) begin
        if (VDD !== 1'b1 || VSS !== 1'b0)
            violation("EN rises without supply");
        erased = ($realtime - enable_fall_ns >= T_OFF_NS);
        if (!erased) begin
            violation("EN low for less than t_off, stored values kept");
        end else begin
            for (int index = 0; index < CELLS; index++)
                cells[index] = (offset_mv[index] + systematic_mv(RAMP_NS)
                               + NOISE_MV * $dist_normal(draw, 0, 1000000) / SCALE) > 0.0;
        end
        key            = cells;
        enable_rise_ns = $realtime;
        power_ups      = power_ups + 1;
    end

    always @(negedge EN) enable_fall_ns = $realtime;

    // -----------------------------------------------------------------
    // Input timing around WLCLK
    // -----------------------------------------------------------------

    // An EN fall aborts the cycle under way and erases the array, so a
    // change with EN low or falling in the same time step breaks no rule.
    function automatic logic cycle_open();
        return EN === 1'b1 && enable_fall_ns != $realtime;
    endfunction

    always @(A or WE or D) begin
        input_change_ns = $realtime;
        if (!cycle_open())
            ;
        else if (WLCLK === 1'b1)
            violation("A, WE or D changes while WLCLK is high");
        else if ($realtime - clock_fall_ns < HOLD_NS)
            violation("A, WE or D changes inside the hold time after the WLCLK fall");
    end

    // Only a fall after a rise counts, so that WLCLK leaving unknown at
    // reset opens no hold window. A change in the same time step as the
    // fall is caught here, whichever of the two processes runs first.
    always @(negedge WLCLK)
        if (clock_rise_ns > clock_fall_ns) begin
            clock_fall_ns = $realtime;
            if (input_change_ns == $realtime && cycle_open())
                violation("A, WE or D changes with the WLCLK fall");
        end

    // -----------------------------------------------------------------
    // Read and write cycles
    // -----------------------------------------------------------------

    always @(posedge WLCLK) begin
        clock_rise_ns = $realtime;
        if (EN !== 1'b1)
            violation("WLCLK rises while EN is low");
        else if ($realtime - enable_rise_ns < T_DONE_NS)
            violation("WLCLK rises before DONE");
        else if ($realtime - input_change_ns < SETUP_NS)
            violation("A, WE or D changes inside the setup time before the WLCLK rise");
        else if ((^{A, WE}) === 1'bx || (WE === 1'b1 && (^D) === 1'bx))
            violation("A, WE or D unknown at the WLCLK rise");
        else if (WE === 1'b1) begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
                cells[8 * A + bit_index] = D[bit_index];
        end else begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
                read_word[bit_index] = cells[8 * A + bit_index];
            read_violations = violations;
            -> read_started;
        end
    end

    // A rule broken, an EN fall or too small a split leaves Q unknown
    always @(read_started) begin
        #(access_ns);
        Q = (violations == read_violations && enable_fall_ns < clock_rise_ns && split_resolves())
            ? read_word : 'x;
    end

endmodule
