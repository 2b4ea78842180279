`default_nettype none
`timescale 1ps/1fs
// ============================================================================
// orgat_model_cases.sv     Figure cases of the real-number model
// ============================================================================

module orgat_model_cases
  import orgat_pkg::*;
;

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

  localparam real T_REF = 40000.0;

  string  case_name;
  integer n_value;
  integer sign;
  real    phase;

  // ==========================================================================
  // Register port
  // ==========================================================================

  // The port is synchronous to REF_CLK, and the controller samples it on
  // the falling CKI edge within the cycle.
  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_we    <= 1'b1;
    reg_addr  <= address;
    reg_wdata <= data;
    @(posedge ref_clk);
    reg_we    <= 1'b0;
  endtask

  function automatic logic [15:0] ctrl_word(input integer n, input bit mode, input bit autorelock);
    ctrl_word = {8'd0, 4'(n), 1'b0, autorelock, mode, 1'b1};
  endfunction

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge ref_clk);
  endtask

  // ==========================================================================
  // Start-up
  // ==========================================================================

  // SETTLE covers seven filter time constants, as the sequencer requires.
  function automatic integer settle_cycles();
    settle_cycles = $rtoi($ceil(7.0 * model.ref_tau_us * 1.0e6 / T_REF)) + 1;
    if (settle_cycles > 4095)
      settle_cycles = 4095;
  endfunction

  // band the sequencer will choose, from the settled ring
  function automatic integer expected_band();
    expected_band = -1;
    for (int band_index = 3; band_index >= 0; band_index--)
      if (T_REF / model.settled_delay(band_index) <= C_MAX)
        expected_band = band_index;
  endfunction

  task automatic power_up(input bit mode, input bit autorelock, input integer preset_code);
    #(1000.0);
    rst_n = 1'b1;
    write_reg(REG_SETTLE, 16'(settle_cycles()));
    write_reg(REG_PRESET, 16'(preset_code));
    write_reg(REG_CTRL, ctrl_word(n_value, mode, autorelock));
  endtask

  task automatic wait_release(input integer limit);
    integer count;
    count = 0;
    while (!model.drstn && count < limit) begin
      @(posedge ref_clk);
      count++;
    end
    if (!model.drstn) begin
      $display("model: ERROR the DCO was never released");
      $fatal(1);
    end
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  // Fallback from a code 10 % off, with the reference phase stepped just
  // after the DCO starts so that the start phase covers the period.
  task automatic fallback_case();
    integer band_index;
    real    half;
    integer code;
    integer good;
    integer count;
    band_index = expected_band();
    if (band_index < 0) begin
      $display("model: ERROR no band fits the settled ring");
      $fatal(1);
    end
    half = T_REF / (2.0 * n_value * model.settled_delay(band_index));
    code = $rtoi(half * (1.0 + 0.1 * sign) * 128.0 + 0.5);
    power_up(1'b1, 1'b1, code);
    wait_release(settle_cycles() + START_RECOVER + 200);
    model.ref_phase_step(phase * T_REF);
    model.edge_log = 1'b1;
    $display("model_start %0.3f band %0d code %0.3f", $realtime, band_index, code / 128.0);
    good  = 0;
    count = 0;
    while (good < 100 && count < 1500) begin
      @(posedge ref_clk);
      #(0.5 * T_REF);
      good  = (lock && model.true_error_ok && model.true_error_ps <= 150.0
               && model.true_error_ps >= -150.0) ? good + 1 : 0;
      count++;
    end
  endtask

  // Tracker transfer from sinusoidal reference phase modulation at
  // 25 MHz / k, an integer number of periods in every window. AUTORELOCK is
  // off so that a fall of LOCK cannot restart the acquisition mid-sweep. The
  // modulation is far beyond a clean reference, so the lock assertion is
  // off for this case.
  localparam int SWEEP_COUNT = 14;

  function automatic integer sweep_k(input integer index);
    case (index)
      0:       sweep_k = 100;
      1:       sweep_k = 40;
      2:       sweep_k = 25;
      3:       sweep_k = 20;
      4:       sweep_k = 17;
      5:       sweep_k = 15;
      6:       sweep_k = 13;
      7:       sweep_k = 12;
      8:       sweep_k = 11;
      9:       sweep_k = 10;
      10:      sweep_k = 9;
      11:      sweep_k = 8;
      12:      sweep_k = 7;
      default: sweep_k = 6;
    endcase
  endfunction

  task automatic transfer_case(input real amplitude_ps);
    integer window;
    integer k;
    model.check_lock = 1'b0;
    power_up(1'b0, 1'b0, 0);
    wait_release(settle_cycles() + START_RECOVER + 200);
    wait_cycles(150);
    for (int i = 0; i < SWEEP_COUNT; i++) begin
      k = sweep_k(i);
      model.ref_phase_modulation(amplitude_ps, 25.0e6 / k);
      wait_cycles(120);
      window = k * ((200 + k - 1) / k);
      $display("model_window pm %0d %0.6g", k, 25.0e6 / k);
      model.edge_log = 1'b1;
      wait_cycles(window);
      model.edge_log = 1'b0;
      $display("model_window end");
    end
  endtask

  // TIE of CLK_OUT at N = 8 without and with 10 mV peak to peak of 2 MHz on VDD
  task automatic ripple_case();
    power_up(1'b0, 1'b1, 0);
    wait_release(settle_cycles() + START_RECOVER + 200);
    wait_cycles(200);
    $display("model_window quiet 0 0");
    model.out_log = 1'b1;
    wait_cycles(250);
    model.out_log = 1'b0;
    $display("model_window end");
    model.vdd_ripple(10.0, 2.0e6);
    wait_cycles(150);
    $display("model_window ripple 0 2e6");
    model.out_log = 1'b1;
    wait_cycles(250);
    model.out_log = 1'b0;
    $display("model_window end");
  endtask

  // Ten reference cycles from a warm start in tracking, as the transistor
  // run makes them: preset code, ring at the given t_d, regulator settled,
  // and the first feedback capture lag behind the reference capture.
  localparam real TEN_FIRST_TOGGLE = 40.0;   // ring steps from its start to the first DCO edge

  task automatic ten_case();
    real    td;
    real    lag;
    integer code;
    integer band_index;
    real    cki_rise;
    real    wanted;
    real    restart;
    real    captured;
    if (!$value$plusargs("td_ps=%f", td) || !$value$plusargs("preset=%d", code)
        || !$value$plusargs("lag_ps=%f", lag)) begin
      $display("model: ERROR the ten-cycle case needs +td_ps, +preset and +lag_ps");
      $fatal(1);
    end
    if (!$value$plusargs("band=%d", band_index))
      band_index = expected_band();
    if (band_index < 0) begin
      $display("model: ERROR no band fits the settled ring");
      $fatal(1);
    end
    model.vring_preset  = 1'b1;
    model.ring_scale    = 1.0;
    model.ring_scale    = td / model.settled_delay(band_index);
    model.stage_last_ps = td;

    // The transistor run releases the DCO a few ns ahead of the comparison,
    // so that its first feedback edge is the one compared. A reference of
    // fixed duty cycle cannot place its release there, so the ring is held
    // instead and restarted where its first feedback capture lands the lag
    // after the next CKI edge. The DCO's accumulator then starts from zero
    // at its first edge, as on transistors.
    model.ring_stalled = 1'b1;
    #(1000.0);
    rst_n = 1'b1;
    write_reg(REG_PRESET, 16'(code));
    write_reg(REG_CTRL, ctrl_word(n_value, 1'b0, 1'b1));
    write_reg(REG_SETTLE, {2'b11, 2'(band_index), 12'd0});
    wait (model.drstn === 1'b1);

    // restart time
    cki_rise = model.ref_nominal + model.ref_phase_ps + model.T_IN;
    wanted   = cki_rise + lag;
    restart  = wanted - model.T_START - TEN_FIRST_TOGGLE * td
             - model.output_delay(wanted) - model.tap_error(longint'(TEN_FIRST_TOGGLE))
             - model.feedback_delay();
    if (restart < $realtime) begin
      $display("model: ERROR the ring restart for the start lag lies in the past");
      $fatal(1);
    end
    #(restart - $realtime);
    model.ring_stalled = 1'b0;

    // a negative lag puts the capture ahead of the reference edge
    fork
      begin
        @(posedge ref_clk);
        model.edge_log = 1'b1;
        $display("model_start %0.3f band %0d code %0.3f", $realtime, band_index, code / 128.0);
      end
      begin
        @(posedge model.ckr);
        captured = $realtime;
      end
    join
    if (captured > wanted + 1.0 || captured < wanted - 1.0) begin
      $display("model: ERROR the first feedback capture missed the start lag by %0.1f ps",
               captured - wanted);
      $fatal(1);
    end
    fork
      repeat (11) begin
        @(negedge model.cki);
        #1;
        $display("model_code %0.3f %0d", $realtime, {model.hi, model.hf});
      end
    join_none
    wait_cycles(11);
    model.edge_log = 1'b0;
  endtask

  // watchdog, in simulated time
  initial begin
    #(3.0e9);
    $display("model: ERROR the case ran past 3 ms");
    $fatal(1);
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("model: ERROR no +case");
      $fatal(1);
    end
    if (!$value$plusargs("n=%d", n_value))
      n_value = 8;
    if (!$value$plusargs("sign=%d", sign))
      sign = 1;
    if (!$value$plusargs("phase=%f", phase))
      phase = 0.0;

    if (case_name == "fallback")
      fallback_case();
    else if (case_name == "transfer")
      transfer_case(250.0);
    else if (case_name == "ripple")
      ripple_case();
    else if (case_name == "ten")
      ten_case();
    else begin
      $display("model: ERROR unknown case %s", case_name);
      $fatal(1);
    end
    $display("model_done %0.3f", $realtime);
    $finish;
  end

endmodule

`default_nettype wire
