// =====================================================================
// model_tb.sv   Power-up and timed readout of the model
// =====================================================================
`timescale 1ns/1ps

module model_tb;

    parameter int  SEED              = 1;
    parameter real SIGMA_MV          = 60.0;
    parameter real NOISE_MV          = 3.4;
    parameter real SYSTEMATIC_20_MV  = 0.0;
    parameter real SYSTEMATIC_200_MV = 0.0;
    parameter real RAMP_NS           = 60.0;
    parameter real T_DONE_NS         = 500.0;
    parameter real VDD_MV            = 1800.0;
    parameter real T_WL_NS           = 1.0;
    parameter real T_SAE_NS          = 2.5;
    parameter real I_READ_UA         = 20.0;
    parameter real C_BL_FF           = 60.0;
    parameter real TAU_NS            = 0.1;
    parameter real T_0_NS            = 0.3;
    parameter real V_SWING_MV        = 1800.0;
    parameter real T_LATCH_NS        = 0.4;
    parameter real SIGMA_SA_MV       = 12.0;
    parameter real K_SIGMA           = 5.0;

    localparam real WAIT_NS  = 640.0;

    logic       EN    = 1'b0;
    logic       WLCLK = 1'b0;
    logic [4:0] A     = '0;
    logic       WE    = 1'b0;
    logic [7:0] D     = '0;
    wire  [7:0] Q;

    scrampkey_model #(
        .SEED(SEED), .SIGMA_MV(SIGMA_MV), .NOISE_MV(NOISE_MV),
        .SYSTEMATIC_20_MV(SYSTEMATIC_20_MV), .SYSTEMATIC_200_MV(SYSTEMATIC_200_MV), .RAMP_NS(RAMP_NS),
        .T_DONE_NS(T_DONE_NS), .VDD_MV(VDD_MV), .T_WL_NS(T_WL_NS), .T_SAE_NS(T_SAE_NS),
        .I_READ_UA(I_READ_UA), .C_BL_FF(C_BL_FF),
        .TAU_NS(TAU_NS), .T_0_NS(T_0_NS), .V_SWING_MV(V_SWING_MV), .T_LATCH_NS(T_LATCH_NS),
        .SIGMA_SA_MV(SIGMA_SA_MV), .K_SIGMA(K_SIGMA)
    ) macro (
        .VDD(1'b1), .VSS(1'b0), .EN(EN), .WLCLK(WLCLK), .A(A), .WE(WE), .D(D), .Q(Q)
    );

    // -----------------------------------------------------------------
    // Q edges timed against the WLCLK rise
    // -----------------------------------------------------------------

    real    rise_ns;
    real    change_ns;
    real    worst_ns = 0.0;
    integer reads    = 0;
    integer timed    = 0;
    integer wrong    = 0;
    integer unknown  = 0;
    logic [7:0] previous;

    always @(Q) change_ns = $realtime;

    initial begin
        #(20.0) EN = 1'b1;
        #(WAIT_NS);
        for (int address = 0; address < 32; address++) begin
            previous = Q;
            A = address[4:0];
            #(2.0) WLCLK = 1'b1;
            rise_ns = $realtime;
            #(10.0) WLCLK = 1'b0;
            #(8.0);
            reads++;
            if ((^Q) === 1'bx) begin
                unknown++;
            end else if (Q !== macro.key[8 * address +: 8]) begin
                wrong++;
                $display("model_tb: address %0d reads %h, key %h", address, Q, macro.key[8 * address +: 8]);
            end else if (address > 0 && Q !== previous) begin
                timed++;
                if (change_ns - rise_ns > worst_ns) worst_ns = change_ns - rise_ns;
            end
        end
        $display({"model_tb summary: reads = %0d wrong = %0d unknown = %0d timed = %0d violations = %0d",
                  " ones = %0d access_ps = %0d split_uv = %0d"},
                 reads, wrong, unknown, timed, macro.violations, $countones(macro.key),
                 $rtoi(worst_ns * 1000.0 + 0.5), $rtoi($floor(macro.split_mv() * 1000.0 + 0.5)));
        $finish;
    end

endmodule
