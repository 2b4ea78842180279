`default_nettype none
// ============================================================================
// loop_behav.sv            Behavioural ring, DCO and fbdiv
// ============================================================================

`timescale 1ps/1fs

// ---- Ring delay line -------------------------------------------------------

// The main edge steps one tap every t_d of the selected band. While START is
// low the taps hold the state of a main edge parked at position 15, so the
// first step after START raises P0 and drops P8 together.
module orgat_ring_behav #(
    parameter real TD0     = 47.0,
    parameter real TD1     = 61.0,
    parameter real TD2     = 79.0,
    parameter real TD3     = 103.0,
    parameter real T_START = 60.0,
    parameter real T_CA    = 0.0
) (
    input             START,
    input      [1:0]  BAND,
    output reg [15:0] P,
    output            CA,
    output            CB
);
    integer position;

    function automatic real stage_delay(input [1:0] band);
        case (band)
            2'd0:    stage_delay = TD0;
            2'd1:    stage_delay = TD1;
            2'd2:    stage_delay = TD2;
            default: stage_delay = TD3;
        endcase
    endfunction

    initial P = 16'hff00;

    always begin
        wait (START === 1'b1);
        #(T_START);
        position = 0;
        while (START === 1'b1) begin
            P[position]            = 1'b1;
            P[(position + 8) % 16] = 1'b0;
            #(stage_delay(BAND));
            position = (position + 1) % 16;
        end
        P = 16'hff00;
    end

    assign #(T_CA) CA = P[0];
    assign #(T_CA) CB = P[8];
endmodule

// ---- DCO -------------------------------------------------------------------

// Arming on CA edges, tap select and toggle as in the transistor DCO. FIRST_ARM
// is the CA edge count from RSTN rising to the first arming, T_OUT the delay
// from the selected tap edge to CKO.
module orgat_dco_behav #(
    parameter integer FIRST_ARM = 2,
    parameter real    T_OUT     = 80.0
) (
    input      [15:0] P,
    input             CA,
    input             CB,
    input      [7:0]  HI,
    input      [6:0]  HF,
    input             REQ,
    input             RSTN,
    output reg        CKO
);
    reg  [7:0] hi_held;
    reg  [2:0] req_sync;
    reg  [3:0] target;
    reg  [3:0] sel;
    reg  [6:0] fraction;
    reg  [4:0] laps_left;
    reg        arm_q, arm_a, arm_b;
    reg  [7:0] sum_fraction;
    reg  [4:0] sum_target;
    reg        released;
    wire       tap_clock = P[(sel + 4'd8) % 16];

    initial begin
        CKO       = 1'b0;
        hi_held   = 8'd0;
        req_sync  = 3'd0;
        target    = 4'd0;
        sel       = 4'd0;
        fraction  = 7'd0;
        laps_left = FIRST_ARM;
        arm_q     = 1'b0;
        arm_a     = 1'b0;
        arm_b     = 1'b0;
        released  = 1'b0;
    end

    // HI latch, open during reset and up to the first CA edge after RSTN
    // rises, where the transistor DCO's reset synchroniser releases RN
    always @(*) if (!released) hi_held = HI;

    always @(posedge CA or negedge RSTN) begin
        if (!RSTN)
            released <= 1'b0;
        else
            released <= 1'b1;
    end

    always @(negedge RSTN) begin
        CKO       <= #(T_OUT) 1'b0;
        target    <= 4'd0;
        sel       <= 4'd0;
        fraction  <= 7'd0;
        laps_left <= FIRST_ARM;
        arm_q     <= 1'b0;
        req_sync  <= {3{REQ}};
    end

    // REQ passes two CA flops and HI is taken on the CB edge after the
    // toggle, half a lap away from any arming edge. HF is used unlatched.
    always @(posedge CA) if (RSTN) req_sync[1:0] <= {req_sync[0], REQ};

    always @(posedge CB) begin
        if (RSTN && req_sync[1] != req_sync[2]) begin
            hi_held     <= HI;
            req_sync[2] <= req_sync[1];
        end
    end

    // arming
    always @(posedge CA) begin
        if (RSTN) begin
            arm_q <= 1'b0;
            if (laps_left <= 5'd1) begin
                sum_fraction = fraction + HF;
                sum_target   = target + hi_held[3:0] + sum_fraction[7];
                sel       <= target;
                target    <= sum_target[3:0];
                fraction  <= sum_fraction[6:0];
                laps_left <= hi_held[7:4] + sum_target[4];
                arm_q     <= 1'b1;
            end else begin
                laps_left <= laps_left - 5'd1;
            end
        end
    end

    // windows and toggle
    always @(posedge P[4])  arm_a <= arm_q;
    always @(posedge P[12]) arm_b <= arm_q;

    always @(posedge tap_clock) begin
        if (RSTN && (sel[3] ? arm_b : arm_a))
            CKO <= #(T_OUT) ~CKO;
    end
endmodule

// ---- Feedback divider ------------------------------------------------------

// Down counter reloaded with N - M*PEND when it reads 1, so the first CKF edge
// after RSTN raises CKR. CKR is high from a reload while the next count is 4
// or more. REQ passes two CKF flops and is acknowledged at a reload.
module orgat_fbdiv_behav #(
    parameter real T_CKR = 60.0
) (
    input       CKF,
    input [3:0] N,
    input [2:0] M,
    input       REQ,
    input       RSTN,
    output reg  CKR
);
    reg [3:0] count;
    reg [3:0] count_next;
    reg       req1, req2, ack;
    reg       load, pending;

    initial begin
        CKR   = 1'b0;
        count = 4'd1;
        req1  = 1'b0;
        req2  = 1'b0;
        ack   = 1'b0;
    end

    always @(negedge RSTN) begin
        CKR   <= #(T_CKR) 1'b0;
        count <= 4'd1;
        req1  <= 1'b0;
        req2  <= 1'b0;
        ack   <= 1'b0;
    end

    always @(posedge CKF) begin
        if (RSTN) begin
            load       = (count == 4'd1);
            pending    = req2 ^ ack;
            count_next = load ? N - (pending ? M : 3'd0) : count - 4'd1;
            CKR   <= #(T_CKR) load || count_next >= 4'd4;
            count <= count_next;
            req1  <= REQ;
            req2  <= req1;
            if (load)
                ack <= req2;
        end
    end
endmodule

// ============================================================================
// Loop bench tops
// ============================================================================

// d_cosim moves each port as one 32-bit word, so no port is wider. Inputs
// come first, and every port is listed MSB first on the instance line.

// ---- Register writes after reset -------------------------------------------

// One write on each of the first three CKI falling edges after RST_N rises,
// sampled by the controller on that same edge. SETTLE must land on the first
// edge, where the sequencer leaves OFF, and PRESET before the acquisition.
// CTRL lands on the acquisition edge itself, where the controller takes a
// written N for the code, fbdiv and its gains.
module orgat_reg_writer #(
    parameter [2:0]  ADDR0 = 3'd6,
    parameter [15:0] DATA0 = 16'h0000,
    parameter [2:0]  ADDR1 = 3'd7,
    parameter [15:0] DATA1 = 16'h0000,
    parameter [2:0]  ADDR2 = 3'd0,
    parameter [15:0] DATA2 = 16'h0085
) (
    input             RST_N,
    input             CKI,
    output            REG_WE,
    output     [2:0]  REG_ADDR,
    output     [15:0] REG_WDATA
);
    reg [1:0] step;

    always @(negedge CKI or negedge RST_N) begin
        if (!RST_N)
            step <= 2'd0;
        else if (step != 2'd3)
            step <= step + 2'd1;
    end

    assign REG_WE    = (step != 2'd3);
    assign REG_ADDR  = (step == 2'd0) ? ADDR0 : (step == 2'd1) ? ADDR1 : ADDR2;
    assign REG_WDATA = (step == 2'd0) ? DATA0 : (step == 2'd1) ? DATA1 : DATA2;
endmodule

// ---- Settling run ----------------------------------------------------------

module orgat_settle #(
    parameter real    T_START     = 60.0,
    parameter integer FIRST_ARM   = 2,
    parameter real    T_OUT       = 80.0,
    parameter real    T_CKR       = 60.0,
    parameter [15:0]  CTRL_WORD   = 16'h0085,
    parameter [15:0]  SETTLE_WORD = 16'h4000,
    parameter [15:0]  PRESET_WORD = 16'h0000
) (
    input  [4:0]  ctl_in,
    input  [orgat_pkg::BANK_BITS-1:0] ref_bank,
    input  [orgat_pkg::BANK_BITS-1:0] fb_bank,
    input  [15:0] taps,
    output [5:0]  ctl_out
);
    wire        RST_N, CKI, CKF, REFTG, FBTG;
    wire        REG_WE;
    wire [2:0]  REG_ADDR;
    wire [15:0] REG_WDATA;
    wire [15:0] REG_RDATA;
    wire        LDO_EN, START, DRSTN, REQ, LOCK, CAL_FAIL;
    wire [1:0]  BAND;
    wire [7:0]  HI;
    wire [6:0]  HF;
    wire [3:0]  N;
    wire [2:0]  M;
    wire        CA, CB, CKO, CKR, RUN;

    assign {RST_N, CKI, CKF, REFTG, FBTG} = ctl_in;

    // The ring and its lap counters are analog and XSPICE parts of the deck.
    // RUN starts the ring's phase, and CA and CB are taps P0 and P8. RUN is
    // unknown for its first T_START, and the deck's bridge holds it at 0 V
    // until then, so the phase stays parked.
    assign #(T_START) RUN = (START === 1'b1);
    assign CA = taps[0];
    assign CB = taps[8];

    // Controller outputs leave inverted, and a kit inverter in the deck
    // restores them.
    assign ctl_out = {CKO, CKR, ~LDO_EN, ~LOCK, ~CAL_FAIL, RUN};

    orgat_reg_writer #(
        .ADDR0 (3'd6), .DATA0 (SETTLE_WORD),
        .ADDR1 (3'd7), .DATA1 (PRESET_WORD),
        .ADDR2 (3'd0), .DATA2 (CTRL_WORD)
    ) writer (
        .RST_N (RST_N), .CKI (CKI),
        .REG_WE (REG_WE), .REG_ADDR (REG_ADDR), .REG_WDATA (REG_WDATA)
    );

    orgat_ctrl ctrl (
        .RST_N     (RST_N),
        .CKI       (CKI),
        .REFQ      (ref_bank),
        .REFTG     (REFTG),
        .FBQ       (fb_bank),
        .FBTG      (FBTG),
        .REG_WE    (REG_WE),
        .REG_ADDR  (REG_ADDR),
        .REG_WDATA (REG_WDATA),
        .LDO_EN    (LDO_EN),
        .START     (START),
        .BAND      (BAND),
        .DRSTN     (DRSTN),
        .HI        (HI),
        .HF        (HF),
        .REQ       (REQ),
        .N         (N),
        .M         (M),
        .LOCK      (LOCK),
        .CAL_FAIL  (CAL_FAIL),
        .REG_RDATA (REG_RDATA)
    );

    orgat_dco_behav #(.FIRST_ARM (FIRST_ARM), .T_OUT (T_OUT)) dco (
        .P (taps), .CA (CA), .CB (CB), .HI (HI), .HF (HF),
        .REQ (REQ), .RSTN (DRSTN), .CKO (CKO)
    );

    orgat_fbdiv_behav #(.T_CKR (T_CKR)) fbdiv (
        .CKF (CKF), .N (N), .M (M), .REQ (REQ), .RSTN (DRSTN), .CKR (CKR)
    );

    // run log, with every output the deck receives, for the bench's check
    // that each change reaches its node
    always @(REQ)      $display("loop: %0.0f ps REQ HI %0d HF %0d N %0d M %0d", $realtime, HI, HF, N, M);
    always @(LOCK)     $display("loop: %0.0f ps LOCK %0d", $realtime, LOCK);
    always @(CAL_FAIL) $display("loop: %0.0f ps CAL_FAIL %0d", $realtime, CAL_FAIL);
    always @(LDO_EN)   $display("loop: %0.0f ps LDO_EN %0d", $realtime, LDO_EN);
    always @(RUN)      $display("loop: %0.0f ps RUN %0d", $realtime, RUN);
    always @(CKO)      $display("loop: %0.0f ps CKO %0d", $realtime, CKO);
    always @(CKR)      $display("loop: %0.0f ps CKR %0d", $realtime, CKR);

    // The one-shot shift with the C and held error it is computed from. The
    // controller decides on the falling CKI edge from its own registers, so
    // the decision stands from the rising edge before it.
    always @(posedge CKI)
      if (RST_N === 1'b1 && ctrl.shift_made === 1'b1)
        $display("loop: %0.0f ps SHIFT C %0d E %0d", $realtime, ctrl.count_c, ctrl.e_held);
endmodule

// ---- Ten-cycle transistor run ----------------------------------------------

module orgat_ten #(
    parameter [15:0] CTRL_WORD   = 16'h0085,
    parameter [15:0] SETTLE_WORD = 16'hc000,
    parameter [15:0] PRESET_WORD = 16'h0000
) (
    input  [3:0]  ctl_in,
    input  [orgat_pkg::BANK_BITS-1:0] ref_bank,
    input  [orgat_pkg::BANK_BITS-1:0] fb_bank,
    output [29:0] ctl_out
);
    wire        RST_N, CKI, REFTG, FBTG;
    wire        REG_WE;
    wire [2:0]  REG_ADDR;
    wire [15:0] REG_WDATA;
    wire [15:0] REG_RDATA;
    wire        LDO_EN, START, DRSTN, REQ, LOCK, CAL_FAIL;
    wire [1:0]  BAND;
    wire [7:0]  HI;
    wire [6:0]  HF;
    wire [3:0]  N;
    wire [2:0]  M;

    assign {RST_N, CKI, REFTG, FBTG} = ctl_in;
    assign ctl_out = ~{LDO_EN, START, BAND, DRSTN, REQ, N, M, HI, HF, LOCK, CAL_FAIL};

    orgat_reg_writer #(
        .ADDR0 (3'd6), .DATA0 (SETTLE_WORD),
        .ADDR1 (3'd7), .DATA1 (PRESET_WORD),
        .ADDR2 (3'd0), .DATA2 (CTRL_WORD)
    ) writer (
        .RST_N (RST_N), .CKI (CKI),
        .REG_WE (REG_WE), .REG_ADDR (REG_ADDR), .REG_WDATA (REG_WDATA)
    );

    orgat_ctrl ctrl (
        .RST_N     (RST_N),
        .CKI       (CKI),
        .REFQ      (ref_bank),
        .REFTG     (REFTG),
        .FBQ       (fb_bank),
        .FBTG      (FBTG),
        .REG_WE    (REG_WE),
        .REG_ADDR  (REG_ADDR),
        .REG_WDATA (REG_WDATA),
        .LDO_EN    (LDO_EN),
        .START     (START),
        .BAND      (BAND),
        .DRSTN     (DRSTN),
        .HI        (HI),
        .HF        (HF),
        .REQ       (REQ),
        .N         (N),
        .M         (M),
        .LOCK      (LOCK),
        .CAL_FAIL  (CAL_FAIL),
        .REG_RDATA (REG_RDATA)
    );

    // run log
    always @(REQ)  $display("loop: %0.0f ps REQ HI %0d HF %0d N %0d M %0d", $realtime, HI, HF, N, M);
    always @(LOCK) $display("loop: %0.0f ps LOCK %0d", $realtime, LOCK);
endmodule

`default_nettype wire
