`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// ctrl_unit_tb.sv           Self-checking unit testbench for orgat_ctrl
// ============================================================================

module ctrl_unit_tb;
  import orgat_pkg::*;

  localparam realtime T_REF  = 40000.0;
  localparam realtime T_CLKQ = 150.0;

  // Both counters at their reset state and the ring stopped. The banks
  // deliver every word inverted.
  localparam logic [BANK_BITS-1:0] BANK_IDLE = {7'h01, 7'h01, 16'h0000};

  // ==========================================================================
  // DUT
  // ==========================================================================

  logic        rst_n;
  logic        cki   = 1'b0;
  logic [BANK_BITS-1:0] refq = '0;
  logic        reftg = 1'b0;
  logic [BANK_BITS-1:0] fbq  = '0;
  logic        fbtg  = 1'b0;
  logic        reg_we    = 1'b0;
  logic [2:0]  reg_addr  = 3'd0;
  logic [15:0] reg_wdata = 16'd0;

  logic        ldo_en;
  logic        start;
  logic [1:0]  band;
  logic        drstn;
  logic [7:0]  hi;
  logic [6:0]  hf;
  logic        req;
  logic [3:0]  n;
  logic [2:0]  m;
  logic        lock;
  logic        cal_fail;
  logic [15:0] reg_rdata;

  orgat_ctrl dut (
    .RST_N(rst_n), .CKI(cki), .REFQ(refq), .REFTG(reftg), .FBQ(fbq), .FBTG(fbtg),
    .REG_WE(reg_we), .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata),
    .LDO_EN(ldo_en), .START(start), .BAND(band), .DRSTN(drstn), .HI(hi), .HF(hf),
    .REQ(req), .N(n), .M(m), .LOCK(lock), .CAL_FAIL(cal_fail), .REG_RDATA(reg_rdata)
  );

  wire [14:0] code  = {hi, hf};
  wire [62:0] outs  = {ldo_en, start, band, drstn, hi, hf, req, n, m, lock, cal_fail, reg_rdata};

  always #(T_REF / 2) cki = ~cki;

  // ==========================================================================
  // Bookkeeping
  // ==========================================================================

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t ps: %s", $realtime, what);
    end
  endtask

  // ==========================================================================
  // Ring, lap counters and captures
  // ==========================================================================

  logic [LAP_BITS-1:0] lfsr_at [0:LAP_LAST];
  real        td [0:3];
  bit         ring_on   = 1'b0;
  real        ring_base = 0.0;
  realtime    ring_t0   = 0.0;
  logic [1:0] ring_band = 2'd0;

  initial begin
    lfsr_at[0] = 7'h01;
    for (int i = 1; i < LAPS; i++)
      lfsr_at[i] = {lfsr_at[i - 1][5:0], lfsr_at[i - 1][6] ^ lfsr_at[i - 1][5]};
  end

  // A start droop slows the ring by droop_factor for droop_time after START.
  // It is meant for runs that stay in one band during the droop.
  real     droop_factor = 1.0;
  realtime droop_time   = 0.0;

  function automatic longint ring_count(input realtime t);
    realtime run;
    if (!ring_on) return 0;
    run = t - ring_t0;
    if (run < droop_time)
      return longint'($floor(ring_base + run / (td[ring_band] * droop_factor)));
    return longint'($floor(ring_base + droop_time / (td[ring_band] * droop_factor)
                           + (run - droop_time) / td[ring_band]));
  endfunction

  // Bank word for the ring count n. The stamp it encodes is (n + 16) mod
  // STAMP_MOD because counter A steps on the first rise of P0. old_a and
  // old_b give a counter that has not yet stepped where the encoder must not
  // read it.
  function automatic logic [BANK_BITS-1:0] bank_of(input longint count, input bit old_a,
                                                   input bit old_b);
    int                  position;
    int                  lap;
    logic [15:0]         taps;
    logic [LAP_BITS-1:0] a;
    logic [LAP_BITS-1:0] b;
    position = int'(count % 16);
    lap      = int'((count / 16 + 1) % LAPS);
    taps     = 16'd0;
    for (int k = 0; k < 8; k++)
      taps[(position - k + 16) % 16] = 1'b1;
    a = lfsr_at[lap];
    if (old_a && position < 7)
      a = lfsr_at[(lap + LAP_LAST) % LAPS];
    b = (position >= 8) ? lfsr_at[lap] : lfsr_at[(lap + LAP_LAST) % LAPS];
    if (old_b && position >= 8 && position < 15)
      b = lfsr_at[(lap + LAP_LAST) % LAPS];
    return {b, a, taps};
  endfunction

  function automatic int stamp_expected(input longint count);
    return int'((count + 16) % STAMP_MOD);
  endfunction

  always @(posedge start) begin
    ring_on   = 1'b1;
    ring_base = 0.0;
    ring_t0   = $realtime;
    ring_band = band;
  end

  always @(negedge start) ring_on = 1'b0;

  always @(band) begin
    if (ring_on) begin
      ring_base = ring_base + ($realtime - ring_t0) / td[ring_band];
      ring_t0   = $realtime;
    end
    ring_band = band;
  end

  // Reference capture on CKI. A wobble adds ref_wobble to every other
  // capture, so consecutive counts differ by twice that.
  longint ref_count;
  longint ref_count_last;
  int     ref_wobble = 0;
  bit     wobble_odd = 1'b0;

  always @(posedge cki) begin
    ref_count_last = ref_count;
    wobble_odd     = !wobble_odd;
    ref_count      = ring_count($realtime) + (wobble_odd ? ref_wobble : 0);
    #(T_CLKQ);
    refq  = ~(ring_on ? bank_of(ref_count, 1'b0, 1'b0) : BANK_IDLE);
    reftg = ~reftg;
  end

  // Feedback capture a fixed offset from each CKI rise while DRSTN is high
  // (open loop). A negative offset is a lead on the next reference edge.
  realtime fb_offset  = 0.0;
  bit      fb_enable  = 1'b0;
  longint  fb_count;
  int      fb_edges   = 0;

  always @(posedge cki) begin
    if (drstn && fb_enable) begin
      if (fb_offset >= 0.0)
        #(fb_offset);
      else
        #(T_REF + fb_offset);
      fb_count = ring_count($realtime);
      #(T_CLKQ);
      fbq  = ~bank_of(fb_count, 1'b0, 1'b0);
      fbtg = ~fbtg;
      fb_edges++;
    end
  end

  // ==========================================================================
  // Sequences
  // ==========================================================================

  int edge_count = 0;
  always @(negedge cki) if (rst_n) edge_count++;

  task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge cki);
    #1;
    reg_we    = 1'b0;
    reg_addr  = REG_STATUS;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
    reg_addr = REG_STATUS;
  endtask

  task automatic reset_dut(input real td0, input real td1, input real td2, input real td3);
    td[0] = td0; td[1] = td1; td[2] = td2; td[3] = td3;
    droop_factor = 1.0;
    droop_time   = 0.0;
    ref_wobble   = 0;
    fb_enable = 1'b0;
    fb_edges  = 0;
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = REG_STATUS;
    repeat (2) @(negedge cki);
    @(posedge cki);
    rst_n      = 1'b1;
    edge_count = 0;
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge cki);
    #1;
  endtask

  // Warm start: SETTLE on edge 1, PRESET on edge 2, START after edge 2 and
  // DRSTN after edge 3. Each write placed ahead of them delays all by one edge.
  task automatic warm_start(input logic [1:0] band_sel, input bit track, input logic [14:0] code0,
                            input int writes_before = 0);
    write_reg(REG_SETTLE, {track, 1'b1, band_sel, 12'd0});
    write_reg(REG_PRESET, {1'b0, code0});
    check(start && !drstn && edge_count == 2 + writes_before, "warm start: START after edge 2");
    wait_edges(1);
    check(drstn && code == code0 && edge_count == 3 + writes_before,
          "warm start: DRSTN and PRESET after edge 3");
  endtask

  // ==========================================================================
  // Encoder
  // ==========================================================================

  task automatic test_encoder();
    int laps [5] = '{0, 1, 60, 125, 126};
    logic [BANK_BITS-1:0] word;
    int                 got;
    int                 expect_stamp;
    logic [8:0]         near;
    logic signed [12:0] full;

    foreach (laps[i]) begin
      for (int position = 0; position < 16; position++) begin
        longint count = longint'(laps[i]) * 16 + position - 16 + STAMP_MOD;
        expect_stamp = stamp_expected(count);
        for (int variant = 0; variant < 3; variant++) begin
          word = bank_of(count, variant == 1, variant == 2);
          got  = stamp_of(word);
          check(got == expect_stamp,
                $sformatf("stamp lap %0d position %0d variant %0d: %0d, expected %0d",
                          laps[i], position, variant, got, expect_stamp));
        end
      end
    end

    // the shallow near error agrees with the stamp difference within 3 laps
    for (int base = 1950; base < 2150; base += 13) begin
      for (int delta = -47; delta <= 47; delta += 5) begin
        near = near_error(bank_of(base + delta, 1'b0, 1'b1), bank_of(base, 1'b1, 1'b0));
        full = stamp_wrap(stamp_of(bank_of(base + delta, 1'b0, 1'b0)),
                          stamp_of(bank_of(base, 1'b0, 1'b0)));
        check(near[8] && $signed(near[7:0]) == full && full == delta,
              $sformatf("near error at %0d%+0d: %0d, stamps %0d",
                        base, delta, $signed(near[7:0]), full));
      end
    end
    near = near_error(bank_of(2150, 1'b0, 1'b0), bank_of(1950, 1'b0, 1'b0));
    check(!near[8], "near error not found beyond three laps");

    // run lengths of 7 and 9 keep the leading end
    check(tap_position(16'h0FE0) == 4'd11, "run of 7 ones");
    check(tap_position(16'h8FF8) == 4'd15 || tap_position(16'h8FF8) == 4'd11,
          "two runs resolve to one leading end");
    check(tap_position(16'b0000_0011_1111_1110) == 4'd9, "run of 9 ones");

    // single bubbles
    check(tap_position(16'b0000_1110_1111_0000) == 4'd11, "bubble inside the run");
    check(tap_position(16'b0000_0000_1111_1111 ^ 16'h0400) == 4'd7, "bubble among the zeros");
    got = tap_position(16'b0000_0101_1111_1100);
    check(got == 9 || got == 10, "bubble next to the leading end moves it at most 1 LSB");
    got = tap_position(16'b0000_0010_1111_1100);
    check(got == 7 || got == 8, "bubble behind the leading end moves it at most 1 LSB");

    // counter sequence and stamp constants
    check(LAPS == 127 && LAP_LAST == 126 && STAMP_MOD == 2032 && STAMP_HALF == 1016
          && STAMP_BITS == 11 && BANK_BITS == 30, "stamp constants for 7-bit counters");
    check(lfsr_next(7'h01) == 7'h02 && lfsr_next(7'h20) == 7'h41 && lfsr_next(7'h41) == 7'h03,
          "counter steps q <= {q[5:0], q6 ^ q5}");
    check(lfsr_at[6] == 7'h41 && lfsr_at[7] == 7'h03, "counter states 6 and 7");
    check(lfsr_next(lfsr_at[LAP_LAST]) == 7'h01, "counter returns to 7'h01 after 127 laps");
    for (int i = 1; i < LAPS; i++)
      check(lfsr_at[i] != 7'h01, $sformatf("counter back at 7'h01 after %0d laps", i));
    for (int i = 0; i < LAPS; i++)
      check(lap_index(lfsr_at[i]) == 7'(i), $sformatf("lap index of state %0d", i));

    // wrap of the stamp count
    check(stamp_of(bank_of(2031 - 16, 1'b0, 1'b0)) == 11'd2031, "last stamp 2031");
    check(stamp_of(bank_of(2032 - 16, 1'b0, 1'b0)) == 11'd0, "stamp wraps to 0");
    check(stamp_of(bank_of(2032 - 16 + 3, 1'b0, 1'b0)) == 11'd3, "stamp 3 after the wrap");
    check(stamp_of(bank_of(2032 + 126 * 16 - 16 + 2, 1'b0, 1'b0)) == 11'd2018,
          "position 2 in the last lap reads B + 1 without wrapping");
    check(stamp_of(bank_of(2032 - 16 + 2, 1'b0, 1'b0)) == 11'd2,
          "position 2 in lap 0 reads B + 1 through the wrap");
    check(stamp_diff(11'd5, 11'd2027) == 11'd10, "difference across the wrap");
    check(stamp_diff(11'd2027, 11'd5) == 11'd2022, "difference up to the wrap");
    check(stamp_wrap(11'd10, 11'd2022) == 13'sd20, "signed difference +20 across the wrap");
    check(stamp_wrap(11'd2022, 11'd10) == -13'sd20, "signed difference -20 across the wrap");
    check(stamp_wrap(11'd1100, 11'd0) == -13'sd932, "signed difference wraps at 1016");
    check(stamp_wrap(11'd1016, 11'd0) == -13'sd1016, "signed difference of exactly 1016");
    check(stamp_wrap(11'd1015, 11'd0) == 13'sd1015, "signed difference below 1016 kept");
  endtask

  // ==========================================================================
  // Reset
  // ==========================================================================

  bit  watch_x = 1'b0;
  int  x_seen  = 0;

  always @(outs or rst_n)
    if (watch_x && $isunknown(outs)) x_seen++;

  // RST_N falls before the first CKI edge, so every flop left out of the
  // reset is still unknown. The captures stay unknown through the reset.
  task automatic test_reset();
    td = '{50.0, 50.0, 50.0, 50.0};
    refq  = 'x;
    fbq   = 'x;
    reftg = 1'bx;
    fbtg  = 1'bx;
    #1;
    rst_n = 1'b0;
    #1;
    watch_x = 1'b1;
    check(!$isunknown(outs), "outputs known as soon as RST_N falls");
    #(T_REF * 1.8);
    refq  = ~BANK_IDLE;
    fbq   = ~BANK_IDLE;
    reftg = 1'b0;
    fbtg  = 1'b0;
    check(!ldo_en && !start && !drstn && !lock && !cal_fail && n == 4'd8 && m == 3'd0,
          "reset values of the outputs");
    @(posedge cki);
    rst_n = 1'b1;
    repeat (12) @(negedge cki);
    #1;
    check(x_seen == 0, $sformatf("no unknown output after reset (%0d seen)", x_seen));
    check(ldo_en && !start && !drstn, "regulator on and ring held while SETTLE runs");
    watch_x = 1'b0;
  endtask

  // ==========================================================================
  // Band search and calibration failure
  // ==========================================================================

  task automatic test_band_search();
    logic [15:0] value;
    int          c_expect;
    int          start_edge;

    reset_dut(30.0, 39.0, 50.7, 65.9);
    write_reg(REG_SETTLE, 16'd2);
    @(posedge start);
    #1;
    start_edge = edge_count;
    check(band == 2'd0, "band search starts in band 0");
    wait_edges(START_RECOVER);
    check(band == 2'd0 && dut.state == ST_BAND,
          $sformatf("no band decision while VRING recovers (band %0d)", band));
    wait_edges(1);
    check(band == 2'd1, $sformatf("band 0 measured too fast, step to 1 (band %0d)", band));
    wait_edges(2);
    check(band == 2'd2, $sformatf("band 1 measured too fast, step to 2 (band %0d)", band));
    check(!drstn, "DCO held during the band search");
    wait_edges(2);
    check(!drstn && dut.state == ST_ACQUIRE, "band 2 fits");

    // the count that chose band 2 is the first of the eight summed
    wait_edges(7);
    check(!drstn && dut.state == ST_ACQUIRE, "DCO held until eight counts are summed");
    wait_edges(1);
    check(drstn && band == 2'd2 && edge_count == start_edge + START_RECOVER + 13,
          $sformatf("DCO released on the eighth edge after band 2 fits (edge %0d)",
                    edge_count - start_edge));
    read_reg(REG_COUNT, value);
    c_expect = int'(8.0 * T_REF / 50.7 + 0.5);
    check(value >= 16'(c_expect - 1) && value <= 16'(c_expect + 1),
          $sformatf("COUNT = %0d, 8 C is %0d", value, c_expect));
    check(code == 15'((int'(value) * 4096 + 2048) >> 12), $sformatf("H = C/2N, code %0d", code));
    check(!cal_fail, "no CAL_FAIL when a band fits");
  endtask

  task automatic test_cal_fail_slow();
    reset_dut(100.0, 130.0, 169.0, 220.0);
    write_reg(REG_SETTLE, 16'd0);
    @(posedge start);
    wait_edges(START_RECOVER);
    check(!cal_fail, "no CAL_FAIL while VRING recovers");
    wait_edges(1);
    check(cal_fail && band == 2'd0, "CAL_FAIL when band 0 is already too slow");
    wait_edges(8);
    check(cal_fail && !drstn, "CLK_OUT stays stopped after CAL_FAIL");
  endtask

  task automatic test_cal_fail_fast();
    logic [15:0] value;
    reset_dut(20.0, 26.0, 33.8, 43.9);
    write_reg(REG_SETTLE, 16'd0);
    @(posedge start);
    wait_edges(START_RECOVER + 9);
    check(cal_fail && band == 2'd3, "CAL_FAIL when band 3 is still too fast");
    check(!drstn, "DCO held after CAL_FAIL");
    read_reg(REG_STATUS, value);
    check(value[1] && value[5:2] == 4'(ST_CALFAIL), "STATUS shows CAL_FAIL");
  endtask

  // ==========================================================================
  // One-shot phase shift
  // ==========================================================================

  // Shift code and drops at N = 8, C = 800 for an error in LSB: the first
  // count of drops whose reference period holds an exact count of
  // lengthened half periods, else the least drop with a rounded count.
  task automatic shift_expect(input longint error_lsb, input longint h,
                              output int code_expect, output longint m_expect);
    longint c_code;
    longint l_code;
    longint d;
    longint q;
    longint n;
    longint r;
    longint m_round;
    longint d_round;
    longint halves;
    longint round_offset;
    bit     lag;
    bit     found;

    c_code = 800 * 128;
    lag    = error_lsb > 0;
    l_code = (lag ? error_lsb : -error_lsb) * 128;
    found  = 1'b0;
    for (int c = 0; c <= 5 && !found; c++) begin
      if (c == 5) begin
        if (!lag || c_code <= l_code) continue;
        d = c_code - l_code;
      end else begin
        if (lag && (c == 0 || c * 2 * h < l_code)) continue;
        d = lag ? c * 2 * h - l_code : c * 2 * h + l_code;
        if (c > 0 && 2 * d > c_code) continue;
      end
      q = d / h;
      if (q > 15) q = 15;
      n = 16 - q;
      r = d - q * h;
      if (q == 0 || q + 3 > 16 || d > n * (255 * 128 + 127 - h)) continue;
      if (r < 512 || r * (n - 1) + 512 * n > q * h) continue;
      found       = 1'b1;
      m_expect    = (c == 5) ? 0 : c;
      code_expect = int'(h + ((d * longint'($rtoi(65536.0 / n + 0.5))) >>> 16));
    end
    if (found) return;

    if (lag) begin
      m_round = (l_code + 2 * h - 1) / (2 * h);
      d_round = m_round * 2 * h - l_code;
    end else begin
      m_round = 0;
      d_round = l_code;
    end
    halves = 0;
    for (int j = 0; j < 8; j++)
      if (2 * d_round >= (2 * j + 1) * h) halves = j + 1;
    round_offset = (d_round * longint'($rtoi(65536.0 / (16 - halves) + 0.5))) >>> 16;
    m_expect    = m_round;
    code_expect = int'(h + round_offset);
  endtask

  task automatic test_shift(input realtime offset, input string label);
    localparam logic [14:0] CODE0 = 15'd6400;   // H = 50, P = 100 LSB at C = 800
    longint error_lsb;
    longint m_expect;
    int     code_expect;
    bit     req_before;

    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = offset;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b0, CODE0);

    // First valid error, applied on the edge after. C is confirmed by the
    // second count on edge 5, so the shift is made on edge 6 for an error
    // measured on edge 4 or 5.
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    while (!dut.count_ok && edge_count < 8) begin
      check(code == CODE0 && m == 3'd0, $sformatf("%s: nothing applied before C", label));
      wait_edges(1);
    end
    error_lsb = fb_count - ref_count;
    shift_expect(error_lsb, CODE0, code_expect, m_expect);
    check((offset < 0) == (error_lsb < 0), $sformatf("%s: sign of e (%0d)", label, error_lsb));
    check(code == CODE0 && m == 3'd0, $sformatf("%s: nothing applied on the measuring edge", label));

    req_before = req;
    wait_edges(1);
    check(edge_count == 6, $sformatf("%s: shift on edge %0d, expected 6", label, edge_count));
    check(code == 15'(code_expect), $sformatf("%s: e %0d, code %0d, expected %0d",
                                              label, error_lsb, code, code_expect));
    check(m == 3'(m_expect), $sformatf("%s: M %0d, expected %0d", label, m, m_expect));
    check(req != req_before, $sformatf("%s: REQ toggled with the shift", label));

    // the shift lasts one reference cycle
    req_before = req;
    wait_edges(1);
    check(code == CODE0 && m == 3'd0 && req != req_before,
          $sformatf("%s: offset and M removed on the next toggle", label));

    // The open loop keeps the error, so one beyond 4W = 12 LSB is shifted
    // once more and the second is not checked.
    wait_edges(1);
    if (error_lsb >= -12 && error_lsb <= 12) begin
      check(dut.state == ST_TRACK && !dut.shift_check,
            $sformatf("%s: tracking from the first whole error", label));
    end else begin
      check(dut.state == ST_SHIFT && code == CODE0,
            $sformatf("%s: first whole error outside 4W shifted again", label));
      wait_edges(1);
      check(dut.state == ST_SKIP && code == 15'(code_expect) && m == 3'(m_expect),
            $sformatf("%s: second shift from the held error (code %0d)", label, code));
      wait_edges(2);
      check(dut.state == ST_TRACK, $sformatf("%s: tracking after the second shift", label));
      wait_edges(3);
      check(dut.state == ST_TRACK, $sformatf("%s: no third shift", label));
    end
  endtask

  // ==========================================================================
  // Tracking sign and lock
  // ==========================================================================

  task automatic test_track_sign(input realtime offset, input string label);
    localparam logic [14:0] CODE0 = 15'd6400;
    longint error_lsb;
    int     integ_expect;
    int     code_expect;

    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = offset;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, CODE0);
    check(dut.state == ST_TRACK, $sformatf("%s: warm start straight into tracking", label));

    // the kick acts on the measuring edge, the integrator one edge later
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    error_lsb   = fb_count - ref_count;
    code_expect = int'(CODE0) - ((int'(error_lsb) * int'(kp_table(4'd8)) + 8) >>> 4);
    check(code == 15'(code_expect), $sformatf("%s: e %0d, code %0d, expected %0d",
                                              label, error_lsb, code, code_expect));
    if (offset > 0)
      check(code < CODE0, $sformatf("%s: lag kick shortens", label));
    else
      check(code > CODE0, $sformatf("%s: lead kick lengthens", label));

    integ_expect = (int'(CODE0) << 9) - int'(error_lsb) * int'(ki_table(4'd8));
    wait_edges(1);
    check(dut.integ == 24'(integ_expect), $sformatf("%s: integrator %0d, expected %0d",
                                                    label, dut.integ, integ_expect));
    if (offset > 0)
      check(dut.integ < (CODE0 << 9), $sformatf("%s: lag shortens the integrator", label));
    else
      check(dut.integ > (CODE0 << 9), $sformatf("%s: lead lengthens the integrator", label));
  endtask

  // At C = 800 the rise needs |e| <= 3 and |sum of four| <= 6.8, and the fall
  // comes with |e| > 6 or |sum of four| > 12. The offsets below give one
  // exact e each, because the ring keeps its phase against CKI.
  task automatic lock_on(input string label, input bit track = 1'b1);
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    warm_start(2'd2, track, 15'd6400);
    wait_edges(track ? 6 : 10);
    check(lock, $sformatf("%s: LOCK with e = 0", label));
    while (!dut.avg_ok)
      wait_edges(1);
  endtask

  bit rise_seen = 1'b0;
  always @(posedge lock) rise_seen = 1'b1;

  task automatic test_lock();
    logic [15:0] value;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 130.0;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, 15'd6400);

    // e of 2 or 3 is inside W = 3 but four of them sum past 6
    wait (fb_edges == 1);
    wait_edges(8);
    check(!lock, "LOCK stays low while the sum of four errors is too large");

    // the first edge after the load is left out, then four errors raise LOCK
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, 15'd6400);
    wait_edges(4);
    check(!lock, "LOCK low after three errors in the history");
    wait_edges(1);
    check(lock, "LOCK on the falling edge after the fourth error");

    // e = 4 is outside W and inside 2W: the sum of four passes 12 on the fourth
    fb_offset = 210.0;
    wait_edges(3);
    check(lock, "LOCK held while the sum of the last four is within 4W");
    wait_edges(1);
    check(!lock, "LOCK falls when the sum of four is outside 4W");
    read_reg(REG_STATUS, value);
    check(value[15:8] == 8'd1, "loss of lock counted");
    check(dut.state == ST_TRACK, "relock restarts acquisition (warm start goes to tracking)");

    // TRIM gives single errors of +6 and +7 among zeros, so only the single
    // error passes 2W
    lock_on("single");
    write_reg(REG_TRIM, 16'sd6);
    write_reg(REG_TRIM, 16'sd0);
    check(lock, "LOCK held with one error of 2W");
    wait_edges(2);
    write_reg(REG_TRIM, 16'sd7);
    write_reg(REG_TRIM, 16'sd0);
    check(!lock, "LOCK falls on one error outside 2W");

    // three errors in W and one outside never raise LOCK
    lock_on("pattern");
    write_reg(REG_TRIM, 16'sd7);
    write_reg(REG_TRIM, 16'sd0);
    check(!lock, "pattern: LOCK falls on the error of 7");
    rise_seen = 1'b0;
    repeat (6) begin
      wait_edges(2);
      write_reg(REG_TRIM, 16'sd4);
      write_reg(REG_TRIM, 16'sd0);
    end
    check(!rise_seen, "pattern: no LOCK with one error of 4 in every four");
    wait_edges(5);
    check(lock, "pattern: LOCK after four errors in W");

    // 3 ns is beyond three laps
    lock_on("far");
    fb_offset = 3010.0;
    wait_edges(1);
    check(!lock, "LOCK falls on one error beyond three laps");

    // e = 3 sits on W: four of them stay locked
    lock_on("edge");
    fb_offset = 160.0;
    wait_edges(8);
    check(lock, "LOCK held with e = 3 on every edge");

    // one cycle without a stamp keeps LOCK low until four good errors follow
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, 15'd6400);
    wait_edges(2);
    fb_enable = 1'b0;
    @(posedge cki);
    #1;
    fb_enable = 1'b1;
    wait_edges(1);
    check(!dut.window_hist[0] && dut.hist_fill == 2'd2, "a missing stamp enters the history as outside");
    wait_edges(3);
    check(!lock, "LOCK low with the missing stamp among the last four");
    wait_edges(1);
    check(lock, "LOCK after four good errors");
  endtask

  task automatic test_change_n();
    bit req_before;
    // TRIM holds e at 20, outside 4W, so LOCK stays low
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 20.0;
    fb_enable = 1'b1;
    write_reg(REG_TRIM, 16'sd20);
    warm_start(2'd2, 1'b0, 15'd6400, 1);
    while (!dut.avg_ok)
      wait_edges(1);
    wait_edges(1);
    req_before = req;
    check(!lock, "N written while LOCK is low");
    write_reg(REG_CTRL, 16'h0075);
    check(n == 4'd7 && req != req_before, "N reaches the output with one REQ toggle");
    check(code == 15'((int'(dut.count_avg) * 4681 + 2048) >> 12),
          $sformatf("H = C/2N for the new N (code %0d, 8 C %0d)", code, dut.count_avg));
    check(dut.state == ST_SHIFT, "write of N starts acquisition at once");
  endtask

  // A write while locked scales the tracked H by N_old / N_new, and a write
  // that keeps N keeps it. PRESET 6410 against C = 800 sets the two apart
  // (6410 * 16 / 14 = 7325.7, C / 14 = 7314.3). The open loop holds e = 0, so
  // the integrator keeps the preset.
  task automatic test_change_n_locked();
    longint integ_expect;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, 15'd6410);
    wait_edges(6);
    check(lock && dut.integ == 24'(6410 << 9), "locked with the integrator at PRESET");
    integ_expect = ((longint'(6410) << 9) * (16 * 4681)) >> 16;
    write_reg(REG_CTRL, 16'h0075);
    check(n == 4'd7 && dut.integ == 24'(integ_expect) && code == 15'(integ_expect >> 9),
          $sformatf("N 8 to 7 while locked: code %0d, expected %0d from the tracked H", code,
                    integ_expect >> 9));
    check(code != 15'((int'(dut.count_avg) * 4681 + 2048) >> 12), "N 8 to 7 while locked: not C/2N");

    // RESTART keeps N
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    warm_start(2'd2, 1'b1, 15'd6410);
    wait_edges(6);
    write_reg(REG_CTRL, 16'h008d);
    check(n == 4'd8 && dut.integ == 24'(6410 << 9) && code == 15'd6410 && dut.state == ST_TRACK,
          $sformatf("RESTART while locked keeps the tracked H (code %0d)", code));
  endtask

  // The open loop keeps e constant, so the sign taken after the kicks still
  // on their way is the lag until the pending half of the last kick passes e.
  task automatic test_fallback();
    logic [23:0] integ_before;
    int          kicks [7] = '{1, 2, 4, 8, 16, 32, 1};
    int          capped;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 610.0;
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h0087);
    warm_start(2'd2, 1'b0, 15'd6400, 1);
    check(dut.state == ST_FALLBACK, "MODE 1 enters fallback");
    // within three laps the error acts on its own edge
    integ_before = dut.integ;
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    check(dut.integ == integ_before - 24'd2048, "fallback: lag moves the code one step down");
    check(code < 15'd6400, "fallback: lag kick shortens");
    foreach (kicks[i]) begin
      check(dut.kick_size == 8'(kicks[i]),
            $sformatf("fallback: kick %0d on edge %0d of e = 12, expected %0d",
                      dut.kick_size, i + 1, kicks[i]));
      if (i < 6)
        check(dut.kick_last == -9'(kicks[i]), $sformatf("fallback: lag kick %0d is negative", i + 1));
      wait_edges(1);
    end

    // doubling stops at C/16 = 50
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 2010.0;
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h0087);
    warm_start(2'd2, 1'b0, 15'd6400, 1);
    wait (fb_edges == 1);
    capped = 0;
    repeat (12) begin
      @(negedge cki);
      #1;
      if (dut.kick_size > 8'd50) capped = -1000;
      if (dut.kick_size == 8'd50) capped++;
    end
    check(capped > 0, $sformatf("fallback: kick reaches C/16 and stays below it (%0d)", capped));

    // a lead lengthens with the same doubling
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h0087);
    write_reg(REG_TRIM, -16'sd12);
    warm_start(2'd2, 1'b0, 15'd6400, 2);
    integ_before = dut.integ;
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    check(dut.integ == integ_before + 24'd2048 && dut.kick_last == 9'sd1,
          "fallback: lead moves the code one step up with a kick of +1");
    wait_edges(1);
    check(dut.kick_last == 9'sd2 && code > 15'd6400, "fallback: lead kick doubles to +2");

    // Half of a 1 LSB kick is taken as 1 LSB in either sign, so e = +1 and
    // e = -1 both rest after one step and one kick.
    fallback_unit_error(1, "lag");
    fallback_unit_error(-1, "lead");
  endtask

  task automatic fallback_unit_error(input int error_lsb, input string label);
    logic [23:0] integ_after;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h0087);
    write_reg(REG_TRIM, 16'(error_lsb));
    warm_start(2'd2, 1'b0, 15'd6400, 2);
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    check(dut.kick_last == 9'(-error_lsb) && dut.kick_size == 8'd1,
          $sformatf("fallback %s of 1 LSB: first kick %0d", label, dut.kick_last));
    integ_after = dut.integ;
    wait_edges(1);
    check(dut.kick_last == 9'sd0 && dut.integ == integ_after && dut.sign_last == 2'b00,
          $sformatf("fallback %s of 1 LSB: rests on the second edge (kick %0d, size %0d)",
                    label, dut.kick_last, dut.kick_size));
  endtask

  // ==========================================================================
  // Start-up wait and ring start droop
  // ==========================================================================

  task automatic test_settle_reset();
    logic [15:0] value;
    int          start_edge;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    read_reg(REG_SETTLE, value);
    check(value[11:0] >= 12'd3211, $sformatf("SETTLE resets to %0d, at least 3211", value[11:0]));
    @(posedge start);
    start_edge = edge_count;
    check(start_edge == int'(value[11:0]) + 2,
          $sformatf("START after %0d edges with SETTLE %0d", start_edge, value[11:0]));
  endtask

  // A first C 4 % low (534) would fail band 0, the recovered one (555) fits
  task automatic test_start_droop();
    logic [15:0] value;
    reset_dut(72.0, 93.6, 121.7, 158.2);
    droop_factor = 1.04;
    droop_time   = 8 * T_REF;
    write_reg(REG_SETTLE, 16'd2);
    @(posedge start);
    wait_edges(3);
    check(dut.count_ok && dut.count_c < 12'(C_MIN),
          $sformatf("C measured low during the droop (%0d)", dut.count_c));
    wait_edges(START_RECOVER - 2);
    check(!cal_fail && band == 2'd0 && dut.state == ST_ACQUIRE,
          $sformatf("band 0 taken with the recovered C (band %0d, state %0d)", band, dut.state));
    wait_edges(8);
    read_reg(REG_COUNT, value);
    check(value >= 16'd4443 && value <= 16'd4445, $sformatf("recovered 8 C = %0d", value));
    check(drstn && code == 15'((int'(value) * 4096 + 2048) >> 12),
          "first acquisition uses the recovered C");
  endtask

  // ==========================================================================
  // Gains and kick limit
  // ==========================================================================

  task automatic test_gain_table();
    real kp_lsb;
    real ki_lsb;
    for (int n = 4; n <= 8; n++) begin
      kp_lsb = 2.0 * n * kp_table(4'(n)) / 2048.0;
      ki_lsb = 2.0 * n * ki_table(4'(n)) / 65536.0;
      check(kp_lsb > 0.245 && kp_lsb < 0.285, $sformatf("N = %0d: Kp = %0.4f", n, kp_lsb));
      check(ki_lsb > 0.0119 && ki_lsb < 0.0131, $sformatf("N = %0d: 2N*Ki = %0.5f", n, ki_lsb));
    end
  endtask

  // Kp e is limited to 2N LSB of feedback delay, one LSB (128) of code
  // Beyond three laps the kick needs the held error, so it comes one edge later
  task automatic kick_case(input realtime offset, input logic [15:0] loop_word, input int kick,
                           input bit far, input string label);
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = offset;
    fb_enable = 1'b1;
    write_reg(REG_LOOP, loop_word);
    warm_start(2'd2, 1'b1, 15'd6400, 1);
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    if (far) begin
      check(code == 15'd6400, $sformatf("%s: no kick without a held error (code %0d)", label, code));
      wait_edges(1);
    end
    check(code == 15'(int'(dut.integ[23:9]) + kick),
          $sformatf("%s: code %0d, expected %0d", label, code, int'(dut.integ[23:9]) + kick));
  endtask

  task automatic test_kick_limit();
    kick_case(1010.0, 16'h0000, -((20 * int'(kp_table(4'd8)) + 8) >>> 4), 1'b0,
              "kick of 20 LSB inside the limit");
    kick_case(3010.0, 16'h0000, -128, 1'b1, "lag beyond three laps: kick limited to -2N LSB");
    kick_case(-2990.0, 16'h0000, 128, 1'b1, "lead beyond three laps: kick limited to +2N LSB");
    kick_case(1010.0, 16'hff31, -128, 1'b0, "OVERRIDE Kp = 0.99: kick of 20 LSB limited");
  endtask

  // ==========================================================================
  // Missing feedback
  // ==========================================================================

  int drstn_falls = 0;
  always @(negedge drstn) drstn_falls++;

  // Feedback stops while locked. LOCK falls on the first edge without a
  // stamp, AUTORELOCK loads again, and every four edges without a stamp reset
  // the DCO for a new acquisition. The fourth time-out sets CAL_FAIL.
  task automatic test_feedback_stops();
    int fall_edge;
    lock_on("feedback stops");
    fb_enable = 1'b0;
    wait_edges(1);
    check(!lock, "LOCK falls on the first edge without a feedback stamp");
    check(dut.state == ST_TRACK && dut.fb_armed, "relock armed the feedback watchdog");
    drstn_falls = 0;
    wait_edges(3);
    check(drstn && drstn_falls == 0, "DCO kept for three edges without a stamp");
    wait_edges(1);
    check(!drstn && drstn_falls == 1 && dut.state == ST_ACQUIRE,
          "fourth edge without a stamp restarts the acquisition");
    wait_edges(1);
    check(drstn, "DCO released again on the next edge");
    wait_edges(10);
    check(drstn_falls == 3 && !cal_fail, "three restarts without CAL_FAIL");
    wait_edges(4);
    check(cal_fail && !drstn && !lock, "CAL_FAIL after the third restart also times out");
    wait_edges(4);
    check(cal_fail && !drstn && drstn_falls == 4, "CAL_FAIL holds the DCO in reset");

    // RESTART leaves CAL_FAIL for the band search
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h008d);
    check(!cal_fail && dut.state == ST_BAND, "RESTART leaves CAL_FAIL for the band search");
  endtask

  // One-shot start without feedback: ST_SHIFT gives up after four edges
  task automatic test_shift_waits();
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 10.0;
    drstn_falls = 0;
    warm_start(2'd2, 1'b0, 15'd6400);
    wait_edges(3);
    check(dut.state == ST_SHIFT && drstn, "ST_SHIFT waits for a feedback stamp");
    wait_edges(1);
    check(dut.state == ST_ACQUIRE && !drstn && drstn_falls == 1, "ST_SHIFT times out after four edges");

    // a stamp after the restart clears the count, and the shift follows
    fb_enable = 1'b1;
    while (!dut.avg_ok)
      wait_edges(1);
    wait_edges(1);
    check(drstn && dut.state == ST_SHIFT, "acquisition loads again once C is summed");
    wait_edges(2);
    check(dut.state == ST_SKIP && dut.fb_restarts == 2'd0, "shift made once the feedback returns");
    wait_edges(2);
    check(dut.state == ST_TRACK && !cal_fail, "tracking after the shift");
  endtask

  // A droop over the first counted cycle leaves about 575 counts against 800.
  // The second count (800) disagrees with it, and the third confirms the
  // second, so the shift waits from edge 5 to edge 7 and is computed from 800.
  task automatic test_shift_short_count();
    localparam logic [14:0] CODE0 = 15'd6400;
    longint m_expect;
    int     code_expect;

    reset_dut(50.0, 50.0, 50.0, 50.0);
    droop_factor = 1.6;
    droop_time   = 1.25 * T_REF;
    fb_offset    = 2010.0;
    fb_enable    = 1'b1;
    warm_start(2'd2, 1'b0, CODE0);
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    check(!dut.count_ok, $sformatf("short count: %0d not taken as C", dut.count_last));
    repeat (2) begin
      wait_edges(1);
      check(dut.state == ST_SHIFT && code == CODE0 && m == 3'd0,
            $sformatf("short count: no shift on edge %0d before a confirmed C", edge_count));
    end
    shift_expect(fb_count - ref_count, CODE0, code_expect, m_expect);
    wait_edges(1);
    check(edge_count == 7 && dut.count_c == 12'd800 && code == 15'(code_expect)
          && m == 3'(m_expect),
          $sformatf("short count: shift from C %0d, code %0d M %0d, expected code %0d M %0d",
                    dut.count_c, code, m, code_expect, m_expect));
  endtask

  // Consecutive counts 60 apart never give a C, so the shift is dropped on
  // the eighth held error and tracking starts.
  task automatic test_shift_without_count();
    int held;
    int shifts;
    reset_dut(50.0, 50.0, 50.0, 50.0);
    ref_wobble = 30;
    fb_offset  = 2010.0;
    fb_enable  = 1'b1;
    warm_start(2'd2, 1'b0, 15'd6400);
    held   = 0;
    shifts = 0;
    while (dut.state == ST_SHIFT && held < 2 * SHIFT_WAIT) begin
      @(posedge cki);
      if (dut.error_held) held++;
      if (dut.shift_made) shifts++;
      @(negedge cki);
      #1;
    end
    check(dut.state == ST_TRACK && held == SHIFT_WAIT && shifts == 0 && !dut.count_ok
          && code == 15'd6400 && m == 3'd0,
          $sformatf("no C: state %0d after %0d held errors, %0d shifts, code %0d",
                    dut.state, held, shifts, code));
  endtask

  // Until two counts agree the detectors take C from the loaded code, here
  // 49 LSB at N = 8 (784) against the ring's 800
  task automatic test_stand_in_count();
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 610.0;
    fb_enable = 1'b1;
    write_reg(REG_CTRL, 16'h0087);
    warm_start(2'd2, 1'b0, 15'd6272, 1);
    wait (fb_edges == 1);
    @(negedge cki);
    #1;
    check(!dut.count_ok && dut.count_c == 12'd784,
          $sformatf("stand-in C %0d from the code before two counts agree", dut.count_c));
    wait_edges(1);
    check(dut.count_ok && dut.count_c == 12'd800,
          $sformatf("C %0d once two counts agree", dut.count_c));
  endtask

  // Feedback lost right after a shift: the watchdog armed by the shift fires
  task automatic test_lost_after_shift();
    reset_dut(50.0, 50.0, 50.0, 50.0);
    fb_offset = 510.0;
    fb_enable = 1'b1;
    drstn_falls = 0;
    warm_start(2'd2, 1'b0, 15'd6400);
    wait (dut.state == ST_SKIP);
    fb_enable = 1'b0;
    #1;
    wait_edges(3);
    check(drstn && drstn_falls == 0, "no restart within three edges of the shift");
    wait_edges(1);
    check(!drstn && drstn_falls == 1, "restart on the fourth edge after the shift without a stamp");
  endtask

  // ==========================================================================
  // Relock after a write of N
  // ==========================================================================

  // Write edge w loads, the shift is made on w + 2 from the error of w + 1,
  // the error of w + 3 holds half of it, and w + 4 is the first error that
  // enters the lock history. LOCK rises on w + 7.
  task automatic test_relock_edges(input logic [15:0] ctrl_word, input string label);
    int write_edge;
    lock_on(label, 1'b0);
    write_reg(REG_CTRL, ctrl_word);
    write_edge = edge_count;
    check(!lock && dut.state == ST_SHIFT, $sformatf("%s: write edge loads", label));
    wait_edges(2);
    check(dut.state == ST_SKIP, $sformatf("%s: shift on the second edge", label));
    wait_edges(4);
    check(!lock, $sformatf("%s: LOCK low on the sixth edge", label));
    wait_edges(1);
    check(lock && edge_count == write_edge + 7,
          $sformatf("%s: LOCK on the seventh edge after the write (%0d)", label, edge_count - write_edge));
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    test_encoder();
    test_reset();
    test_band_search();
    test_cal_fail_slow();
    test_cal_fail_fast();
    test_shift(-510.0, "lead 10 LSB");
    test_shift(2010.0, "lag 40 LSB");
    test_shift(15010.0, "lag 300 LSB");
    test_shift_short_count();
    test_shift_without_count();
    test_stand_in_count();
    test_track_sign(310.0, "tracking lag");
    test_track_sign(-310.0, "tracking lead");
    test_lock();
    test_change_n();
    test_change_n_locked();
    test_fallback();
    test_settle_reset();
    test_start_droop();
    test_gain_table();
    test_kick_limit();
    test_feedback_stops();
    test_shift_waits();
    test_lost_after_shift();
    test_relock_edges(16'h0075, "N 8 to 7");
    test_relock_edges(16'h004d, "RESTART at N 4");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  initial begin
    #(T_REF * 20000);
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule

`default_nettype wire
