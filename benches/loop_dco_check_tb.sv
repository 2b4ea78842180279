`default_nettype none
// ============================================================================
// loop_dco_check_tb.sv     Behavioural DCO through a code change at DRSTN
// ============================================================================

`timescale 1ps/1fs

module loop_dco_check_tb #(
    parameter real    TD        = 60.0,
    parameter real    T_START   = 180.0,
    parameter real    T_OUT     = 190.0,
    parameter integer FIRST_ARM = 2,
    parameter real    AT_START  = 500.0,
    parameter real    AT_DRSTN  = 3000.0,
    parameter real    AT_CODE   = 3000.0,
    parameter [7:0]   HI_A      = 8'd34,
    parameter [6:0]   HF_A      = 7'd0,
    parameter [7:0]   HI_B      = 8'd42,
    parameter [6:0]   HF_B      = 7'd5,
    parameter real    STOP      = 20000.0
);
    reg        start = 1'b0;
    reg        rstn  = 1'b1;
    reg  [7:0] hi    = HI_A;
    reg  [6:0] hf    = HF_A;
    wire [15:0] taps;
    wire       ca, cb, cko;

    orgat_ring_behav #(
        .TD0 (TD), .TD1 (TD), .TD2 (TD), .TD3 (TD), .T_START (T_START), .T_CA (0.0)
    ) ring (
        .START (start), .BAND (2'd0), .P (taps), .CA (ca), .CB (cb)
    );

    orgat_dco_behav #(.FIRST_ARM (FIRST_ARM), .T_OUT (T_OUT)) dco (
        .P (taps), .CA (ca), .CB (cb), .HI (hi), .HF (hf),
        .REQ (1'b0), .RSTN (rstn), .CKO (cko)
    );

    // RSTN is pulsed low at the start so the DCO's reset branch runs
    initial begin
        #1.0 rstn = 1'b0;
        #(AT_DRSTN - 1.0) rstn = 1'b1;
    end
    initial #(AT_START) start = 1'b1;
    initial begin
        #(AT_CODE);
        hi = HI_B;
        hf = HF_B;
    end

    always @(cko) $display("cko %0.3f %0d", $realtime, cko);
    initial #(STOP) $finish;
endmodule

`default_nettype wire
