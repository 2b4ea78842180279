`default_nettype none
`timescale 1ps/1fs
// ============================================================================
// orgat_model.sv           Real-number loop model around orgat_ctrl
// ============================================================================

module orgat_model
  import orgat_pkg::*;
(
  input  wire        RST_N,
  input  wire        REG_WE,
  input  wire [2:0]  REG_ADDR,
  input  wire [15:0] REG_WDATA,
  output wire [15:0] REG_RDATA,
  output logic       REF_CLK,
  output logic       CLK_OUT,
  output wire        LOCK,
  output wire        CAL_FAIL
);

  // ==========================================================================
  // Corner parameters
  // ==========================================================================

  // Each one comes from a plusarg of the same name, written by the model
  // runner from the blocks bench's parameter file. A missing one stops the
  // run, because a default would hide a corner that was never measured.
  real td_band_ps [4];
  real ring_s_pct_per_mv;              // fractional delay sensitivity to VRING
  real psrr_2mhz_db;                   // VRING over VDD at 2 MHz, negative
  real zout_ohm;
  real line_v_per_v;
  real vring_v;                        // with band 0 running at vdd_v
  real iring_band0_ua;
  real ref_tau_us;                     // reference filter
  real vdd_v;                          // corner supply
  real dco_half_error_min_lsb;         // half period against its code
  real dco_half_error_max_lsb;
  real dco_req_latency_half_periods;   // counted from the one under way at REQ
  real dco_req_setup_ps;               // REQ ahead of an arming that takes HI
  real dco_direct_vdd_ps_per_mv;       // tap edge to CLK_OUT, against VDD
  real static_offset_ps;               // CKI path minus CLK_OUT to CKR path
  real capture_lead_ps;                // feedback stamp short of the ring's phase

  // fixed path delays of the model
  localparam real T_REF_NOMINAL = 40000.0;
  localparam real T_IN          = 180.0;   // REF_CLK to CKI
  localparam real T_CQ          = 120.0;   // capture clock to bank word
  localparam real T_DIRECT      = 260.0;   // ring crossing to CLK_OUT
  localparam real T_START       = 60.0;    // START to the first ring step

  // ==========================================================================
  // Bench knobs
  // ==========================================================================

  real    ref_freq_error   = 0.0;    // fractional, + is a faster reference
  real    ref_phase_ps     = 0.0;    // + delays REF_CLK
  real    ref_advance_ps   = 0.0;    // + makes REF_CLK early
  real    ref_advance_due  = 0.0;    // added to it at the next falling edge
  real    pm_amplitude_ps  = 0.0;
  real    pm_frequency_hz  = 0.0;
  real    pm_start_ps      = 0.0;
  real    vdd_dc           = 1.2;
  real    ripple_pp_mv     = 0.0;
  real    ripple_hz        = 2.0e6;
  real    capture_skew_ps  = 0.0;    // + makes the feedback capture late
  bit     feedback_stopped = 1'b0;
  real    ring_scale       = 1.0;
  bit     ring_stalled     = 1'b0;
  bit     vring_preset     = 1'b0;   // regulator starts settled
  real    noise_stage_ps   = 0.0;    // rms per ring stage
  real    noise_capture_ps = 0.0;    // rms per capture
  real    noise_ref_ps     = 0.0;    // rms per reference edge
  integer noise_seed       = 1;
  bit     check_lock       = 1'b1;   // lock assertion on
  bit     edge_log         = 1'b0;   // one line per reference edge
  bit     out_log          = 1'b0;   // one line per CLK_OUT rising edge

  task automatic set_ref_freq_error(input real fraction);
    ref_freq_error = fraction;
  endtask

  task automatic ref_phase_step(input real step_ps);
    ref_phase_ps = ref_phase_ps + step_ps;
  endtask

  // A phase step reaches the next edge only up to a quarter period early.
  // An advance is taken at the falling edge instead, so it can move the next
  // rising edge up to half a period and every later one with it.
  task automatic ref_advance_next(input real advance_ps);
    ref_advance_due = ref_advance_due + advance_ps;
  endtask

  task automatic ref_phase_modulation(input real amplitude_ps, input real frequency_hz);
    pm_amplitude_ps = amplitude_ps;
    pm_frequency_hz = frequency_hz;
    pm_start_ps     = $realtime;
  endtask

  task automatic set_vdd(input real volts);
    vdd_dc = volts;
  endtask

  task automatic vdd_ripple(input real pp_mv, input real frequency_hz);
    ripple_pp_mv = pp_mv;
    ripple_hz    = frequency_hz;
  endtask

  task automatic set_noise(input real stage_ps, input real capture_ps, input real ref_ps,
                           input integer seed);
    noise_stage_ps   = stage_ps;
    noise_capture_ps = capture_ps;
    noise_ref_ps     = ref_ps;
    noise_seed       = seed;
  endtask

  // ==========================================================================
  // Observables
  // ==========================================================================

  real    true_error_ps  = 0.0;    // last reference edge, CLK_OUT minus REF_CLK
  bit     true_error_ok  = 1'b0;   // an N-th CLK_OUT edge was found for it
  integer ref_cycles     = 0;
  integer e_ctrl         = 0;      // feedback minus reference stamp, last pair
  integer fail_lock_mean = 0;
  integer fail_period    = 0;
  integer fail_code      = 0;
  integer fail_integ     = 0;
  integer edge_over_150  = 0;      // single edges over 150 ps with LOCK high
  integer lock_checks    = 0;      // lock assertion evaluations
  integer period_checks  = 0;
  integer code_checks    = 0;
  integer integ_checks   = 0;

  function automatic integer failures();
    failures = fail_lock_mean + fail_period + fail_code + fail_integ;
  endfunction

  // ==========================================================================
  // Controller
  // ==========================================================================

  logic        cki;
  logic [BANK_BITS-1:0] refq;
  logic        reftg;
  logic [BANK_BITS-1:0] fbq;
  logic        fbtg;
  wire         ldo_en;
  wire         start;
  wire  [1:0]  band;
  wire         drstn;
  wire  [7:0]  hi;
  wire  [6:0]  hf;
  wire         req;
  wire  [3:0]  n_div;
  wire  [2:0]  m_drop;

  orgat_ctrl ctrl (
    .RST_N     (RST_N),
    .CKI       (cki),
    .REFQ      (refq),
    .REFTG     (reftg),
    .FBQ       (fbq),
    .FBTG      (fbtg),
    .REG_WE    (REG_WE),
    .REG_ADDR  (REG_ADDR),
    .REG_WDATA (REG_WDATA),
    .LDO_EN    (ldo_en),
    .START     (start),
    .BAND      (band),
    .DRSTN     (drstn),
    .HI        (hi),
    .HF        (hf),
    .REQ       (req),
    .N         (n_div),
    .M         (m_drop),
    .LOCK      (LOCK),
    .CAL_FAIL  (CAL_FAIL),
    .REG_RDATA (REG_RDATA)
  );

  // ==========================================================================
  // Parameter load
  // ==========================================================================

  localparam real PI = 3.14159265358979;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("model: ERROR missing parameter +%s", name);
      $fatal(1);
    end
    required = value;
  endfunction

  initial begin
    td_band_ps[0]                = required("td_band0_ps");
    td_band_ps[1]                = required("td_band1_ps");
    td_band_ps[2]                = required("td_band2_ps");
    td_band_ps[3]                = required("td_band3_ps");
    ring_s_pct_per_mv            = required("ring_s_pct_per_mv");
    psrr_2mhz_db                 = required("psrr_2mhz_db");
    zout_ohm                     = required("zout_ohm");
    line_v_per_v                 = required("line_v_per_v");
    vring_v                      = required("vring_v");
    iring_band0_ua               = required("iring_band0_ua");
    ref_tau_us                   = required("ref_tau_us");
    vdd_v                        = required("vdd_v");
    dco_half_error_min_lsb       = required("dco_half_error_min_lsb");
    dco_half_error_max_lsb       = required("dco_half_error_max_lsb");
    dco_req_latency_half_periods = required("dco_req_latency_half_periods");
    dco_direct_vdd_ps_per_mv     = required("dco_direct_vdd_ps_per_mv");
    static_offset_ps             = required("static_offset_ps");
    vdd_dc                       = vdd_v;
    for (int band_index = 0; band_index < 4; band_index++)
      if (td_band_ps[band_index] <= 0.0) begin
        $display("model: ERROR td_band%0d_ps is not positive", band_index);
        $fatal(1);
      end

    // Only the loop bench's ten-cycle run measures this offset, so a
    // parameter file without it runs with none, and the runner prints that.
    if (!$value$plusargs("capture_lead_ps=%f", capture_lead_ps))
      capture_lead_ps = 0.0;

    // A file from before the set-up figure leaves it at 0, and the DCO then
    // takes codes by the older count of half periods.
    if (!$value$plusargs("dco_req_setup_ps=%f", dco_req_setup_ps))
      dco_req_setup_ps = 0.0;
    if (dco_req_setup_ps < 0.0) begin
      $display("model: ERROR dco_req_setup_ps is negative");
      $fatal(1);
    end
  end

  // ==========================================================================
  // Noise
  // ==========================================================================

  function automatic real abs_real(input real value);
    abs_real = (value < 0.0) ? -value : value;
  endfunction

  function automatic real gauss();
    gauss = $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
  endfunction

  // ==========================================================================
  // Supply and regulator
  // ==========================================================================

  real ldo_on_time  = 0.0;
  bit  ring_running = 1'b0;

  always @(posedge ldo_en) ldo_on_time = $realtime;

  function automatic real vdd_at(input real t);
    vdd_at = vdd_dc + 0.5e-3 * ripple_pp_mv * $sin(2.0 * PI * ripple_hz * t * 1.0e-12);
  endfunction

  // Ring current follows its stage rate, so a slower band draws less and
  // sees VRING higher by the output impedance.
  function automatic real ring_current(input real stage_ps);
    ring_current = ring_running ? iring_band0_ua * 1.0e-6 * td_band_ps[0] / stage_ps : 0.0;
  endfunction

  // The ripple is taken through the 2 MHz rejection whatever its frequency.
  function automatic real vring_at(input real t, input real stage_ps);
    real unloaded;
    real filtered;
    real ripple;
    if (!ldo_en) begin
      vring_at = 0.0;
    end else begin
      unloaded = vring_v + zout_ohm * iring_band0_ua * 1.0e-6
               + line_v_per_v * (vdd_dc - vdd_v);
      filtered = vring_preset ? unloaded
               : unloaded * (1.0 - $exp(-(t - ldo_on_time) / (ref_tau_us * 1.0e6)));
      ripple   = $pow(10.0, psrr_2mhz_db / 20.0) * 0.5e-3 * ripple_pp_mv
               * $sin(2.0 * PI * ripple_hz * t * 1.0e-12);
      vring_at = filtered + ripple - zout_ohm * ring_current(stage_ps);
    end
  endfunction

  // ==========================================================================
  // Ring
  // ==========================================================================

  // The ring is kept as a phase in stages (LSB) at an anchor time. Every
  // query moves the anchor forward, and stage noise is added as a random
  // walk over the stages passed.
  real ring_anchor_time  = 0.0;
  real ring_anchor_phase = 0.0;
  real stage_last_ps     = 60.0;

  function automatic real band_delay(input int band_index);
    band_delay = td_band_ps[band_index] * ring_scale;
  endfunction

  function automatic real stage_delay(input real t);
    real nominal;
    real supply;
    nominal = band_delay(band);
    supply  = vring_at(t, stage_last_ps);
    if (supply < 0.3)
      supply = 0.3;
    stage_delay = nominal * $exp(-ring_s_pct_per_mv * 1.0e-2 * 1.0e3 * (supply - vring_v));
  endfunction

  // Ring delay at VRING settled with band b running, used by benches to
  // predict C and the acquisition code.
  function automatic real settled_delay(input int band_index);
    real nominal;
    real supply;
    real load;
    nominal = band_delay(band_index);
    load    = iring_band0_ua * 1.0e-6 * td_band_ps[0] / nominal;
    supply  = vring_v + zout_ohm * iring_band0_ua * 1.0e-6 + line_v_per_v * (vdd_dc - vdd_v)
            - zout_ohm * load;
    settled_delay = nominal * $exp(-ring_s_pct_per_mv * 1.0e-2 * 1.0e3 * (supply - vring_v));
  endfunction

  function automatic void ring_advance(input real t);
    real stages;
    real step;
    if (!ring_running) begin
      ring_anchor_time = t;
    end else if (t > ring_anchor_time) begin
      step          = stage_delay(0.5 * (t + ring_anchor_time));
      stage_last_ps = step;
      stages        = (t - ring_anchor_time) / step;
      if (noise_stage_ps > 0.0)
        stages = stages + noise_stage_ps / step * $sqrt(stages) * gauss();
      ring_anchor_phase = ring_anchor_phase + stages;
      ring_anchor_time  = t;
    end
  endfunction

  always @(posedge start or negedge start or posedge ring_stalled or negedge ring_stalled) begin
    if (start && !ring_stalled && !ring_running) begin
      #(T_START);
      if (start && !ring_stalled) begin
        ring_running      = 1'b1;
        ring_anchor_time  = $realtime;
        ring_anchor_phase = 0.0;
      end
    end else if (!start || ring_stalled) begin
      ring_running      = 1'b0;
      ring_anchor_phase = 0.0;
    end
  end

  // ==========================================================================
  // Captures
  // ==========================================================================

  logic [LAP_BITS-1:0] lfsr_states [LAPS];

  initial begin
    lfsr_states[0] = 1;
    for (int i = 1; i < LAPS; i++)
      lfsr_states[i] = lfsr_next(lfsr_states[i - 1]);
  end

  // both counters at reset and the ring parked with P8 to P15 high
  localparam logic [BANK_BITS-1:0] BANK_PARKED = {LAP_BITS'(1), LAP_BITS'(1), 16'hff00};

  // Bank word {B, A, P} after k ring steps. Step k puts the main edge at tap
  // k mod 16, counter A has seen every step at tap 0 and B every step at
  // tap 8, and both are taken as settled. The banks deliver it inverted.
  function automatic logic [BANK_BITS-1:0] bank_word(input longint k);
    logic [15:0] taps;
    int          position;
    longint      count_a;
    longint      count_b;
    if (!ring_running || k < 0) begin
      bank_word = BANK_PARKED;
    end else begin
      position = int'(k % 16);
      taps     = 16'h0;
      for (int j = 0; j < 8; j++)
        taps[(position - j + 16) % 16] = 1'b1;
      count_a   = k / 16 + 1;
      count_b   = (k + 8) / 16;
      bank_word = {lfsr_states[count_b % LAPS], lfsr_states[count_a % LAPS], taps};
    end
  endfunction

  // The feedback bank's stamp falls capture_lead_ps short of the ring's
  // phase at CKR, as the transistor banks do on average.
  function automatic longint capture_steps(input real t, input real lead_ps);
    real phase;
    ring_advance(t);
    phase = ring_anchor_phase - lead_ps / stage_last_ps;
    if (noise_capture_ps > 0.0)
      phase = phase + noise_capture_ps / stage_last_ps * gauss();
    capture_steps = longint'($floor(phase));
  endfunction

  longint ref_steps = 0;
  longint fb_steps  = 0;

  initial begin
    cki   = 1'b0;
    refq  = ~BANK_PARKED;
    fbq   = ~BANK_PARKED;
    reftg = 1'b0;
    fbtg  = 1'b0;
  end

  always @(posedge cki) begin
    ref_steps = capture_steps($realtime, 0.0);
    refq  <= #(T_CQ) ~bank_word(ref_steps);
    reftg <= #(T_CQ) ~reftg;
  end

  logic ckr = 1'b0;

  always @(posedge ckr) begin
    if (!feedback_stopped) begin
      fb_steps = capture_steps($realtime, capture_lead_ps);
      fbq  <= #(T_CQ) ~bank_word(fb_steps);
      fbtg <= #(T_CQ) ~fbtg;
    end
  end

  // ==========================================================================
  // Reference
  // ==========================================================================

  real ref_nominal   = 1000.0;
  real ref_edge_time = 0.0;
  real ref_in_phase  = 0.0;
  real ref_period    = T_REF_NOMINAL;

  // The offset is taken a quarter period ahead of each edge, so that a phase
  // step set between two edges moves the next one.
  initial begin
    real offset;
    real rise_at;
    REF_CLK = 1'b0;
    #1;
    forever begin
      ref_period = T_REF_NOMINAL / (1.0 + ref_freq_error);
      if (ref_nominal - ref_advance_ps - 0.25 * ref_period > $realtime)
        #(ref_nominal - ref_advance_ps - 0.25 * ref_period - $realtime);
      offset = ref_phase_ps;
      if (pm_amplitude_ps != 0.0)
        offset = offset + pm_amplitude_ps
               * $sin(2.0 * PI * pm_frequency_hz * (ref_nominal - pm_start_ps) * 1.0e-12);
      rise_at = ref_nominal + offset - ref_advance_ps;
      if (noise_ref_ps > 0.0)
        rise_at = rise_at + noise_ref_ps * gauss();
      if (rise_at < $realtime + 1.0)
        rise_at = $realtime + 1.0;
      #(rise_at - $realtime);
      REF_CLK       = 1'b1;
      ref_edge_time = $realtime;
      ref_in_phase  = offset;
      cki <= #(T_IN) 1'b1;
      #(0.5 * ref_period);
      REF_CLK = 1'b0;
      cki <= #(T_IN) 1'b0;
      ref_nominal     = ref_nominal + ref_period;
      ref_advance_ps  = ref_advance_ps + ref_advance_due;
      ref_advance_due = 0.0;
    end
  end

  // ==========================================================================
  // DCO
  // ==========================================================================

  // Codes wait in a queue from their REQ toggle until the handshake has
  // passed. Each half period takes its code at the arming lap-clock edge of
  // the edge that starts it. HI is taken only by armings at least
  // dco_req_setup_ps after the toggle, while HF is used unlatched and taken
  // by the first arming after it. Without the set-up figure a latency of L
  // half periods puts the whole code on the half period that starts at the
  // (L - 1)th DCO edge after the toggle.
  real    code_time  [$];
  integer code_edges [$];
  integer code_value [$];
  integer code_n     [$];
  integer code_now   = CODE_MIN;
  integer n_now      = 8;
  integer fraction   = 0;
  longint target     = 0;
  integer dco_run    = 0;          // bumped on every release and stop
  bit     cko_level  = 1'b0;
  integer half_lsb   = 0;          // length of the half period just placed

  always @(req) begin
    code_time.push_back($realtime);
    code_edges.push_back(0);
    code_value.push_back({hi, hf});
    code_n.push_back(n_div);
    code_range_check({hi, hf});
  end

  // Tap error alternates between even and odd taps, sized so that the half
  // periods spread over the measured range.
  function automatic real tap_error(input longint position);
    real size;
    size      = 0.25 * (dco_half_error_max_lsb - dco_half_error_min_lsb) * stage_last_ps;
    tap_error = ((position % 2) == 0) ? -size : size;
  endfunction

  function automatic real output_delay(input real t);
    output_delay = T_DIRECT + dco_direct_vdd_ps_per_mv * 1.0e3 * (vdd_at(t) - vdd_v);
  endfunction

  // called at every DCO edge, ahead of placing the next one
  task automatic take_code(input real crossing);
    if (dco_req_setup_ps > 0.0)
      take_code_armed(crossing);
    else
      take_code_counted();
  endtask

  // The arming edge is the lap-clock edge 14 to 29 ring steps ahead of the
  // edge, as the selected tap fires 14 + SEL steps after it.
  task automatic take_code_armed(input real crossing);
    real    armed;
    integer fraction_code;
    armed = crossing - ($itor(target) - 16.0 * $floor(($itor(target) - 14.0) / 16.0))
                       * stage_last_ps;
    fraction_code = code_now % 128;
    foreach (code_time[i])
      if (code_time[i] < armed)
        fraction_code = code_value[i] % 128;
    while (code_time.size() > 0 && armed - code_time[0] >= dco_req_setup_ps) begin
      code_now = code_value.pop_front();
      n_now    = code_n.pop_front();
      void'(code_time.pop_front());
      void'(code_edges.pop_front());
    end
    code_now = (code_now / 128) * 128 + fraction_code;
  endtask

  task automatic take_code_counted();
    integer wait_edges;
    wait_edges = $rtoi(dco_req_latency_half_periods) - 1;
    if (wait_edges < 1)
      wait_edges = 1;
    foreach (code_edges[i])
      code_edges[i] = code_edges[i] + 1;
    while (code_edges.size() > 0 && code_edges[0] >= wait_edges) begin
      code_now = code_value.pop_front();
      n_now    = code_n.pop_front();
      void'(code_time.pop_front());
      void'(code_edges.pop_front());
    end
  endtask

  // HI and HF are latched at the first lap-clock edge after the release,
  // never in the step that releases it, and the first edge is placed at
  // tap 8 of the lap after.
  always @(posedge drstn or negedge drstn or posedge ring_running or negedge ring_running) begin
    dco_run = dco_run + 1;
    if (drstn && ring_running) begin
      fraction  = 0;
      ring_advance($realtime);
      target    = 16 * (longint'($floor(ring_anchor_phase / 16.0)) + 1);
      cko_level = 1'b0;
      fork
        dco_edges(dco_run);
      join_none
    end else begin
      cko_level = 1'b0;
      CLK_OUT  <= #(T_DIRECT) 1'b0;
    end
  end

  task automatic dco_edges(input integer run);
    real    crossing;
    real    remaining;
    integer tries;
    integer sum;
    bit     latched;
    latched = 1'b0;
    while (run == dco_run) begin
      // wait for the ring to pass the target
      tries = 0;
      ring_advance($realtime);
      remaining = $itor(target) - ring_anchor_phase;
      while (remaining > 1.0e-3 && tries < 20 && run == dco_run) begin
        #(remaining * stage_last_ps);
        ring_advance($realtime);
        remaining = $itor(target) - ring_anchor_phase;
        tries++;
      end
      if (run != dco_run)
        break;
      crossing = $realtime + remaining * stage_last_ps;

      // code latch on the first lap edge
      if (!latched) begin
        latched = 1'b1;
        code_time.delete();
        code_edges.delete();
        code_value.delete();
        code_n.delete();
        code_now = {hi, hf};
        n_now    = n_div;
        target   = target + 24;
        continue;
      end

      // toggle
      cko_level = ~cko_level;
      CLK_OUT <= #(crossing - $realtime + output_delay(crossing) + tap_error(target % 16))
                 cko_level;

      // next half period
      take_code(crossing);
      period_check(code_now, n_now);
      sum      = fraction + (code_now % 128);
      half_lsb = code_now / 128 + sum / 128;
      fraction = sum % 128;
      target   = target + half_lsb;
    end
  endtask

  // Crossing time of the DCO edge `ahead` edges after the pending one, with
  // the code in use and the ring at its present stage delay. Benches use it
  // to place the reference against a coming feedback edge.
  function automatic real predict_crossing(input integer ahead);
    longint position;
    integer residue;
    integer sum;
    position = target;
    residue  = fraction;
    for (int i = 0; i < ahead; i++) begin
      sum      = residue + (code_now % 128);
      position = position + code_now / 128 + sum / 128;
      residue  = sum % 128;
    end
    ring_advance($realtime);
    predict_crossing = $realtime + ($itor(position) - ring_anchor_phase) * stage_last_ps;
  endfunction

  // feedback capture of the DCO edge `ahead` edges after the pending one
  function automatic real predict_capture(input integer ahead);
    real crossing;
    crossing = predict_crossing(ahead);
    predict_capture = crossing + output_delay(crossing) + tap_error(target % 16)
                    + feedback_delay();
  endfunction

  // ==========================================================================
  // Feedback divider
  // ==========================================================================

  // CLK_OUT to the feedback capture, so that equal stamps leave CLK_OUT
  // static_offset_ps after REF_CLK
  function automatic real feedback_delay();
    feedback_delay = T_IN - static_offset_ps + capture_skew_ps;
  endfunction

  integer div_count = 1;
  bit     div_req1  = 1'b0;
  bit     div_req2  = 1'b0;
  bit     div_ack   = 1'b0;
  real    marker_time [$];

  always @(negedge drstn) begin
    div_count = 1;
    div_req1  = 1'b0;
    div_req2  = 1'b0;
    div_ack   = 1'b0;
  end

  always @(posedge CLK_OUT) begin
    bit     load;
    bit     pending;
    if (drstn) begin
      load    = (div_count == 1);
      pending = div_req2 ^ div_ack;
      if (load) begin
        div_count = n_div - (pending ? m_drop : 0);
        div_ack   = div_req2;
        marker_time.push_back($realtime);
        if (marker_time.size() > 8)
          void'(marker_time.pop_front());
        ckr <= #(feedback_delay()) 1'b1;
        ckr <= #(feedback_delay() + 1000.0) 1'b0;
      end else begin
        div_count = div_count - 1;
      end
      div_req2 = div_req1;
      div_req1 = req;
    end
    if (out_log)
      $display("model_out %0.3f", $realtime);
  end

  // ==========================================================================
  // True error and lock assertion
  // ==========================================================================

  real error_history [$];

  always @(posedge REF_CLK) begin
    real    rise_at;
    real    best;
    bit     found;
    bit     locked;
    real    mean;
    rise_at = $realtime;
    locked  = LOCK;
    #(0.5 * ref_period - 1.0);
    found = 1'b0;
    best  = 0.0;
    foreach (marker_time[i])
      if (marker_time[i] > rise_at - 0.5 * ref_period && marker_time[i] <= rise_at + 0.5 * ref_period)
        if (!found || abs_real(marker_time[i] - rise_at) < abs_real(best)) begin
          best  = marker_time[i] - rise_at;
          found = 1'b1;
        end
    ref_cycles    = ref_cycles + 1;
    true_error_ok = found;
    true_error_ps = best;
    e_ctrl        = int'(stamp_wrap(fbq_stamp(), refq_stamp()));

    error_history.push_back(found ? best : 1.0e9);
    if (error_history.size() > 4)
      void'(error_history.pop_front());

    if (locked && check_lock) begin
      lock_checks = lock_checks + 1;
      if (!found || abs_real(best) > 150.0)
        edge_over_150 = edge_over_150 + 1;
      if (error_history.size() == 4) begin
        mean = 0.25 * (error_history[0] + error_history[1] + error_history[2] + error_history[3]);
        if (abs_real(mean) > 150.0) begin
          fail_lock_mean = fail_lock_mean + 1;
          $display("model: FAIL lock mean %0.1f ps at %0.0f ps", mean, rise_at);
        end
      end
    end

    if (edge_log)
      $display("model_edge %0d %0.3f %0.3f %0d %0.3f %0d %0d", ref_cycles, rise_at, ref_in_phase,
               found, best, locked, e_ctrl);
  end

  function automatic logic [STAMP_BITS-1:0] refq_stamp();
    refq_stamp = stamp_of(~refq);
  endfunction

  function automatic logic [STAMP_BITS-1:0] fbq_stamp();
    fbq_stamp = stamp_of(~fbq);
  endfunction

  // ==========================================================================
  // Code range and period safety
  // ==========================================================================

  integer track_edges = 0;

  always @(posedge REF_CLK)
    track_edges = (ctrl.state == ST_TRACK) ? track_edges + 1 : 0;

  // The controller's clamp holds every code, and H itself must stay within
  // 25 to 125 LSB in tracking. A one-shot shift may lengthen beyond that.
  task automatic code_range_check(input integer code);
    if (!drstn || CAL_FAIL)
      return;
    code_checks = code_checks + 1;
    if (code < CODE_MIN || code > CODE_MAX
        || (track_edges >= 3 && (code < 25 * 128 || code >= 126 * 128))) begin
      fail_code = fail_code + 1;
      $display("model: FAIL code %0.3f LSB at %0.0f ps", $itor(code) / 128.0, $realtime);
    end
  endtask

  // In tracking no half period may be shorter than floor(H) - 1 LSB. H is
  // taken as the settled ideal, T_ref / 2N t_d, less half an LSB for the
  // integrator's own wander, with the N that came with the code.
  task automatic period_check(input integer code, input integer n);
    real ideal;
    int  shortest;
    if (track_edges < 3 || ctrl.state != ST_TRACK || n == 0)
      return;
    period_checks = period_checks + 1;
    ideal    = ref_period / (2.0 * n * stage_last_ps);
    shortest = int'($floor(ideal - 0.5)) - 1;
    if (code / 128 < shortest) begin
      fail_period = fail_period + 1;
      $display("model: FAIL half period %0d LSB under %0d at %0.0f ps", code / 128, shortest,
               $realtime);
    end
  endtask

  // ==========================================================================
  // Integrator assertion
  // ==========================================================================

  logic [23:0]        integ_before;
  logic signed [12:0] e_before;
  logic               held_before;
  state_t             state_before;
  logic [7:0]         ki_before;

  always @(posedge cki) begin
    integ_before = ctrl.integ;
    e_before     = ctrl.e_held;
    held_before  = ctrl.error_held;
    state_before = ctrl.state;
    ki_before    = ctrl.ki;
  end

  // KI = 0 (OVERRIDE) holds the integrator still, and so does its clamp in
  // the direction of the error.
  function automatic bit integ_free(input logic [23:0] value, input logic signed [12:0] e);
    if (e > 0)
      integ_free = value > 24'(CODE_MIN << 9);
    else
      integ_free = value < 24'((CODE_MAX << 9) | 511);
  endfunction

  always @(negedge cki) begin
    #1;
    if (state_before == ST_TRACK && ctrl.state == ST_TRACK && held_before
        && (e_before == 1 || e_before == -1) && ki_before != 8'd0
        && integ_free(integ_before, e_before)) begin
      integ_checks = integ_checks + 1;
      if (e_before == 1 ? ctrl.integ >= integ_before : ctrl.integ <= integ_before) begin
        fail_integ = fail_integ + 1;
        $display("model: FAIL e = %0d left the integrator at %0h", e_before, ctrl.integ);
      end
    end
  end

  // ==========================================================================
  // Summary
  // ==========================================================================

  final begin
    $display("model_fail_lock_mean = %0d", fail_lock_mean);
    $display("model_fail_period = %0d", fail_period);
    $display("model_fail_code = %0d", fail_code);
    $display("model_fail_integ = %0d", fail_integ);
    $display("model_edges_over_150 = %0d", edge_over_150);
    $display("model_lock_checks = %0d", lock_checks);
    $display("model_period_checks = %0d", period_checks);
    $display("model_code_checks = %0d", code_checks);
    $display("model_integ_checks = %0d", integ_checks);
    $display("model_ref_cycles = %0d", ref_cycles);
  end

endmodule

`default_nettype wire
