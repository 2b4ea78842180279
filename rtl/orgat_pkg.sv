`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// orgat_pkg.sv              Controller constants, gain tables and stamp encoder
// ============================================================================

package orgat_pkg;

  // ==========================================================================
  // Constants
  // ==========================================================================

  // time stamps, all from the lap counter width
  localparam int LAP_BITS       = 7;      // x^7 + x^6 + 1, maximal length
  localparam int LAPS           = 2 ** LAP_BITS - 1;
  localparam int LAP_LAST       = LAPS - 1;
  localparam int STAMP_MOD      = 16 * LAPS;
  localparam int STAMP_HALF     = STAMP_MOD / 2;
  localparam int STAMP_BITS     = LAP_BITS + 4;
  localparam int BANK_BITS      = 16 + 2 * LAP_BITS;

  // band search window on C
  localparam int C_MIN          = 544;
  localparam int C_MAX          = 900;

  // code range, integer.7-fraction
  localparam int CODE_FRAC      = 7;
  localparam int CODE_MIN       = 34 * 128;
  localparam int CODE_MAX       = 255 * 128 + 127;

  // tracker integrator fraction bits
  localparam int INTEG_FRAC     = 16;

  // Lock windows with t_d = 40 ns / C, reduced to small integers:
  // |e| <= W = 150 ps / t_d is 800 |e| <= 3 C, |sum of four| <=
  // 4 (110 ps / t_d - 0.5) is 1000 |sum| + 2000 <= 11 C, a value outside
  // 4 W is 200 |value| > 3 C and one outside 2 W is 400 |value| > 3 C.
  localparam int W_E_SCALE      = 800;
  localparam int W_C_SCALE      = 3;
  localparam int S_E_SCALE      = 1000;
  localparam int S_OFFSET       = 2000;
  localparam int S_C_SCALE      = 11;
  localparam int F_E_SCALE      = 200;
  localparam int F_C_SCALE      = 3;
  localparam int E_FAR_SCALE    = 400;

  // counts summed for the acquisition's C, as a power of two
  localparam int C_SUM_LOG2     = 3;

  // A count is taken as C only within C_AGREE LSB of the count before it,
  // so a reference cycle cut short or lengthened by a phase step serves as
  // C only if the next cycle is changed alike. The one-shot shift keeps the
  // same margin each side of its window. It waits for a C for SHIFT_WAIT of
  // its errors, then tracking starts without a shift.
  localparam int C_AGREE        = 4;
  localparam int SHIFT_WAIT     = 8;

  // tracking kick limit, one LSB of H (2N LSB of feedback delay at every N)
  localparam int KICK_LIMIT     = 128;

  // Fallback kick tail only. The DCO puts a new code on the half period that
  // starts DCO_LATENCY - 1 edges after REQ. The blocks bench measures 2 to 4
  // over N and corners, because the request crosses on the lap clock, so the
  // slowest is taken.
  localparam int DCO_LATENCY      = 4;

  // feedback watchdog and ring start
  localparam int FB_WAIT        = 4;      // reference cycles without a feedback stamp
  localparam int FB_RESTARTS    = 3;      // restarts before CAL_FAIL
  // VRING recovers to 1 mV 18 us after START at ss, -40 C (24 us with twice
  // the start load's mismatch to the ring), so C waits 25.6 us
  localparam int START_RECOVER  = 640;    // cycles after START before C is used

  // register reset values
  localparam logic [3:0]  N_RESET      = 4'd8;
  // VRING settles to 1 mV 128 us (3211 cycles) after EN at ss, -40 C,
  // 1.14 V, of which about 45 us pass before the bias core starts, so
  // SETTLE waits 154 us, about 1.2 times that
  localparam logic [11:0] SETTLE_RESET = 12'd3840;

  // ==========================================================================
  // Registers and states
  // ==========================================================================

  localparam logic [2:0] REG_CTRL   = 3'd0;
  localparam logic [2:0] REG_LOOP   = 3'd1;
  localparam logic [2:0] REG_TRIM   = 3'd2;
  localparam logic [2:0] REG_STATUS = 3'd3;
  localparam logic [2:0] REG_COUNT  = 3'd4;
  localparam logic [2:0] REG_CODE   = 3'd5;
  localparam logic [2:0] REG_SETTLE = 3'd6;
  localparam logic [2:0] REG_PRESET = 3'd7;

  typedef enum logic [3:0] {
    ST_OFF      = 4'd0,
    ST_SETTLE   = 4'd1,
    ST_BAND     = 4'd2,
    ST_ACQUIRE  = 4'd3,
    ST_SHIFT    = 4'd4,
    ST_SKIP     = 4'd5,
    ST_TRACK    = 4'd6,
    ST_FALLBACK = 4'd7,
    ST_CALFAIL  = 4'd8
  } state_t;

  // ==========================================================================
  // Tracker gains by N
  // ==========================================================================

  // Kp 0.249 to 0.281 and 2N*Ki 0.0121 to 0.0129. The DCO takes HF at the
  // first arming after the REQ toggle and HI only at armings its set-up
  // time later, so about N - 1 of a kick's 2N half periods land before the
  // next comparison with HF and N - 3 to N - 1 with HI, by corner and N. The
  // sampled loop gives 1.61 to 1.95 MHz over both shares at the three
  // corners. The entries were then picked from model runs of their
  // neighbours, because the model's bandwidth moves by up to 0.2 MHz for
  // one step of a field.

  // KP is Kp/(2N) in 2^-11 code units per LSB
  function automatic logic [6:0] kp_table(input logic [3:0] n);
    case (n)
      4'd4:    kp_table = 7'd66;
      4'd5:    kp_table = 7'd51;
      4'd6:    kp_table = 7'd43;
      4'd7:    kp_table = 7'd40;
      default: kp_table = 7'd36;
    endcase
  endfunction

  // KI is Ki in 2^-16 code units per LSB
  function automatic logic [7:0] ki_table(input logic [3:0] n);
    case (n)
      4'd4:    ki_table = 8'd104;
      4'd5:    ki_table = 8'd79;
      4'd6:    ki_table = 8'd67;
      4'd7:    ki_table = 8'd58;
      default: ki_table = 8'd53;
    endcase
  endfunction

  // ==========================================================================
  // Divisions by N as reciprocal tables
  // ==========================================================================

  // 2^16 / (2N): code units per LSB of feedback delay, in 2^-9
  function automatic logic [13:0] recip_2n(input logic [3:0] n);
    case (n)
      4'd4:    recip_2n = 14'd8192;
      4'd5:    recip_2n = 14'd6554;
      4'd6:    recip_2n = 14'd5461;
      4'd7:    recip_2n = 14'd4681;
      default: recip_2n = 14'd4096;
    endcase
  endfunction

  // 2^14 / N: one fallback step (half an LSB of feedback period) in 2^-16 code
  function automatic logic [12:0] step_4n(input logic [3:0] n);
    case (n)
      4'd4:    step_4n = 13'd4096;
      4'd5:    step_4n = 13'd3277;
      4'd6:    step_4n = 13'd2731;
      4'd7:    step_4n = 13'd2341;
      default: step_4n = 13'd2048;
    endcase
  endfunction

  // 2^16 / n for the half periods that carry a phase shift, n = 3 .. 16
  function automatic logic [14:0] recip_n(input logic [4:0] n);
    case (n)
      5'd3:    recip_n = 15'd21845;
      5'd4:    recip_n = 15'd16384;
      5'd5:    recip_n = 15'd13107;
      5'd6:    recip_n = 15'd10923;
      5'd7:    recip_n = 15'd9362;
      5'd8:    recip_n = 15'd8192;
      5'd9:    recip_n = 15'd7282;
      5'd10:   recip_n = 15'd6554;
      5'd11:   recip_n = 15'd5958;
      5'd12:   recip_n = 15'd5461;
      5'd13:   recip_n = 15'd5041;
      5'd14:   recip_n = 15'd4681;
      5'd15:   recip_n = 15'd4369;
      default: recip_n = 15'd4096;
    endcase
  endfunction

  // ==========================================================================
  // Stamp encoder
  // ==========================================================================

  // Leading end of the run of ones. A majority of three neighbours removes a
  // single bubble first, and a bubble next to the leading end moves it 1 LSB.
  function automatic logic [3:0] tap_position(input logic [15:0] taps);
    logic [15:0] clean;
    logic [15:0] lead;
    tap_position = 4'd0;
    for (int i = 0; i < 16; i++) begin
      clean[i] = (taps[(i + 15) % 16] & taps[i])
               | (taps[i] & taps[(i + 1) % 16])
               | (taps[(i + 15) % 16] & taps[(i + 1) % 16]);
    end
    for (int i = 0; i < 16; i++)
      lead[i] = clean[i] & ~clean[(i + 1) % 16];
    for (int i = 15; i >= 0; i--)
      if (lead[i]) tap_position = 4'(i);
  endfunction

  // ---- BEGIN GENERATED lap_index -----------------------------------------
  // Generated by rtl/gen_lfsr_table.py from the lap counter recurrence
  // q <= {q[5:0], q6^q5}, seed 7'h01. Edit the script, not this table.
  function automatic logic [6:0] lap_index(input logic [6:0] state);
    case (state)
      7'h01:   lap_index = 7'd0;
      7'h02:   lap_index = 7'd1;
      7'h04:   lap_index = 7'd2;
      7'h08:   lap_index = 7'd3;
      7'h10:   lap_index = 7'd4;
      7'h20:   lap_index = 7'd5;
      7'h41:   lap_index = 7'd6;
      7'h03:   lap_index = 7'd7;
      7'h06:   lap_index = 7'd8;
      7'h0c:   lap_index = 7'd9;
      7'h18:   lap_index = 7'd10;
      7'h30:   lap_index = 7'd11;
      7'h61:   lap_index = 7'd12;
      7'h42:   lap_index = 7'd13;
      7'h05:   lap_index = 7'd14;
      7'h0a:   lap_index = 7'd15;
      7'h14:   lap_index = 7'd16;
      7'h28:   lap_index = 7'd17;
      7'h51:   lap_index = 7'd18;
      7'h23:   lap_index = 7'd19;
      7'h47:   lap_index = 7'd20;
      7'h0f:   lap_index = 7'd21;
      7'h1e:   lap_index = 7'd22;
      7'h3c:   lap_index = 7'd23;
      7'h79:   lap_index = 7'd24;
      7'h72:   lap_index = 7'd25;
      7'h64:   lap_index = 7'd26;
      7'h48:   lap_index = 7'd27;
      7'h11:   lap_index = 7'd28;
      7'h22:   lap_index = 7'd29;
      7'h45:   lap_index = 7'd30;
      7'h0b:   lap_index = 7'd31;
      7'h16:   lap_index = 7'd32;
      7'h2c:   lap_index = 7'd33;
      7'h59:   lap_index = 7'd34;
      7'h33:   lap_index = 7'd35;
      7'h67:   lap_index = 7'd36;
      7'h4e:   lap_index = 7'd37;
      7'h1d:   lap_index = 7'd38;
      7'h3a:   lap_index = 7'd39;
      7'h75:   lap_index = 7'd40;
      7'h6a:   lap_index = 7'd41;
      7'h54:   lap_index = 7'd42;
      7'h29:   lap_index = 7'd43;
      7'h53:   lap_index = 7'd44;
      7'h27:   lap_index = 7'd45;
      7'h4f:   lap_index = 7'd46;
      7'h1f:   lap_index = 7'd47;
      7'h3e:   lap_index = 7'd48;
      7'h7d:   lap_index = 7'd49;
      7'h7a:   lap_index = 7'd50;
      7'h74:   lap_index = 7'd51;
      7'h68:   lap_index = 7'd52;
      7'h50:   lap_index = 7'd53;
      7'h21:   lap_index = 7'd54;
      7'h43:   lap_index = 7'd55;
      7'h07:   lap_index = 7'd56;
      7'h0e:   lap_index = 7'd57;
      7'h1c:   lap_index = 7'd58;
      7'h38:   lap_index = 7'd59;
      7'h71:   lap_index = 7'd60;
      7'h62:   lap_index = 7'd61;
      7'h44:   lap_index = 7'd62;
      7'h09:   lap_index = 7'd63;
      7'h12:   lap_index = 7'd64;
      7'h24:   lap_index = 7'd65;
      7'h49:   lap_index = 7'd66;
      7'h13:   lap_index = 7'd67;
      7'h26:   lap_index = 7'd68;
      7'h4d:   lap_index = 7'd69;
      7'h1b:   lap_index = 7'd70;
      7'h36:   lap_index = 7'd71;
      7'h6d:   lap_index = 7'd72;
      7'h5a:   lap_index = 7'd73;
      7'h35:   lap_index = 7'd74;
      7'h6b:   lap_index = 7'd75;
      7'h56:   lap_index = 7'd76;
      7'h2d:   lap_index = 7'd77;
      7'h5b:   lap_index = 7'd78;
      7'h37:   lap_index = 7'd79;
      7'h6f:   lap_index = 7'd80;
      7'h5e:   lap_index = 7'd81;
      7'h3d:   lap_index = 7'd82;
      7'h7b:   lap_index = 7'd83;
      7'h76:   lap_index = 7'd84;
      7'h6c:   lap_index = 7'd85;
      7'h58:   lap_index = 7'd86;
      7'h31:   lap_index = 7'd87;
      7'h63:   lap_index = 7'd88;
      7'h46:   lap_index = 7'd89;
      7'h0d:   lap_index = 7'd90;
      7'h1a:   lap_index = 7'd91;
      7'h34:   lap_index = 7'd92;
      7'h69:   lap_index = 7'd93;
      7'h52:   lap_index = 7'd94;
      7'h25:   lap_index = 7'd95;
      7'h4b:   lap_index = 7'd96;
      7'h17:   lap_index = 7'd97;
      7'h2e:   lap_index = 7'd98;
      7'h5d:   lap_index = 7'd99;
      7'h3b:   lap_index = 7'd100;
      7'h77:   lap_index = 7'd101;
      7'h6e:   lap_index = 7'd102;
      7'h5c:   lap_index = 7'd103;
      7'h39:   lap_index = 7'd104;
      7'h73:   lap_index = 7'd105;
      7'h66:   lap_index = 7'd106;
      7'h4c:   lap_index = 7'd107;
      7'h19:   lap_index = 7'd108;
      7'h32:   lap_index = 7'd109;
      7'h65:   lap_index = 7'd110;
      7'h4a:   lap_index = 7'd111;
      7'h15:   lap_index = 7'd112;
      7'h2a:   lap_index = 7'd113;
      7'h55:   lap_index = 7'd114;
      7'h2b:   lap_index = 7'd115;
      7'h57:   lap_index = 7'd116;
      7'h2f:   lap_index = 7'd117;
      7'h5f:   lap_index = 7'd118;
      7'h3f:   lap_index = 7'd119;
      7'h7f:   lap_index = 7'd120;
      7'h7e:   lap_index = 7'd121;
      7'h7c:   lap_index = 7'd122;
      7'h78:   lap_index = 7'd123;
      7'h70:   lap_index = 7'd124;
      7'h60:   lap_index = 7'd125;
      7'h40:   lap_index = 7'd126;
      // 7'h0 is the stuck state and never occurs after a reset
      default: lap_index = 7'd0;
    endcase
  endfunction
  // ---- END GENERATED lap_index -------------------------------------------

  function automatic logic [LAP_BITS-1:0] lfsr_next(input logic [LAP_BITS-1:0] state);
    lfsr_next = {state[LAP_BITS-2:0], state[LAP_BITS-1] ^ state[LAP_BITS-2]};
  endfunction

  // Counter A settles 2.6 to 4.7 t_d after P0 over the corners (up to 6.7 t_d
  // at ss with t_d = 44 ps) and B as much after P8, so A is read at positions
  // 7 to 14 and B elsewhere. B is one lap behind at positions 0 to 6.
  localparam logic [3:0] LAP_SPLIT = 4'd7;

  function automatic logic [LAP_BITS-1:0] lap_counter(input logic [BANK_BITS-1:0] bank,
                                                      input logic [3:0] position);
    lap_counter = (position >= LAP_SPLIT && position < LAP_SPLIT + 4'd8)
                ? bank[16 +: LAP_BITS] : bank[16 + LAP_BITS +: LAP_BITS];
  endfunction

  // Bank word {B, A, P[15:0]} to a stamp 16*lap + position, which is
  // {lap, position} because lap never exceeds LAP_LAST.
  function automatic logic [STAMP_BITS-1:0] stamp_of(input logic [BANK_BITS-1:0] bank);
    logic [3:0]          position;
    logic [LAP_BITS-1:0] lap;
    position = tap_position(bank[15:0]);
    lap      = lap_index(lap_counter(bank, position));
    if (position < LAP_SPLIT)
      lap = (lap == LAP_BITS'(LAP_LAST)) ? '0 : lap + 1'b1;
    stamp_of = {lap, position};
  endfunction

  // Phase error of two banks within three laps, without the index table.
  // The counters are compared through their successor states, which is far
  // shallower than decoding both. Returns {found, error[7:0]}.
  function automatic logic [8:0] near_error(input logic [BANK_BITS-1:0] fb_bank,
                                            input logic [BANK_BITS-1:0] ref_bank);
    logic [3:0]          p_fb;
    logic [3:0]          p_ref;
    logic [LAP_BITS-1:0] s_fb;
    logic [LAP_BITS-1:0] s_ref;
    logic [LAP_BITS-1:0] fb_1;
    logic [LAP_BITS-1:0] fb_2;
    logic [LAP_BITS-1:0] fb_3;
    logic [LAP_BITS-1:0] ref_1;
    logic [LAP_BITS-1:0] ref_2;
    logic [LAP_BITS-1:0] ref_3;
    logic signed [3:0] laps;
    logic              found;
    logic signed [8:0] error;
    p_fb  = tap_position(fb_bank[15:0]);
    p_ref = tap_position(ref_bank[15:0]);
    s_fb  = lap_counter(fb_bank, p_fb);
    s_ref = lap_counter(ref_bank, p_ref);
    fb_1  = lfsr_next(s_fb);
    fb_2  = lfsr_next(fb_1);
    fb_3  = lfsr_next(fb_2);
    ref_1 = lfsr_next(s_ref);
    ref_2 = lfsr_next(ref_1);
    ref_3 = lfsr_next(ref_2);

    found = 1'b1;
    if (s_fb == s_ref)       laps = 4'sd0;
    else if (s_fb == ref_1)  laps = 4'sd1;
    else if (s_fb == ref_2)  laps = 4'sd2;
    else if (s_fb == ref_3)  laps = 4'sd3;
    else if (s_ref == fb_1)  laps = -4'sd1;
    else if (s_ref == fb_2)  laps = -4'sd2;
    else if (s_ref == fb_3)  laps = -4'sd3;
    else begin
      laps  = 4'sd0;
      found = 1'b0;
    end

    if (p_fb < LAP_SPLIT)  laps = laps + 4'sd1;
    if (p_ref < LAP_SPLIT) laps = laps - 4'sd1;
    error = 9'(laps) * 9'sd16 + $signed({5'd0, p_fb}) - $signed({5'd0, p_ref});
    near_error = {found, error[7:0]};
  endfunction

  // (a - b) mod STAMP_MOD
  function automatic logic [STAMP_BITS-1:0] stamp_diff(input logic [STAMP_BITS-1:0] a,
                                                      input logic [STAMP_BITS-1:0] b);
    logic signed [STAMP_BITS+1:0] d;
    d = $signed({2'b00, a}) - $signed({2'b00, b});
    if (d < 0) d = d + (STAMP_BITS+2)'(STAMP_MOD);
    stamp_diff = d[STAMP_BITS-1:0];
  endfunction

  // (a - b) mod STAMP_MOD as a signed value in -STAMP_HALF .. STAMP_HALF - 1
  function automatic logic signed [12:0] stamp_wrap(input logic [STAMP_BITS-1:0] a,
                                                    input logic [STAMP_BITS-1:0] b);
    logic signed [STAMP_BITS+1:0] d;
    d = $signed({2'b00, stamp_diff(a, b)});
    if (d >= (STAMP_BITS+2)'(STAMP_HALF)) d = d - (STAMP_BITS+2)'(STAMP_MOD);
    stamp_wrap = 13'(d);
  endfunction

endpackage

`default_nettype wire
