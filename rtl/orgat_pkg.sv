`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// orgat_pkg.sv              Controller constants, gain tables and stamp encoder
// ============================================================================

package orgat_pkg;

  // ==========================================================================
  // Constants
  // ==========================================================================

  // time stamps
  localparam int STAMP_MOD      = 4080;   // 255 laps of 16 taps
  localparam int STAMP_HALF     = 2040;
  localparam int LAP_LAST       = 254;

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

  // 2^16 / n for the half periods that carry a phase shift, n = 4 .. 16
  function automatic logic [14:0] recip_n(input logic [4:0] n);
    case (n)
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
  // q <= {q[6:0], q7^q5^q4^q3}, seed 8'h01. Edit the script, not this table.
  function automatic logic [7:0] lap_index(input logic [7:0] state);
    case (state)
      8'h01:   lap_index = 8'd0;
      8'h02:   lap_index = 8'd1;
      8'h04:   lap_index = 8'd2;
      8'h08:   lap_index = 8'd3;
      8'h11:   lap_index = 8'd4;
      8'h23:   lap_index = 8'd5;
      8'h47:   lap_index = 8'd6;
      8'h8e:   lap_index = 8'd7;
      8'h1c:   lap_index = 8'd8;
      8'h38:   lap_index = 8'd9;
      8'h71:   lap_index = 8'd10;
      8'he2:   lap_index = 8'd11;
      8'hc4:   lap_index = 8'd12;
      8'h89:   lap_index = 8'd13;
      8'h12:   lap_index = 8'd14;
      8'h25:   lap_index = 8'd15;
      8'h4b:   lap_index = 8'd16;
      8'h97:   lap_index = 8'd17;
      8'h2e:   lap_index = 8'd18;
      8'h5c:   lap_index = 8'd19;
      8'hb8:   lap_index = 8'd20;
      8'h70:   lap_index = 8'd21;
      8'he0:   lap_index = 8'd22;
      8'hc0:   lap_index = 8'd23;
      8'h81:   lap_index = 8'd24;
      8'h03:   lap_index = 8'd25;
      8'h06:   lap_index = 8'd26;
      8'h0c:   lap_index = 8'd27;
      8'h19:   lap_index = 8'd28;
      8'h32:   lap_index = 8'd29;
      8'h64:   lap_index = 8'd30;
      8'hc9:   lap_index = 8'd31;
      8'h92:   lap_index = 8'd32;
      8'h24:   lap_index = 8'd33;
      8'h49:   lap_index = 8'd34;
      8'h93:   lap_index = 8'd35;
      8'h26:   lap_index = 8'd36;
      8'h4d:   lap_index = 8'd37;
      8'h9b:   lap_index = 8'd38;
      8'h37:   lap_index = 8'd39;
      8'h6e:   lap_index = 8'd40;
      8'hdc:   lap_index = 8'd41;
      8'hb9:   lap_index = 8'd42;
      8'h72:   lap_index = 8'd43;
      8'he4:   lap_index = 8'd44;
      8'hc8:   lap_index = 8'd45;
      8'h90:   lap_index = 8'd46;
      8'h20:   lap_index = 8'd47;
      8'h41:   lap_index = 8'd48;
      8'h82:   lap_index = 8'd49;
      8'h05:   lap_index = 8'd50;
      8'h0a:   lap_index = 8'd51;
      8'h15:   lap_index = 8'd52;
      8'h2b:   lap_index = 8'd53;
      8'h56:   lap_index = 8'd54;
      8'had:   lap_index = 8'd55;
      8'h5b:   lap_index = 8'd56;
      8'hb6:   lap_index = 8'd57;
      8'h6d:   lap_index = 8'd58;
      8'hda:   lap_index = 8'd59;
      8'hb5:   lap_index = 8'd60;
      8'h6b:   lap_index = 8'd61;
      8'hd6:   lap_index = 8'd62;
      8'hac:   lap_index = 8'd63;
      8'h59:   lap_index = 8'd64;
      8'hb2:   lap_index = 8'd65;
      8'h65:   lap_index = 8'd66;
      8'hcb:   lap_index = 8'd67;
      8'h96:   lap_index = 8'd68;
      8'h2c:   lap_index = 8'd69;
      8'h58:   lap_index = 8'd70;
      8'hb0:   lap_index = 8'd71;
      8'h61:   lap_index = 8'd72;
      8'hc3:   lap_index = 8'd73;
      8'h87:   lap_index = 8'd74;
      8'h0f:   lap_index = 8'd75;
      8'h1f:   lap_index = 8'd76;
      8'h3e:   lap_index = 8'd77;
      8'h7d:   lap_index = 8'd78;
      8'hfb:   lap_index = 8'd79;
      8'hf6:   lap_index = 8'd80;
      8'hed:   lap_index = 8'd81;
      8'hdb:   lap_index = 8'd82;
      8'hb7:   lap_index = 8'd83;
      8'h6f:   lap_index = 8'd84;
      8'hde:   lap_index = 8'd85;
      8'hbd:   lap_index = 8'd86;
      8'h7a:   lap_index = 8'd87;
      8'hf5:   lap_index = 8'd88;
      8'heb:   lap_index = 8'd89;
      8'hd7:   lap_index = 8'd90;
      8'hae:   lap_index = 8'd91;
      8'h5d:   lap_index = 8'd92;
      8'hba:   lap_index = 8'd93;
      8'h74:   lap_index = 8'd94;
      8'he8:   lap_index = 8'd95;
      8'hd1:   lap_index = 8'd96;
      8'ha2:   lap_index = 8'd97;
      8'h44:   lap_index = 8'd98;
      8'h88:   lap_index = 8'd99;
      8'h10:   lap_index = 8'd100;
      8'h21:   lap_index = 8'd101;
      8'h43:   lap_index = 8'd102;
      8'h86:   lap_index = 8'd103;
      8'h0d:   lap_index = 8'd104;
      8'h1b:   lap_index = 8'd105;
      8'h36:   lap_index = 8'd106;
      8'h6c:   lap_index = 8'd107;
      8'hd8:   lap_index = 8'd108;
      8'hb1:   lap_index = 8'd109;
      8'h63:   lap_index = 8'd110;
      8'hc7:   lap_index = 8'd111;
      8'h8f:   lap_index = 8'd112;
      8'h1e:   lap_index = 8'd113;
      8'h3c:   lap_index = 8'd114;
      8'h79:   lap_index = 8'd115;
      8'hf3:   lap_index = 8'd116;
      8'he7:   lap_index = 8'd117;
      8'hce:   lap_index = 8'd118;
      8'h9c:   lap_index = 8'd119;
      8'h39:   lap_index = 8'd120;
      8'h73:   lap_index = 8'd121;
      8'he6:   lap_index = 8'd122;
      8'hcc:   lap_index = 8'd123;
      8'h98:   lap_index = 8'd124;
      8'h31:   lap_index = 8'd125;
      8'h62:   lap_index = 8'd126;
      8'hc5:   lap_index = 8'd127;
      8'h8b:   lap_index = 8'd128;
      8'h16:   lap_index = 8'd129;
      8'h2d:   lap_index = 8'd130;
      8'h5a:   lap_index = 8'd131;
      8'hb4:   lap_index = 8'd132;
      8'h69:   lap_index = 8'd133;
      8'hd2:   lap_index = 8'd134;
      8'ha4:   lap_index = 8'd135;
      8'h48:   lap_index = 8'd136;
      8'h91:   lap_index = 8'd137;
      8'h22:   lap_index = 8'd138;
      8'h45:   lap_index = 8'd139;
      8'h8a:   lap_index = 8'd140;
      8'h14:   lap_index = 8'd141;
      8'h29:   lap_index = 8'd142;
      8'h52:   lap_index = 8'd143;
      8'ha5:   lap_index = 8'd144;
      8'h4a:   lap_index = 8'd145;
      8'h95:   lap_index = 8'd146;
      8'h2a:   lap_index = 8'd147;
      8'h54:   lap_index = 8'd148;
      8'ha9:   lap_index = 8'd149;
      8'h53:   lap_index = 8'd150;
      8'ha7:   lap_index = 8'd151;
      8'h4e:   lap_index = 8'd152;
      8'h9d:   lap_index = 8'd153;
      8'h3b:   lap_index = 8'd154;
      8'h77:   lap_index = 8'd155;
      8'hee:   lap_index = 8'd156;
      8'hdd:   lap_index = 8'd157;
      8'hbb:   lap_index = 8'd158;
      8'h76:   lap_index = 8'd159;
      8'hec:   lap_index = 8'd160;
      8'hd9:   lap_index = 8'd161;
      8'hb3:   lap_index = 8'd162;
      8'h67:   lap_index = 8'd163;
      8'hcf:   lap_index = 8'd164;
      8'h9e:   lap_index = 8'd165;
      8'h3d:   lap_index = 8'd166;
      8'h7b:   lap_index = 8'd167;
      8'hf7:   lap_index = 8'd168;
      8'hef:   lap_index = 8'd169;
      8'hdf:   lap_index = 8'd170;
      8'hbf:   lap_index = 8'd171;
      8'h7e:   lap_index = 8'd172;
      8'hfd:   lap_index = 8'd173;
      8'hfa:   lap_index = 8'd174;
      8'hf4:   lap_index = 8'd175;
      8'he9:   lap_index = 8'd176;
      8'hd3:   lap_index = 8'd177;
      8'ha6:   lap_index = 8'd178;
      8'h4c:   lap_index = 8'd179;
      8'h99:   lap_index = 8'd180;
      8'h33:   lap_index = 8'd181;
      8'h66:   lap_index = 8'd182;
      8'hcd:   lap_index = 8'd183;
      8'h9a:   lap_index = 8'd184;
      8'h35:   lap_index = 8'd185;
      8'h6a:   lap_index = 8'd186;
      8'hd4:   lap_index = 8'd187;
      8'ha8:   lap_index = 8'd188;
      8'h51:   lap_index = 8'd189;
      8'ha3:   lap_index = 8'd190;
      8'h46:   lap_index = 8'd191;
      8'h8c:   lap_index = 8'd192;
      8'h18:   lap_index = 8'd193;
      8'h30:   lap_index = 8'd194;
      8'h60:   lap_index = 8'd195;
      8'hc1:   lap_index = 8'd196;
      8'h83:   lap_index = 8'd197;
      8'h07:   lap_index = 8'd198;
      8'h0e:   lap_index = 8'd199;
      8'h1d:   lap_index = 8'd200;
      8'h3a:   lap_index = 8'd201;
      8'h75:   lap_index = 8'd202;
      8'hea:   lap_index = 8'd203;
      8'hd5:   lap_index = 8'd204;
      8'haa:   lap_index = 8'd205;
      8'h55:   lap_index = 8'd206;
      8'hab:   lap_index = 8'd207;
      8'h57:   lap_index = 8'd208;
      8'haf:   lap_index = 8'd209;
      8'h5f:   lap_index = 8'd210;
      8'hbe:   lap_index = 8'd211;
      8'h7c:   lap_index = 8'd212;
      8'hf9:   lap_index = 8'd213;
      8'hf2:   lap_index = 8'd214;
      8'he5:   lap_index = 8'd215;
      8'hca:   lap_index = 8'd216;
      8'h94:   lap_index = 8'd217;
      8'h28:   lap_index = 8'd218;
      8'h50:   lap_index = 8'd219;
      8'ha1:   lap_index = 8'd220;
      8'h42:   lap_index = 8'd221;
      8'h84:   lap_index = 8'd222;
      8'h09:   lap_index = 8'd223;
      8'h13:   lap_index = 8'd224;
      8'h27:   lap_index = 8'd225;
      8'h4f:   lap_index = 8'd226;
      8'h9f:   lap_index = 8'd227;
      8'h3f:   lap_index = 8'd228;
      8'h7f:   lap_index = 8'd229;
      8'hff:   lap_index = 8'd230;
      8'hfe:   lap_index = 8'd231;
      8'hfc:   lap_index = 8'd232;
      8'hf8:   lap_index = 8'd233;
      8'hf0:   lap_index = 8'd234;
      8'he1:   lap_index = 8'd235;
      8'hc2:   lap_index = 8'd236;
      8'h85:   lap_index = 8'd237;
      8'h0b:   lap_index = 8'd238;
      8'h17:   lap_index = 8'd239;
      8'h2f:   lap_index = 8'd240;
      8'h5e:   lap_index = 8'd241;
      8'hbc:   lap_index = 8'd242;
      8'h78:   lap_index = 8'd243;
      8'hf1:   lap_index = 8'd244;
      8'he3:   lap_index = 8'd245;
      8'hc6:   lap_index = 8'd246;
      8'h8d:   lap_index = 8'd247;
      8'h1a:   lap_index = 8'd248;
      8'h34:   lap_index = 8'd249;
      8'h68:   lap_index = 8'd250;
      8'hd0:   lap_index = 8'd251;
      8'ha0:   lap_index = 8'd252;
      8'h40:   lap_index = 8'd253;
      8'h80:   lap_index = 8'd254;
      // 8'h00 is the stuck state and never occurs after a reset
      default: lap_index = 8'd0;
    endcase
  endfunction
  // ---- END GENERATED lap_index -------------------------------------------

  function automatic logic [7:0] lfsr_next(input logic [7:0] state);
    lfsr_next = {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
  endfunction

  // Counter A settles 2.6 to 4.7 t_d after P0 over the corners (up to 6.7 t_d
  // at ss with t_d = 44 ps) and B as much after P8, so A is read at positions
  // 7 to 14 and B elsewhere. B is one lap behind at positions 0 to 6.
  localparam logic [3:0] LAP_SPLIT = 4'd7;

  function automatic logic [7:0] lap_counter(input logic [31:0] bank, input logic [3:0] position);
    lap_counter = (position >= LAP_SPLIT && position < LAP_SPLIT + 4'd8) ? bank[23:16]
                                                                         : bank[31:24];
  endfunction

  // Bank word {B[7:0], A[7:0], P[15:0]} to a stamp 16*lap + position, which
  // is {lap, position} because lap never exceeds 254.
  function automatic logic [11:0] stamp_of(input logic [31:0] bank);
    logic [3:0] position;
    logic [7:0] lap;
    position = tap_position(bank[15:0]);
    lap      = lap_index(lap_counter(bank, position));
    if (position < LAP_SPLIT)
      lap = (lap == 8'(LAP_LAST)) ? 8'd0 : lap + 8'd1;
    stamp_of = {lap, position};
  endfunction

  // Phase error of two banks within three laps, without the index table.
  // The counters are compared through their successor states, which is far
  // shallower than decoding both. Returns {found, error[7:0]}.
  function automatic logic [8:0] near_error(input logic [31:0] fb_bank, input logic [31:0] ref_bank);
    logic [3:0]        p_fb;
    logic [3:0]        p_ref;
    logic [7:0]        s_fb;
    logic [7:0]        s_ref;
    logic [7:0]        fb_1;
    logic [7:0]        fb_2;
    logic [7:0]        fb_3;
    logic [7:0]        ref_1;
    logic [7:0]        ref_2;
    logic [7:0]        ref_3;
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

  // (a - b) mod 4080
  function automatic logic [11:0] stamp_diff(input logic [11:0] a, input logic [11:0] b);
    logic signed [13:0] d;
    d = $signed({2'b00, a}) - $signed({2'b00, b});
    if (d < 0) d = d + 14'sd4080;
    stamp_diff = d[11:0];
  endfunction

  // (a - b) mod 4080 as a signed value in -2040 .. 2039
  function automatic logic signed [12:0] stamp_wrap(input logic [11:0] a, input logic [11:0] b);
    logic signed [13:0] d;
    d = $signed({2'b00, stamp_diff(a, b)});
    if (d >= 14'sd2040) d = d - 14'sd4080;
    stamp_wrap = d[12:0];
  endfunction

endpackage

`default_nettype wire
