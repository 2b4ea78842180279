`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// orgat_ctrl_cosim.sv       Vector adapter for the ngspice d_cosim instance
// ============================================================================

// Every port is 32 bits or narrower because the Icarus shim of ngspice-45
// moves a port as one 32-bit VPI word, and a wider port stops the transient.
// d_cosim lists the ports in declaration order, each with its MSB first.
module orgat_ctrl_cosim (
  input  logic [23:0] control,
  input  logic [orgat_pkg::BANK_BITS-1:0] ref_bank,
  input  logic [orgat_pkg::BANK_BITS-1:0] fb_bank,
  output logic [29:0] loop_out,
  output logic [15:0] reg_rdata
);

  // ---- control bits, MSB first -----------------------------------------------
  logic        rst_n;
  logic        cki;
  logic        reftg;
  logic        fbtg;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;

  assign {rst_n, cki, reftg, fbtg, reg_we, reg_addr, reg_wdata} = control;

  // ---- loop outputs, MSB first -----------------------------------------------
  logic        ldo_en;
  logic        start;
  logic [1:0]  band;
  logic        drstn;
  logic        req;
  logic [3:0]  n;
  logic [2:0]  m;
  logic [7:0]  hi;
  logic [6:0]  hf;
  logic        lock;
  logic        cal_fail;

  assign loop_out = {ldo_en, start, band, drstn, req, n, m, hi, hf, lock, cal_fail};

  orgat_ctrl ctrl (
    .RST_N     (rst_n),
    .CKI       (cki),
    .REFQ      (ref_bank),
    .REFTG     (reftg),
    .FBQ       (fb_bank),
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

endmodule

`default_nettype wire
