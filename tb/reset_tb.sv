`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// reset_tb.sv               Unknown-input reset test of orgat_ctrl
// ============================================================================

module reset_tb;
  import orgat_pkg::*;

  localparam realtime T_REF     = 40000.0;
  localparam int      C_RING    = 720;
  localparam int      RUN_EDGES = 64;

  // ==========================================================================
  // Controller
  // ==========================================================================

  logic        rst_n;
  logic        cki;
  logic [BANK_BITS-1:0] refq;
  logic        reftg;
  logic [BANK_BITS-1:0] fbq;
  logic        fbtg;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;

  wire         ldo_en;
  wire         start;
  wire  [1:0]  band;
  wire         drstn;
  wire  [7:0]  hi;
  wire  [6:0]  hf;
  wire         req;
  wire  [3:0]  n;
  wire  [2:0]  m;
  wire         lock;
  wire         cal_fail;
  wire  [15:0] reg_rdata;

  orgat_ctrl dut (
    .RST_N     (rst_n),
    .CKI       (cki),
    .REFQ      (refq),
    .REFTG     (reftg),
    .FBQ       (fbq),
    .FBTG      (fbtg),
    .REG_WE    (reg_we),
    .REG_ADDR  (reg_addr),
    .REG_WDATA (reg_wdata),
    .LDO_EN    (ldo_en),
    .START     (start),
    .BAND      (band),
    .DRSTN     (drstn),
    .HI        (hi),
    .HF        (hf),
    .REQ       (req),
    .N         (n),
    .M         (m),
    .LOCK      (lock),
    .CAL_FAIL  (cal_fail),
    .REG_RDATA (reg_rdata)
  );

  // ==========================================================================
  // Output watch
  // ==========================================================================

  // Every output bit, with REG_RDATA once for each address
  localparam int LOOP_BITS = 30;
  localparam int ALL_BITS  = LOOP_BITS + 8 * 16;

  wire [LOOP_BITS-1:0] loop_outputs = {ldo_en, start, band, drstn, hi, hf, req, n, m, lock, cal_fail};

  logic [ALL_BITS-1:0] unknown_seen = '0;
  int                  checks       = 0;

  task automatic check_outputs(input string when);
    logic [2:0] saved_addr;
    saved_addr = reg_addr;
    for (int i = 0; i < LOOP_BITS; i++)
      if ($isunknown(loop_outputs[i])) begin
        if (!unknown_seen[i])
          $display("unknown %s: loop output bit %0d", when, i);
        unknown_seen[i] = 1'b1;
      end
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #1;
      for (int i = 0; i < 16; i++)
        if ($isunknown(reg_rdata[i])) begin
          if (!unknown_seen[LOOP_BITS + 16 * a + i])
            $display("unknown %s: REG_RDATA[%0d] at address %0d", when, i, a);
          unknown_seen[LOOP_BITS + 16 * a + i] = 1'b1;
        end
    end
    reg_addr = saved_addr;
    checks++;
  endtask

  // ==========================================================================
  // Known stimulus
  // ==========================================================================

  logic [LAP_BITS-1:0] lfsr_at [0:LAP_LAST];

  initial begin
    lfsr_at[0] = 1;
    for (int i = 1; i < LAPS; i++)
      lfsr_at[i] = lfsr_next(lfsr_at[i - 1]);
  end

  // Bank word of a free-running ring at count k, both counters settled. The
  // banks deliver it inverted.
  function automatic logic [BANK_BITS-1:0] bank_of(input int count);
    int          position;
    int          lap;
    logic [15:0] taps;
    position = count % 16;
    lap      = (count / 16 + 1) % LAPS;
    taps     = '0;
    for (int k = 0; k < 8; k++)
      taps[(position - k + 16) % 16] = 1'b1;
    return {(position >= 8) ? lfsr_at[lap] : lfsr_at[(lap + LAP_LAST) % LAPS], lfsr_at[lap], taps};
  endfunction

  // ==========================================================================
  // Sequence
  // ==========================================================================

  int ring_count = 0;

  initial begin
    // Reset with every other input unknown, and CKI moving through X
    rst_n     = 1'b0;
    cki       = 1'bx;
    refq      = 'x;
    reftg     = 1'bx;
    fbq       = 'x;
    fbtg      = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    repeat (4) begin
      #(T_REF / 4) cki = 1'b1;
      #(T_REF / 4) cki = 1'bx;
      #(T_REF / 4) cki = 1'b0;
      #(T_REF / 4) cki = 1'bx;
    end

    // Known inputs, then release half a period before a falling edge
    cki       = 1'b1;
    refq      = ~bank_of(0);
    reftg     = 1'b0;
    fbq       = ~bank_of(0);
    fbtg      = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = REG_STATUS;
    reg_wdata = 16'h0000;
    #(T_REF / 4);
    rst_n = 1'b1;
    #(T_REF / 4);
    check_outputs("after release");

    // Quiet edges with no capture
    repeat (4) begin
      cki = 1'b0;
      #(T_REF / 2);
      cki = 1'b1;
      #(T_REF / 4);
      check_outputs("quiet edges");
      #(T_REF / 4);
    end

    // Short settle, then stamps from a running ring and a feedback 3 LSB late
    reg_we    = 1'b1;
    reg_addr  = REG_SETTLE;
    reg_wdata = 16'd4;
    for (int edge_index = 0; edge_index < RUN_EDGES; edge_index++) begin
      cki = 1'b0;
      #(T_REF / 4);
      reg_we   = 1'b0;
      reg_addr = REG_STATUS;
      #(T_REF / 4);
      cki = 1'b1;
      #(T_REF / 8);
      if (start) begin
        ring_count = ring_count + C_RING;
        refq       = ~bank_of(ring_count);
        reftg      = ~reftg;
        if (drstn) begin
          fbq  = ~bank_of(ring_count + 3);
          fbtg = ~fbtg;
        end
      end
      #(T_REF / 8);
      check_outputs("running");
      #(T_REF / 4);
    end

    $display("outputs checked at %0d points", checks);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule

`default_nettype wire
