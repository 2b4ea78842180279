`default_nettype none
`timescale 1ps/1fs
// ============================================================================
// model_dco_req_tb.sv      Half periods that take a code after REQ
// ============================================================================

module model_dco_req_tb;
  import orgat_pkg::*;

  logic        rst_n     = 1'b0;
  logic        reg_we    = 1'b0;
  logic [2:0]  reg_addr  = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  wire  [15:0] reg_rdata;
  wire         ref_clk;
  wire         clk_out;
  wire         lock;
  wire         cal_fail;

  orgat_model model (
    .RST_N     (rst_n),
    .REG_WE    (reg_we),
    .REG_ADDR  (reg_addr),
    .REG_WDATA (reg_wdata),
    .REG_RDATA (reg_rdata),
    .REF_CLK   (ref_clk),
    .CLK_OUT   (clk_out),
    .LOCK      (lock),
    .CAL_FAIL  (cal_fail)
  );

  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_we    <= 1'b1;
    reg_addr  <= address;
    reg_wdata <= data;
    @(posedge ref_clk);
    reg_we    <= 1'b0;
  endtask

  logic [7:0] hi_old;
  logic [6:0] hf_old;
  logic       req_old;

  // Lock at N = 8, then take HI, HF and REQ from the bench. REQ toggles
  // 10 ps after a DCO edge with HI 3 LSB and HF 40/128 LSB longer, and the
  // code behind each of the next five half periods is printed, the first
  // being the one that edge starts.
  initial begin
    model.vring_preset = 1'b1;
    #(1000.0);
    rst_n = 1'b1;
    write_reg(REG_SETTLE, 16'd40);
    write_reg(REG_CTRL, {8'd0, 4'd8, 1'b0, 1'b0, 1'b0, 1'b1});
    repeat (START_RECOVER + 150) @(posedge ref_clk);
    if (!lock) begin
      $display("model: ERROR no LOCK before the request");
      $fatal(1);
    end

    @(posedge ref_clk);
    #(20000.0);
    hi_old  = model.hi;
    hf_old  = model.hf;
    req_old = model.req;
    force model.hi  = hi_old;
    force model.hf  = hf_old;
    force model.req = req_old;
    repeat (6) @(model.cko_level);
    #(10.0);
    force model.hi  = hi_old + 8'd3;
    force model.hf  = hf_old + 7'd40;
    force model.req = ~req_old;
    for (int k = 1; k < 6; k++) begin
      @(model.cko_level);
      #(1.0);
      $display("dco_half %0d %0d %0d", k, model.code_now / 128, model.code_now % 128);
    end
    $display("dco_code %0d %0d", hi_old, hf_old);
    $display("model_done %0.3f", $realtime);
    $finish;
  end

endmodule

`default_nettype wire
