`default_nettype none
`timescale 1ps/1fs
// ============================================================================
// model_integ_tb.sv        Integrator assertion under OVERRIDE gains
// ============================================================================

module model_integ_tb;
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

  logic [15:0] loop_word;

  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_we    <= 1'b1;
    reg_addr  <= address;
    reg_wdata <= data;
    @(posedge ref_clk);
    reg_we    <= 1'b0;
  endtask

  // Lock at N = 8 with the table gains, then hold the LOOP word given by
  // +loop and step the reference by a third of a stage every few edges, so
  // that errors of +-1 reach the tracker.
  initial begin
    if (!$value$plusargs("loop=%h", loop_word)) begin
      $display("model: ERROR no +loop");
      $fatal(1);
    end
    model.vring_preset = 1'b1;
    #(1000.0);
    rst_n = 1'b1;
    write_reg(REG_SETTLE, 16'd40);
    write_reg(REG_CTRL, {8'd0, 4'd8, 1'b0, 1'b0, 1'b0, 1'b1});
    repeat (START_RECOVER + 150) @(posedge ref_clk);
    if (!lock) begin
      $display("model: ERROR no LOCK before the gains were written");
      $fatal(1);
    end

    write_reg(REG_LOOP, loop_word);
    for (int step = 0; step < 12; step++) begin
      model.ref_phase_step((step % 4 < 2) ? 25.0 : -25.0);
      repeat (3) @(posedge ref_clk);
    end
    $display("model_done %0.3f", $realtime);
    $finish;
  end

endmodule

`default_nettype wire
