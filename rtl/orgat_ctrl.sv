`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// orgat_ctrl.sv             Sequencer, loop controller and register block
// ============================================================================

module orgat_ctrl
  import orgat_pkg::*;
(
  input  logic        RST_N,
  input  logic        CKI,
  input  logic [BANK_BITS-1:0] REFQ,
  input  logic        REFTG,
  input  logic [BANK_BITS-1:0] FBQ,
  input  logic        FBTG,
  input  logic        REG_WE,
  input  logic [2:0]  REG_ADDR,
  input  logic [15:0] REG_WDATA,
  output logic        LDO_EN,
  output logic        START,
  output logic [1:0]  BAND,
  output logic        DRSTN,
  output logic [7:0]  HI,
  output logic [6:0]  HF,
  output logic        REQ,
  output logic [3:0]  N,
  output logic [2:0]  M,
  output logic        LOCK,
  output logic        CAL_FAIL,
  output logic [15:0] REG_RDATA
);

  // ==========================================================================
  // Registers
  // ==========================================================================
  //
  //   addr  name    bits    field                                  reset
  //   0     CTRL    0       EN                                     1
  //                 1       MODE (0 one-shot, 1 fallback)          0
  //                 2       AUTORELOCK                             1
  //                 3       RESTART (write 1, reads 0)             0
  //                 7:4     N (4 .. 8, clamped)                    8
  //   1     LOOP    7:0     KI, 2^-16 code per LSB                 table, N 8
  //                 14:8    KP, 2^-11 code per LSB                 table, N 8
  //                 15      OVERRIDE (else the table for N)        0
  //   2     TRIM    11:0    signed offset added to e, LSB          0
  //   3     STATUS  0       LOCK                                   read
  //                 1       CAL_FAIL
  //                 5:2     STATE
  //                 7:6     BAND
  //                 15:8    loss-of-lock count (saturates)
  //   4     COUNT   14:0    C, 3 fraction bits (sum of 8 counts)   read
  //   5     CODE    14:0    {HI, HF}                               read
  //   6     SETTLE  11:0    regulator wait, reference cycles       3840
  //                 13:12   band preset                            0
  //                 14      band preset enable                     0
  //                 15      warm start into tracking               0
  //   7     PRESET  14:0    start code, integer.7, clamped         0
  //                         (0 = from C)

  logic               ctrl_en;
  logic               ctrl_mode;
  logic               ctrl_autorelock;
  logic [3:0]         ctrl_n;
  logic [6:0]         loop_kp;
  logic [7:0]         loop_ki;
  logic               loop_override;
  logic signed [11:0] trim;
  logic [11:0]        settle_cycles;
  logic [1:0]         settle_band;
  logic               settle_band_en;
  logic               settle_track;
  logic [14:0]        preset;

  // ==========================================================================
  // State
  // ==========================================================================

  state_t             state;
  logic [11:0]        settle_count;
  logic [1:0]         meas_age;
  logic [9:0]         recover_count;
  logic               first_load;
  logic               fb_armed;
  logic [1:0]         fb_wait;
  logic [1:0]         fb_restarts;

  // captures
  logic               ref_tg_last;
  logic               fb_tg_last;
  logic               ref_fresh_last;
  logic [STAMP_BITS-1:0] ref_stamp_last;
  logic [STAMP_BITS-1:0] fb_stamp_last;
  logic               error_held;
  logic [11:0]        count_c;
  logic               count_ok;
  logic [11:0]        count_last;
  logic               count_last_ok;
  logic [$clog2(SHIFT_WAIT)-1:0] shift_wait;
  logic [14:0]        count_sum;
  logic [2:0]         count_index;
  logic [14:0]        count_avg;
  logic               avg_ok;
  logic               avg_recovered;

  // loop
  logic [14:0]        code_base;
  logic [14:0]        code_out;
  logic [23:0]        integ;
  logic signed [19:0] trim_kp;

  // fallback
  logic [7:0]         kick_size;
  logic signed [8:0]  kick_last;
  logic signed [8:0]  kick_half;
  logic [1:0]         sign_last;
  logic [1:0]         slip;
  logic signed [12:0] e_last;
  logic               e_last_ok;
  logic               near_taken;

  // lock detector
  logic signed [12:0] e_hist0;
  logic signed [12:0] e_hist1;
  logic signed [12:0] e_hist2;
  logic [2:0]         window_hist;
  logic [1:0]         hist_fill;
  logic               history_hold;
  logic [7:0]         loss_count;
  logic               shift_check;
  logic               reshift;

  localparam logic [1:0] SIGN_NONE = 2'b00;
  localparam logic [1:0] SIGN_LAG  = 2'b01;
  localparam logic [1:0] SIGN_LEAD = 2'b11;

  assign HI = code_out[14:7];
  assign HF = code_out[6:0];

  // ==========================================================================
  // Helpers
  // ==========================================================================

  function automatic logic [14:0] clamp_code(input logic signed [21:0] value);
    if (value < CODE_MIN)
      clamp_code = 15'(CODE_MIN);
    else if (value > CODE_MAX)
      clamp_code = 15'(CODE_MAX);
    else
      clamp_code = 15'(value);
  endfunction

  function automatic logic [23:0] clamp_integ(input logic signed [25:0] value);
    if (value < (CODE_MIN << 9))
      clamp_integ = 24'(CODE_MIN << 9);
    else if (value > ((CODE_MAX << 9) | 511))
      clamp_integ = 24'((CODE_MAX << 9) | 511);
    else
      clamp_integ = 24'(value);
  endfunction

  // Part of a kick that lands after the next comparison. The DCO takes a
  // new code DCO_WAIT edges after the toggle, so N + DCO_WAIT of the kick's
  // 2N half periods follow the comparison. The tail is rounded to the
  // nearest LSB with halves away from zero, so that +1 and -1 give equal
  // tails. A biased tail holds the fallback loop in a limit cycle.
  localparam int DCO_WAIT = DCO_LATENCY - 1;

  function automatic logic signed [8:0] kick_tail(input logic signed [8:0] kick,
                                                  input logic [3:0] n);
    logic [8:0]  size;
    logic [26:0] share;
    size      = (kick < 0) ? 9'(-kick) : 9'(kick);
    share     = 27'(size) * 27'(n + 4'(DCO_WAIT)) * 27'(recip_2n(n)) + 27'd32768;
    kick_tail = (kick < 0) ? -$signed(9'(share >> 16)) : $signed(9'(share >> 16));
  endfunction

  function automatic logic [3:0] clamp_n(input logic [3:0] value);
    if (value < 4'd4)
      clamp_n = 4'd4;
    else if (value > 4'd8)
      clamp_n = 4'd8;
    else
      clamp_n = value;
  endfunction

  // ==========================================================================
  // Captures
  // ==========================================================================

  // Only the proportional kick and the band search act on this edge's
  // captures. The captures arrive half a reference period before the edge,
  // too late for the full stamp arithmetic, so every other use takes the
  // stamps held from the edge before.

  logic [STAMP_BITS-1:0] ref_stamp;
  logic [STAMP_BITS-1:0] fb_stamp;
  logic               ref_fresh;
  logic               fb_fresh;
  logic               e_ok;
  logic [STAMP_BITS-1:0] c_now;
  logic               c_now_ok;
  logic               near_found;
  logic signed [7:0]  e_near;

  // The capture flops have no output inverter, so both words arrive inverted
  assign ref_stamp = stamp_of(~REFQ);
  assign fb_stamp  = stamp_of(~FBQ);
  assign ref_fresh = REFTG ^ ref_tg_last;
  assign fb_fresh  = FBTG ^ fb_tg_last;

  // The feedback bank is read only when its toggle moved since the last edge.
  // Its Q bits settle before TG, so a stamp that lands too late is read on
  // the next edge instead of half-written.
  assign e_ok = fb_fresh & ref_fresh;

  // C needs two captures taken after the ring started in its present band
  assign c_now    = stamp_diff(ref_stamp, ref_stamp_last);
  assign c_now_ok = ref_fresh & ref_fresh_last & START & (meas_age != 2'd0);

  // C is the latest count that agrees with the count before it. Until one
  // does, the lock windows and the fallback detector take the period 2N H of
  // the loaded code, because a C of zero makes every sign change a slip.
  logic [19:0]        code_period;
  logic [11:0]        c_step;
  logic               c_agrees;

  assign code_period = 20'(code_base) * 20'({N, 1'b0}) + 20'd64;
  assign c_step      = (c_now > count_last) ? c_now - count_last : count_last - c_now;
  assign c_agrees    = c_now_ok && count_last_ok && (c_step <= 12'(C_AGREE));

  assign {near_found, e_near} = near_error(~FBQ, ~REFQ);

  // ---- held error -----------------------------------------------------------
  logic signed [13:0] e_sum;
  logic signed [12:0] e_held;

  assign e_sum  = 14'(stamp_wrap(fb_stamp_last, ref_stamp_last)) + 14'(trim);
  assign e_held = (e_sum > 14'sd2047) ? 13'sd2047 : (e_sum < -14'sd2047) ? -13'sd2047 : 13'(e_sum);

  // ==========================================================================
  // Tracker
  // ==========================================================================

  logic [6:0]         kp;
  logic [7:0]         ki;
  logic signed [8:0]  e_kick;
  logic signed [20:0] prop;
  logic signed [21:0] kick_raw;
  logic signed [21:0] kick_code;
  logic [23:0]        integ_track;

  assign kp = loop_override ? loop_kp : kp_table(N);
  assign ki = loop_override ? loop_ki : ki_table(N);

  // Beyond three laps the kick saturates in the direction of the held error,
  // and it is left out when that error was dropped.
  logic               kick_valid;

  assign kick_valid  = e_ok && (near_found || error_held);
  assign e_kick      = near_found ? 9'(e_near) : (e_held < 0) ? -9'sd80 : 9'sd80;
  assign prop        = e_kick * $signed({1'b0, kp}) + 21'(trim_kp) + 21'sd8;
  assign kick_raw    = -22'(prop >>> 4);
  assign kick_code   = (kick_raw > 22'sd128) ? 22'(KICK_LIMIT)
                     : (kick_raw < -22'sd128) ? -22'(KICK_LIMIT) : kick_raw;
  assign integ_track = clamp_integ($signed({2'b00, integ}) - e_held * $signed({1'b0, ki}));

  logic [14:0]        integ_base;
  logic [14:0]        track_base;

  assign integ_base  = integ[23:9];
  assign track_base  = integ_track[23:9];

  // ==========================================================================
  // Fallback phase detector
  // ==========================================================================

  // A jump of more than C/2 between two errors is a cycle slip. The slip
  // direction is kept and the error held at +/-C/2 until the phase returns.
  logic signed [12:0] c_half;
  logic signed [12:0] c_quarter;
  logic               wrap_up;
  logic               wrap_down;
  logic [1:0]         slip_next;
  logic signed [12:0] e_fall;

  assign c_half    = $signed({2'b00, count_c[11:1]});
  assign c_quarter = $signed({3'b000, count_c[11:2]});
  assign wrap_up   = e_last_ok && (e_last > c_quarter) && (e_held < -c_quarter);
  assign wrap_down = e_last_ok && (e_last < -c_quarter) && (e_held > c_quarter);

  always_comb begin
    slip_next = slip;
    if (wrap_up)
      slip_next = (slip == SIGN_LEAD) ? SIGN_NONE : SIGN_LAG;
    else if (wrap_down)
      slip_next = (slip == SIGN_LAG) ? SIGN_NONE : SIGN_LEAD;

    if (slip_next == SIGN_LAG)
      e_fall = c_half;
    else if (slip_next == SIGN_LEAD)
      e_fall = -c_half;
    else if (e_held > c_half)
      e_fall = c_half;
    else if (e_held < -c_half)
      e_fall = -c_half;
    else
      e_fall = e_held;
  end

  // ==========================================================================
  // Fallback step
  // ==========================================================================

  // The sign is taken after the kicks still on their way to the feedback
  // edge, because doubling on the bare sign overshoots into a limit cycle of
  // several tens of LSB. This edge's error serves within three laps and
  // without a slip. The held error serves otherwise, unless it already did
  // on its own edge.
  logic signed [12:0] e_near_trim;
  logic [1:0]         slip_now;
  logic               near_valid;
  logic               fall_decide;
  logic signed [12:0] e_pred;
  logic [1:0]         sign_now;
  logic [7:0]         kick_cap;
  logic [7:0]         kick_double;
  logic [12:0]        fall_step;

  assign e_near_trim = 13'(e_near) + 13'(trim);
  assign slip_now    = error_held ? slip_next : slip;
  assign near_valid  = e_ok && near_found && (slip_now == SIGN_NONE);
  assign fall_decide = near_valid || (error_held && !near_taken);
  assign e_pred      = near_valid ? e_near_trim + 13'(kick_tail(kick_last, N))
                                  : e_fall + 13'(kick_last) + 13'(kick_half);
  assign sign_now    = (e_pred > 0) ? SIGN_LAG : (e_pred < 0) ? SIGN_LEAD : SIGN_NONE;

  assign kick_cap    = (count_c[11:4] == 8'd0) ? 8'd1 : count_c[11:4];
  assign kick_double = ({kick_size, 1'b0} > {1'b0, kick_cap}) ? kick_cap : {kick_size[6:0], 1'b0};
  assign fall_step   = step_4n(N);

  // ---- both outcomes, so the sign only selects --------------------------------
  logic [7:0]         kick_lag;
  logic [7:0]         kick_lead;
  logic [23:0]        integ_lag;
  logic [23:0]        integ_lead;
  logic [14:0]        code_lag;
  logic [14:0]        code_lead;

  assign kick_lag   = (sign_last != SIGN_LAG)  ? 8'd1 : kick_double;
  assign kick_lead  = (sign_last != SIGN_LEAD) ? 8'd1 : kick_double;
  assign integ_lag  = clamp_integ($signed({2'b00, integ}) - $signed({13'd0, fall_step}));
  assign integ_lead = clamp_integ($signed({2'b00, integ}) + $signed({13'd0, fall_step}));
  assign code_lag   = clamp_code($signed({7'd0, integ_lag[23:9]})
                                 - 22'((23'(kick_lag) * 23'(recip_2n(N))) >> 9));
  assign code_lead  = clamp_code($signed({7'd0, integ_lead[23:9]})
                                 + 22'((23'(kick_lead) * 23'(recip_2n(N))) >> 9));

  logic [7:0]         kick_next;
  logic signed [8:0]  kick_signed;
  logic [23:0]        integ_fall;
  logic [14:0]        fall_code;
  logic [14:0]        fall_base;

  assign fall_base = integ_fall[23:9];

  always_comb begin
    case (sign_now)
      SIGN_LAG: begin
        kick_next   = kick_lag;
        kick_signed = -$signed({1'b0, kick_lag});
        integ_fall  = integ_lag;
        fall_code   = code_lag;
      end
      SIGN_LEAD: begin
        kick_next   = kick_lead;
        kick_signed = $signed({1'b0, kick_lead});
        integ_fall  = integ_lead;
        fall_code   = code_lead;
      end
      default: begin
        kick_next   = 8'd1;
        kick_signed = 9'sd0;
        integ_fall  = integ;
        fall_code   = integ_base;
      end
    endcase
  end

  // ==========================================================================
  // Lock detector
  // ==========================================================================

  // Each edge of TRACK and FALLBACK enters its own error, so LOCK rises on the
  // falling edge after the fourth. A cycle without a fresh feedback stamp, an
  // error beyond three laps or a remembered slip is outside every window.
  logic               e_good;
  logic signed [12:0] e_lock;
  logic [11:0]        abs_e;
  logic signed [14:0] sum4;
  logic [14:0]        abs_sum;
  logic               in_window;
  logic               sum_ok;
  logic               e_far;
  logic               sum_far;
  logic               shift_missed;
  logic               lock_rise;
  logic               lock_fall;

  assign e_good  = e_ok && near_found && ((state != ST_FALLBACK) || (slip_now == SIGN_NONE));
  assign e_lock  = e_good ? e_near_trim : 13'sd0;
  assign abs_e   = (e_lock < 0) ? 12'(-e_lock) : 12'(e_lock);
  assign sum4    = 15'(e_lock) + 15'(e_hist0) + 15'(e_hist1) + 15'(e_hist2);
  assign abs_sum = (sum4 < 0) ? 15'(-sum4) : 15'(sum4);

  assign in_window = e_good && (22'(abs_e) * 22'(W_E_SCALE) <= 22'(count_c) * 22'(W_C_SCALE));
  assign sum_ok    = 25'(abs_sum) * 25'(S_E_SCALE) + 25'(S_OFFSET) <= 25'(count_c) * 25'(S_C_SCALE);
  assign e_far     = !e_good || (22'(abs_e) * 22'(E_FAR_SCALE) > 22'(count_c) * 22'(F_C_SCALE));
  assign sum_far   = 25'(abs_sum) * 25'(F_E_SCALE) > 25'(count_c) * 25'(F_C_SCALE);

  // The first whole error after a shift misses by a whole half period or
  // more when a lengthened half period is lost to the DCO's set-up race.
  assign shift_missed = !near_found
                     || (22'(abs_e) * 22'(F_E_SCALE) > 22'(count_c) * 22'(F_C_SCALE));

  assign lock_rise = !LOCK && (hist_fill == 2'd3) && in_window && (&window_hist) && sum_ok;
  assign lock_fall = LOCK && (e_far || ((hist_fill == 2'd3) && sum_far));

  // ==========================================================================
  // One-shot phase shift
  // ==========================================================================

  logic               lag;
  logic [10:0]        abs_e_shift;
  logic [17:0]        l_code;
  logic [17:0]        p1;
  logic [17:0]        p2;
  logic [17:0]        p3;
  logic [17:0]        p4;
  logic [2:0]         m_need;
  logic [2:0]         m_max;
  logic [2:0]         m_shift;
  logic [18:0]        d_shift;

  assign lag         = (e_held > 0);
  assign abs_e_shift = (e_held < 0) ? 11'(-e_held) : 11'(e_held);
  assign l_code      = {abs_e_shift, 7'd0};
  assign p1          = {2'b00, code_base, 1'b0};
  assign p2          = {1'b0, code_base, 2'b00};
  assign p3          = p1 + p2;
  assign p4          = {code_base, 3'b000};
  assign m_max       = N[3:1];

  always_comb begin
    if (p1 >= l_code)
      m_need = 3'd1;
    else if (p2 >= l_code)
      m_need = 3'd2;
    else if (p3 >= l_code)
      m_need = 3'd3;
    else if (p4 >= l_code)
      m_need = 3'd4;
    else
      m_need = 3'd0;

    // a lead delays the feedback by the whole error
    m_shift = 3'd0;
    d_shift = 19'(l_code);

    if (lag) begin
      if (m_need != 3'd0 && m_need <= m_max) begin
        m_shift = m_need;
        d_shift = 19'(m_need * {1'b0, p1}) - 19'(l_code);
      end else if (count_ok && {1'b0, count_c, 7'd0} > 20'(l_code)) begin
        // Beyond N/2 dropped counts the lag is taken as a lead on the next
        // reference edge. This occurs only for odd N.
        d_shift = 19'({count_c, 7'd0}) - 19'(l_code);
      end else begin
        m_shift = m_max;
        d_shift = (20'(m_max * {1'b0, p1}) > 20'(l_code))
                ? 19'(m_max * {1'b0, p1}) - 19'(l_code) : 19'd0;
      end
    end
  end

  // The offset lasts one reference period, which holds about n = 2N - D/H
  // of the lengthened half periods rather than 2N, so D is divided by n.
  //
  // Where D/H is not whole the period holds n or n + 1 of them, by where the
  // DCO's edges fall against the request, and a wrong count misses by a
  // whole offset D/n (19 LSB at N = 4 for a 2 ns lag). With q = floor(D/H),
  // n = 2N - q and r = D - q H the period holds exactly n wherever the edges
  // fall if r <= D/n, that is r (n - 1) <= q H, and the removal may come up
  // to r later or (q H - r (n - 1)) / n earlier than the offset's start.
  // Each count of drops c up to N/2 is tried, with D = c P - L for a lag and
  // c P + L for a lead, and for a lag also D = C - L on the next reference
  // edge. The first with SHIFT_MARGIN to spare on both sides is taken. A
  // delay with drops is held to half a reference period, because longer
  // ones lost their drops in the model (2 drops and 22 ns at N = 4). If
  // none qualifies, the least drop is taken with n = 2N - round(D/H).
  localparam int      SHIFT_MARGIN = C_AGREE << CODE_FRAC;

  logic [3:0]         d_halves;
  logic [4:0]         n_round;
  logic [33:0]        round_product;
  logic [14:0]        round_offset;
  logic [2:0]         m_exact;
  logic [19:0]        d_exact;
  logic [4:0]         n_exact;
  logic               exact_found;
  logic [33:0]        exact_product;
  logic [14:0]        exact_offset;
  logic [14:0]        shift_offset;
  logic [2:0]         m_taken;

  always_comb begin
    d_halves = 4'd0;
    for (int j = 0; j < 8; j++)
      if ({d_shift, 1'b0} >= 20'((2 * j + 1) * code_base))
        d_halves = 4'(j + 1);
    if (d_halves > N)
      d_halves = N;
  end

  assign n_round       = {N, 1'b0} - 5'(d_halves);
  assign round_product = 34'(d_shift) * 34'(recip_n(n_round));
  assign round_offset  = (round_product[33:16] > 18'h7fff) ? 15'h7fff : round_product[30:16];

  always_comb begin
    logic [19:0] d_try;
    logic [3:0]  q_try;
    logic [4:0]  n_try;
    logic [19:0] r_try;
    logic        valid;

    exact_found = 1'b0;
    m_exact     = 3'd0;
    d_exact     = 20'd0;
    n_exact     = 5'd16;
    for (int c = 5; c >= 0; c--) begin
      // c = 5 stands for a lag taken as a lead on the next reference edge
      if (c == 5) begin
        valid = lag && count_ok && ({1'b0, count_c, 7'd0} > 20'(l_code));
        d_try = 20'({count_c, 7'd0}) - 20'(l_code);
      end else begin
        valid = (c <= m_max) && (!lag || c >= 1)
             && (!lag || 20'(c * {1'b0, p1}) >= 20'(l_code));
        d_try = lag ? 20'(c * {1'b0, p1}) - 20'(l_code) : 20'(c * {1'b0, p1}) + 20'(l_code);
        valid = valid && (c == 0 || {d_try, 1'b0} <= {1'b0, count_c, 7'd0});
      end

      q_try = 4'd0;
      for (int j = 1; j < 16; j++)
        if (d_try >= 20'(j * code_base))
          q_try = 4'(j);
      n_try = {N, 1'b0} - 5'(q_try);
      r_try = d_try - 20'(q_try * code_base);

      // n of at least 3 keeps the offset within recip_n's table, and the
      // lengthened code must stay within CODE_MAX
      valid = valid && (q_try != 4'd0) && ({1'b0, q_try} + 5'd3 <= {N, 1'b0})
            && (24'(d_try) <= 24'(n_try) * 24'(CODE_MAX - code_base))
            && (r_try >= 20'(SHIFT_MARGIN))
            && (24'(r_try) * 24'(n_try - 5'd1) + 24'(SHIFT_MARGIN) * 24'(n_try)
                <= 24'(q_try) * 24'(code_base));
      if (valid) begin
        exact_found = 1'b1;
        m_exact     = (c == 5) ? 3'd0 : 3'(c);
        d_exact     = d_try;
        n_exact     = n_try;
      end
    end
  end

  assign exact_product = 34'(d_exact) * 34'(recip_n(n_exact));
  assign exact_offset  = (exact_product[33:16] > 18'h7fff) ? 15'h7fff : exact_product[30:16];
  assign shift_offset  = exact_found ? exact_offset : round_offset;
  assign m_taken       = exact_found ? m_exact : m_shift;

  // ==========================================================================
  // Sequencer and loop
  // ==========================================================================

  logic               we_ctrl;
  logic               restart_written;
  logic [3:0]         n_written;
  logic               restart_req;
  logic               loop_active;
  logic               load_wanted;
  logic               load;
  logic               use_preset;
  logic [3:0]         load_n;
  logic               load_mode;
  logic [28:0]        acquire_product;
  logic [14:0]        acquire_code;
  logic [17:0]        n_ratio;
  logic [35:0]        scaled_product;
  logic [23:0]        integ_scaled;
  logic [14:0]        tracked_code;
  logic               use_tracked;
  logic               recovered;
  logic               shift_made;
  logic               fb_timeout;

  state_t             state_d;
  logic [11:0]        settle_count_d;
  logic               ldo_en_d;
  logic               start_d;
  logic [1:0]         band_d;
  logic               drstn_d;
  logic [3:0]         n_d;
  logic [2:0]         m_d;
  logic               lock_d;
  logic               req_toggle;
  logic               error_drop;
  logic [14:0]        code_base_d;
  logic [14:0]        code_out_d;
  logic [23:0]        integ_d;
  logic [7:0]         kick_size_d;
  logic signed [8:0]  kick_last_d;
  logic signed [8:0]  kick_half_d;
  logic [1:0]         sign_last_d;
  logic [1:0]         slip_d;
  logic               e_last_ok_d;
  logic               shift_check_d;
  logic               reshift_d;
  logic               history_clear;
  logic               history_push;
  logic [7:0]         loss_count_d;

  assign we_ctrl         = REG_WE && (REG_ADDR == REG_CTRL);
  assign n_written       = clamp_n(REG_WDATA[7:4]);
  assign restart_written = REG_WDATA[3];
  assign restart_req     = we_ctrl && (restart_written || n_written != ctrl_n
                                       || REG_WDATA[1] != ctrl_mode);
  assign loop_active     = (state == ST_ACQUIRE) || (state == ST_SHIFT) || (state == ST_SKIP)
                        || (state == ST_TRACK) || (state == ST_FALLBACK);
  assign load_n          = we_ctrl ? n_written : ctrl_n;
  assign load_mode       = we_ctrl ? REG_WDATA[1] : ctrl_mode;

  // VRING droops when the ring starts, so the band search and the first
  // acquisition from C wait until it has recovered
  assign recovered       = (recover_count == 10'(START_RECOVER));

  // H = C / 2N, rounded, from C with three fraction bits
  assign acquire_product = 29'(count_avg) * 29'(recip_2n(load_n)) + 29'd2048;
  assign acquire_code    = clamp_code(22'(acquire_product >> 12));

  // A write while locked takes the tracked H times N_old / N_new instead,
  // because the integrator holds the frequency closer than C does. Ten
  // fraction bits of H are kept for the product, far below the 2^-7 of the
  // code.
  assign n_ratio         = 18'({N, 1'b0}) * 18'(recip_2n(load_n));
  assign scaled_product  = 36'(integ[23:6]) * 36'(n_ratio);
  assign integ_scaled    = (load_n == N) ? integ : clamp_integ(26'(scaled_product >> 10));
  assign tracked_code    = integ_scaled[23:9];

  always_comb begin
    state_d        = state;
    settle_count_d = settle_count;
    ldo_en_d       = LDO_EN;
    start_d        = START;
    band_d         = BAND;
    drstn_d        = DRSTN;
    n_d            = N;
    m_d            = 3'd0;
    lock_d         = LOCK;
    req_toggle     = 1'b0;
    error_drop     = 1'b0;
    code_base_d    = code_base;
    code_out_d     = code_base;
    integ_d        = integ;
    kick_size_d    = kick_size;
    kick_last_d    = 9'sd0;
    kick_half_d    = kick_tail(kick_last, N);
    sign_last_d    = sign_last;
    slip_d         = slip;
    e_last_ok_d    = e_last_ok;
    shift_check_d  = shift_check;
    reshift_d      = reshift;
    history_clear  = 1'b0;
    history_push   = 1'b0;
    loss_count_d   = loss_count;
    load_wanted    = 1'b0;
    shift_made     = 1'b0;

    // ---- sequence ---------------------------------------------------------
    case (state)
      ST_OFF: begin
        state_d        = ST_SETTLE;
        ldo_en_d       = 1'b1;
        settle_count_d = 12'd0;
      end

      ST_SETTLE: begin
        settle_count_d = settle_count + 12'd1;
        if (settle_count >= settle_cycles) begin
          start_d = 1'b1;
          if (settle_band_en) begin
            band_d  = settle_band;
            state_d = ST_ACQUIRE;
          end else begin
            band_d  = 2'd0;
            state_d = ST_BAND;
          end
        end
      end

      ST_BAND: begin
        if (c_now_ok && recovered) begin
          if (c_now > 12'(C_MAX)) begin
            if (BAND == 2'd3)
              state_d = ST_CALFAIL;
            else
              band_d = BAND + 2'd1;
          end else if (c_now < 12'(C_MIN)) begin
            state_d = ST_CALFAIL;
          end else begin
            state_d = ST_ACQUIRE;
          end
        end
      end

      ST_ACQUIRE: load_wanted = 1'b1;

      // The shift waits for a C that two whole counts agree on. Without one
      // after SHIFT_WAIT errors, tracking starts from the loaded code.
      ST_SHIFT: begin
        if (error_held && !count_ok) begin
          if (shift_wait == ($bits(shift_wait))'(SHIFT_WAIT - 1)) begin
            shift_check_d = 1'b0;
            reshift_d     = 1'b0;
            state_d       = ST_TRACK;
          end
        end else if (error_held) begin
          code_out_d    = clamp_code(22'(code_base) + 22'(shift_offset));
          m_d           = m_taken;
          req_toggle    = 1'b1;
          error_drop    = 1'b1;
          shift_made    = 1'b1;
          shift_check_d = !reshift;
          reshift_d     = 1'b0;
          state_d       = ST_SKIP;
        end
      end

      // Neither error around the shift holds all of it, because the held one
      // predates the shift and the next one holds half.
      ST_SKIP: begin
        req_toggle = 1'b1;
        error_drop = 1'b1;
        state_d    = ST_TRACK;
      end

      ST_TRACK: begin
        if (shift_check && e_ok && shift_missed) begin
          // one more shift, from the held copy of this error
          shift_check_d = 1'b0;
          reshift_d     = 1'b1;
          history_clear = 1'b1;
          state_d       = ST_SHIFT;
        end else begin
          if (e_ok)
            shift_check_d = 1'b0;
          if (error_held)
            integ_d = integ_track;
          history_push = !history_hold;
          code_base_d = error_held ? track_base : integ_base;
          code_out_d  = kick_valid ? clamp_code($signed({7'd0, code_base_d}) + kick_code) : code_base_d;
          req_toggle  = 1'b1;
        end
      end

      ST_FALLBACK: begin
        if (error_held) begin
          slip_d       = slip_next;
          e_last_ok_d  = 1'b1;
        end
        history_push = !history_hold;
        if (fall_decide) begin
          sign_last_d  = sign_now;
          kick_size_d  = kick_next;
          kick_last_d  = kick_signed;
          integ_d      = integ_fall;
          code_out_d   = fall_code;
        end else begin
          code_out_d   = integ_base;
        end
        code_base_d = fall_decide ? fall_base : integ_base;
        req_toggle  = 1'b1;
      end

      ST_CALFAIL: begin
        drstn_d = 1'b0;
        if (we_ctrl && restart_written) begin
          band_d  = 2'd0;
          state_d = ST_BAND;
        end
      end

      default: state_d = ST_OFF;
    endcase

    // ---- lock and relock --------------------------------------------------
    if (history_push) begin
      if (lock_rise)
        lock_d = 1'b1;
      if (lock_fall) begin
        lock_d = 1'b0;
        if (loss_count != 8'hff)
          loss_count_d = loss_count + 8'd1;
        if (ctrl_autorelock)
          load_wanted = 1'b1;
      end
    end

    if (loop_active && restart_req)
      load_wanted = 1'b1;

    // ---- missing feedback -------------------------------------------------
    // Four cycles without a feedback stamp after a release or a shift reset
    // the DCO and start the acquisition again, three times at most.
    fb_timeout = fb_armed && loop_active && !fb_fresh && (fb_wait == 2'(FB_WAIT - 1));
    if (fb_timeout) begin
      load_wanted   = 1'b0;
      drstn_d       = 1'b0;
      lock_d        = 1'b0;
      m_d           = 3'd0;
      history_clear = 1'b1;
      if (fb_restarts == 2'(FB_RESTARTS))
        state_d = ST_CALFAIL;
      else
        state_d = ST_ACQUIRE;
    end

    // ---- acquisition ------------------------------------------------------
    // PRESET serves only the first acquisition after the sequencer starts,
    // because a later one may follow a change of N.
    use_preset  = first_load && (preset != 15'd0);
    use_tracked = !use_preset && LOCK && loop_active && restart_req && !(history_push && lock_fall);
    load        = ctrl_en && load_wanted
               && (use_preset || use_tracked || (avg_ok && (avg_recovered || !first_load)));
    if (load_wanted && !load)
      state_d = ST_ACQUIRE;

    if (load) begin
      code_base_d   = use_preset ? clamp_code($signed({7'd0, preset}))
                    : use_tracked ? tracked_code : acquire_code;
      code_out_d    = code_base_d;
      integ_d       = use_tracked ? integ_scaled : {code_base_d, 9'd0};
      n_d           = load_n;
      m_d           = 3'd0;
      drstn_d       = 1'b1;
      lock_d        = 1'b0;
      req_toggle    = 1'b1;
      error_drop    = 1'b1;
      history_clear = 1'b1;
      slip_d        = SIGN_NONE;
      e_last_ok_d   = 1'b0;
      shift_check_d = 1'b0;
      reshift_d     = 1'b0;
      sign_last_d   = SIGN_NONE;
      kick_size_d   = 8'd1;
      kick_half_d   = 9'sd0;
      if (load_mode)
        state_d = ST_FALLBACK;
      else if (settle_track)
        state_d = ST_TRACK;
      else
        state_d = ST_SHIFT;
    end

    // ---- disable ----------------------------------------------------------
    if (!ctrl_en) begin
      state_d       = ST_OFF;
      ldo_en_d      = 1'b0;
      start_d       = 1'b0;
      band_d        = 2'd0;
      drstn_d       = 1'b0;
      lock_d        = 1'b0;
      m_d           = 3'd0;
      req_toggle    = 1'b0;
      code_out_d    = code_out;
      history_clear = 1'b1;
    end
  end

  // ==========================================================================
  // Flops
  // ==========================================================================

  always_ff @(negedge CKI or negedge RST_N) begin
    if (!RST_N) begin
      ctrl_en         <= 1'b1;
      ctrl_mode       <= 1'b0;
      ctrl_autorelock <= 1'b1;
      ctrl_n          <= N_RESET;
      loop_kp         <= kp_table(N_RESET);
      loop_ki         <= ki_table(N_RESET);
      loop_override   <= 1'b0;
      trim            <= 12'sd0;
      settle_cycles   <= SETTLE_RESET;
      settle_band     <= 2'd0;
      settle_band_en  <= 1'b0;
      settle_track    <= 1'b0;
      preset          <= 15'd0;
    end else if (REG_WE) begin
      case (REG_ADDR)
        REG_CTRL: begin
          ctrl_en         <= REG_WDATA[0];
          ctrl_mode       <= REG_WDATA[1];
          ctrl_autorelock <= REG_WDATA[2];
          ctrl_n          <= n_written;
        end
        REG_LOOP: begin
          loop_ki       <= REG_WDATA[7:0];
          loop_kp       <= REG_WDATA[14:8];
          loop_override <= REG_WDATA[15];
        end
        REG_TRIM:   trim <= REG_WDATA[11:0];
        REG_SETTLE: begin
          settle_cycles  <= REG_WDATA[11:0];
          settle_band    <= REG_WDATA[13:12];
          settle_band_en <= REG_WDATA[14];
          settle_track   <= REG_WDATA[15];
        end
        REG_PRESET: preset <= REG_WDATA[14:0];
        default: ;
      endcase
    end
  end

  always_ff @(negedge CKI or negedge RST_N) begin
    if (!RST_N) begin
      state          <= ST_OFF;
      settle_count   <= 12'd0;
      meas_age       <= 2'd0;
      recover_count  <= 10'd0;
      first_load     <= 1'b1;
      fb_armed       <= 1'b0;
      fb_wait        <= 2'd0;
      fb_restarts    <= 2'd0;
      ref_tg_last    <= 1'b0;
      fb_tg_last     <= 1'b0;
      ref_fresh_last <= 1'b0;
      ref_stamp_last <= '0;
      fb_stamp_last  <= '0;
      error_held     <= 1'b0;
      count_c        <= 12'd0;
      count_ok       <= 1'b0;
      count_last     <= 12'd0;
      count_last_ok  <= 1'b0;
      shift_wait     <= '0;
      count_sum      <= 15'd0;
      count_index    <= 3'd0;
      count_avg      <= 15'd0;
      avg_ok         <= 1'b0;
      avg_recovered  <= 1'b0;
      LDO_EN         <= 1'b0;
      START          <= 1'b0;
      BAND           <= 2'd0;
      DRSTN          <= 1'b0;
      REQ            <= 1'b0;
      N              <= N_RESET;
      M              <= 3'd0;
      LOCK           <= 1'b0;
      CAL_FAIL       <= 1'b0;
      code_base      <= 15'(CODE_MIN);
      code_out       <= 15'(CODE_MIN);
      integ          <= 24'(CODE_MIN << 9);
      trim_kp        <= 20'sd0;
      kick_size      <= 8'd1;
      kick_last      <= 9'sd0;
      kick_half      <= 9'sd0;
      sign_last      <= SIGN_NONE;
      slip           <= SIGN_NONE;
      e_last         <= 13'sd0;
      e_last_ok      <= 1'b0;
      near_taken     <= 1'b0;
      e_hist0        <= 13'sd0;
      e_hist1        <= 13'sd0;
      e_hist2        <= 13'sd0;
      window_hist    <= 3'd0;
      hist_fill      <= 2'd0;
      history_hold   <= 1'b0;
      loss_count     <= 8'd0;
      shift_check    <= 1'b0;
      reshift        <= 1'b0;
    end else begin
      state          <= state_d;
      settle_count   <= settle_count_d;
      first_load     <= (state_d == ST_OFF) || (first_load && !load);
      ref_tg_last    <= REFTG;
      fb_tg_last     <= FBTG;
      ref_fresh_last <= ref_fresh;
      ref_stamp_last <= ref_stamp;
      fb_stamp_last  <= fb_stamp;
      error_held     <= e_ok && !error_drop;
      history_hold   <= load;

      if (load || state_d != ST_SHIFT)
        shift_wait <= '0;
      else if (state == ST_SHIFT && error_held && !count_ok)
        shift_wait <= shift_wait + 1'b1;

      if (!start_d || !START)
        recover_count <= 10'd0;
      else if (!recovered)
        recover_count <= recover_count + 10'd1;

      if (state_d == ST_OFF || state_d == ST_BAND) begin
        fb_armed    <= 1'b0;
        fb_restarts <= 2'd0;
      end else if (load || shift_made) begin
        fb_armed    <= 1'b1;
        fb_wait     <= 2'd0;
      end else if (fb_timeout) begin
        fb_armed    <= 1'b0;
        fb_restarts <= fb_restarts + 2'd1;
      end else if (fb_armed) begin
        if (fb_fresh) begin
          fb_armed    <= 1'b0;
          fb_restarts <= 2'd0;
        end else begin
          fb_wait     <= fb_wait + 2'd1;
        end
      end
      trim_kp        <= trim * $signed({1'b0, kp});

      // measurement restarts with the ring or a new band
      if ((start_d && !START) || band_d != BAND || !start_d) begin
        meas_age      <= 2'd0;
        count_ok      <= 1'b0;
        count_last_ok <= 1'b0;
        count_sum     <= 15'd0;
        count_index   <= 3'd0;
        avg_ok        <= 1'b0;
        avg_recovered <= 1'b0;
      end else begin
        if (START && meas_age != 2'd3)
          meas_age <= meas_age + 2'd1;
        count_last    <= c_now;
        count_last_ok <= c_now_ok;
        if (c_agrees) begin
          count_c  <= c_now;
          count_ok <= 1'b1;
        end else if (!count_ok) begin
          count_c  <= code_period[18:7];
        end

        // Sums of eight consecutive counts. A sum starts again on the edge
        // VRING recovers, so the first acquisition's C holds no count of the
        // droop and comes eight counts later.
        if (!c_now_ok || recover_count == 10'(START_RECOVER - 1)) begin
          count_sum   <= 15'd0;
          count_index <= 3'd0;
        end else if (count_index == 3'((1 << C_SUM_LOG2) - 1)) begin
          count_avg     <= count_sum + 15'(c_now);
          avg_ok        <= 1'b1;
          avg_recovered <= recovered;
          count_sum     <= 15'd0;
          count_index   <= 3'd0;
        end else begin
          count_sum   <= count_sum + 15'(c_now);
          count_index <= count_index + 3'd1;
        end
      end

      LDO_EN      <= ldo_en_d;
      START       <= start_d;
      BAND        <= band_d;
      DRSTN       <= drstn_d;
      N           <= n_d;
      M           <= m_d;
      LOCK        <= lock_d;
      CAL_FAIL    <= (state_d == ST_CALFAIL);
      code_base   <= code_base_d;
      code_out    <= code_out_d;
      integ       <= integ_d;
      kick_size   <= kick_size_d;
      kick_last   <= kick_last_d;
      kick_half   <= kick_half_d;
      sign_last   <= sign_last_d;
      slip        <= slip_d;
      e_last_ok   <= e_last_ok_d;
      loss_count  <= loss_count_d;
      shift_check <= shift_check_d;
      reshift     <= reshift_d;

      // one toggle hands HI, HF, N and M over together
      if (req_toggle)
        REQ <= ~REQ;

      near_taken <= (state == ST_FALLBACK) && near_valid;
      if (state == ST_FALLBACK && error_held)
        e_last <= e_held;

      if (history_clear) begin
        hist_fill   <= 2'd0;
        window_hist <= 3'd0;
      end else if (history_push) begin
        e_hist2     <= e_hist1;
        e_hist1     <= e_hist0;
        e_hist0     <= e_lock;
        window_hist <= {window_hist[1:0], in_window};
        if (hist_fill != 2'd3)
          hist_fill <= hist_fill + 2'd1;
      end
    end
  end

  // ==========================================================================
  // Read port
  // ==========================================================================

  always_comb begin
    case (REG_ADDR)
      REG_CTRL:   REG_RDATA = {8'd0, ctrl_n, 1'b0, ctrl_autorelock, ctrl_mode, ctrl_en};
      REG_LOOP:   REG_RDATA = {loop_override, loop_kp, loop_ki};
      REG_TRIM:   REG_RDATA = 16'(trim);
      REG_STATUS: REG_RDATA = {loss_count, BAND, state, CAL_FAIL, LOCK};
      REG_COUNT:  REG_RDATA = {1'b0, count_avg};
      REG_CODE:   REG_RDATA = {1'b0, code_out};
      REG_SETTLE: REG_RDATA = {settle_track, settle_band_en, settle_band, settle_cycles};
      default:    REG_RDATA = {1'b0, preset};
    endcase
  end

endmodule

`default_nettype wire
