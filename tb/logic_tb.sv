`default_nettype none
`timescale 1ps/1ps
// ============================================================================
// logic_tb.sv               Closed-loop controller testbench around the model
// ============================================================================

module logic_tb;
  import orgat_pkg::*;

  // ==========================================================================
  // Conditions
  // ==========================================================================

  localparam realtime T_REF          = 40000.0;
  localparam real     LOCK_PS        = 150.0;
  localparam int      ONESHOT_EDGES  = 10;
  localparam real     FALLBACK_US    = 12.0;
  localparam int      RELOCK_ERROR   = 6;
  localparam int      RELOCK_LOCK    = 8;
  localparam int      HOLD_EDGES     = 40;
  localparam int      START_PHASES   = 8;
  localparam int      STEP_EDGES     = 400;
  localparam int      SKEW_EDGES     = 1000;
  localparam int      NOISE_EDGES    = 100000;
  localparam int      SETTLE_MAX     = 5000;
  localparam int      HISTORY        = 4096;

  // jitter budget as model noise, rms
  localparam real     NOISE_STAGE_PS   = 0.4;
  localparam real     NOISE_CAPTURE_PS = 5.0;
  localparam real     NOISE_REF_PS     = 10.0;

  // ==========================================================================
  // Model
  // ==========================================================================

  logic        RST_N     = 1'b0;
  logic        REG_WE    = 1'b0;
  logic [2:0]  REG_ADDR  = REG_STATUS;
  logic [15:0] REG_WDATA = 16'd0;
  wire  [15:0] REG_RDATA;
  wire         REF_CLK;
  wire         CLK_OUT;
  wire         LOCK;
  wire         CAL_FAIL;

  orgat_model model (
    .RST_N     (RST_N),
    .REG_WE    (REG_WE),
    .REG_ADDR  (REG_ADDR),
    .REG_WDATA (REG_WDATA),
    .REG_RDATA (REG_RDATA),
    .REF_CLK   (REF_CLK),
    .CLK_OUT   (CLK_OUT),
    .LOCK      (LOCK),
    .CAL_FAIL  (CAL_FAIL)
  );

  // ---- model hooks ----------------------------------------------------------
  // Every reference into the model is in this section.

  wire        ctrl_drstn = model.drstn;
  wire        ctrl_start = model.start;
  wire [3:0]  ctrl_n     = model.n_div;
  wire [1:0]  ctrl_band  = model.band;
  wire [7:0]  ctrl_hi    = model.hi;
  wire [6:0]  ctrl_hf    = model.hf;
  wire [3:0]  ctrl_state = model.ctrl.state;
  wire        ctrl_load  = model.ctrl.load;
  wire [11:0] ctrl_count = model.ctrl.count_c;

  wire               ctrl_shift   = model.ctrl.shift_made;
  wire signed [12:0] ctrl_e_held  = model.ctrl.e_held;
  wire [2:0]         ctrl_m_taken = model.ctrl.m_taken;

  function automatic real true_error();
    return model.true_error_ps;
  endfunction

  function automatic bit true_error_found();
    return model.true_error_ok;
  endfunction

  function automatic int assertion_failures();
    return model.failures();
  endfunction

  // settled stage delay of a band
  function automatic real settled_td(input int band);
    return model.settled_delay(band);
  endfunction

  task automatic model_defaults();
    model.ring_scale       = 1.0;
    model.ring_stalled     = 1'b0;
    model.vring_preset     = 1'b0;
    model.capture_skew_ps  = 0.0;
    model.feedback_stopped = 1'b0;
    model.check_lock       = 1'b1;
    model.ref_phase_ps     = 0.0;
    model.ref_advance_ps   = 0.0;
    model.ref_advance_due  = 0.0;
    model.set_ref_freq_error(0.0);
    model.ref_phase_modulation(0.0, 0.0);
    model.set_vdd(model.vdd_v);
    model.vdd_ripple(0.0, 2.0e6);
    model.set_noise(0.0, 0.0, 0.0, 1);
  endtask

  task automatic set_ring_scale(input real scale);
    model.ring_scale = scale;
  endtask

  // VRING at its settled value from the regulator's enable on
  task automatic set_vring_settled(input bit settled);
    model.vring_preset = settled;
  endtask

  task automatic set_capture_skew(input real skew_ps);
    model.capture_skew_ps = skew_ps;
  endtask

  task automatic set_feedback_stopped(input bit stopped);
    model.feedback_stopped = stopped;
  endtask

  task automatic set_vdd_step(input real step_mv);
    model.set_vdd(model.vdd_v + step_mv * 1.0e-3);
  endtask

  // A positive step delays every later reference edge
  task automatic ref_step(input real step_ps);
    model.ref_phase_step(step_ps);
  endtask

  // Every rising edge after the next falling one comes earlier by advance_ps
  task automatic ref_advance(input real advance_ps);
    model.ref_advance_next(advance_ps);
  endtask

  function automatic void set_edge_log(input bit enable);
    model.edge_log = enable;
  endfunction

  // the model's true error of the latest reference edge is ready
  event error_ready;
  always @(model.ref_cycles) -> error_ready;

  task automatic set_lock_assertion(input bit enable);
    model.check_lock = enable;
  endtask

  // The jitter budget: ring, reference and capture noise
  task automatic set_noise(input bit enable, input int seed);
    if (enable)
      model.set_noise(NOISE_STAGE_PS, NOISE_CAPTURE_PS, NOISE_REF_PS, seed);
    else
      model.set_noise(0.0, 0.0, 0.0, seed);
  endtask

  // ==========================================================================
  // Reference edges
  // ==========================================================================

  // Rising edges of REF_CLK, and the last one before the DCO's release.
  // Readers wait 1 ps after an edge, because the count moves in its time step.
  int ref_edges  = 0;
  int drstn_edge = -1;

  // ==========================================================================
  // Bookkeeping
  // ==========================================================================

  int    failures       = 0;
  int    cases          = 0;
  string case_name      = "";
  int    case_failures  = 0;
  int    case_asserts   = 0;
  string case_note      = "";

  // +only=NAME runs that case alone, beside the acquisitions that measure C
  // and the preset starts that measure the natural start error at each N.
  // +trace=NAME adds the model's edge log to it.
  string only  = "";
  string trace = "";

  initial begin
    void'($value$plusargs("only=%s", only));
    void'($value$plusargs("trace=%s", trace));
  end

  function automatic bit begin_case(input string name);
    if (only != "" && name != only && name.substr(0, 14) != "oneshot_acquire"
        && name.substr(0, 13) != "oneshot_preset")
      return 1'b0;
    case_name      = name;
    case_failures  = 0;
    case_note      = "";
    case_asserts   = assertion_failures();
    set_edge_log(name == trace);
    return 1'b1;
  endfunction

  // Edges are counted from the DCO's release where there is one
  task automatic fail(input string what);
    case_failures++;
    if (case_failures <= 5) begin
      if (drstn_edge >= 0)
        $display("  %s: edge %0d (release + %0d), %s", case_name, ref_edges, ref_edges - drstn_edge, what);
      else
        $display("  %s: edge %0d, %s", case_name, ref_edges, what);
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok)
      fail(what);
  endtask

  task automatic end_case();
    int asserted;
    asserted = assertion_failures() - case_asserts;
    if (asserted > 0) begin
      case_failures += asserted;
      $display("  %s: %0d model assertions failed", case_name, asserted);
    end
    failures += case_failures;
    cases++;
    $display("case %-28s %s  %s", case_name, (case_failures == 0) ? "pass" : "FAIL", case_note);
  endtask

  function automatic string pick(input bit first, input string if_true, input string if_false);
    if (first)
      return if_true;
    return if_false;
  endfunction

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ==========================================================================
  // Edge record and lock monitor
  // ==========================================================================

  typedef enum int { WATCH_OFF, WATCH_EDGE, WATCH_MEAN } watch_t;

  watch_t  watch          = WATCH_OFF;
  real     error_at [HISTORY];
  int      error_tag [HISTORY];
  bit      lock_at  [HISTORY];
  int      error_edge     = -1;
  int      wraps          = 0;
  int      lock_rise_edge = -1;
  int      lock_fall_edge = -1;
  int      lock_falls     = 0;
  real     worst_locked   = 0.0;

  always @(posedge REF_CLK) begin
    ref_edges++;
    lock_at[ref_edges % HISTORY] = LOCK;
  end

  always @(posedge LOCK) lock_rise_edge = ref_edges;

  always @(negedge LOCK) begin
    if (RST_N) begin
      lock_fall_edge = ref_edges;
      lock_falls++;
    end
  end

  // A true error belongs to the latest reference edge. LOCK counts as standing
  // on that edge when it was high as the edge arrived.
  always @(error_ready) begin
    int  k;
    real mean;
    k                      = ref_edges;
    error_edge             = k;
    error_at[k % HISTORY]  = true_error();
    error_tag[k % HISTORY] = true_error_found() ? k : -1;
    // a jump of more than half a period is a wrap of the true error
    if (error_known(k) && error_known(k - 1)
        && abs_real(error_at[k % HISTORY] - error_at[(k - 1) % HISTORY]) > T_REF / 2)
      wraps++;
    if (lock_at[k % HISTORY] && abs_real(error_at[k % HISTORY]) > worst_locked)
      worst_locked = abs_real(error_at[k % HISTORY]);
    if (watch != WATCH_OFF && lock_at[k % HISTORY] && !error_known(k))
      fail("LOCK stands on an edge with no output edge within half a period");
    case (watch)
      WATCH_EDGE:
        if (lock_at[k % HISTORY] && error_known(k) && abs_real(error_at[k % HISTORY]) > LOCK_PS)
          fail($sformatf("LOCK stands with a true error of %0.1f ps", error_at[k % HISTORY]));
      WATCH_MEAN:
        if (lock_at[k % HISTORY] && lock_at[(k - 3) % HISTORY] && error_known(k) && error_known(k - 1)
            && error_known(k - 2) && error_known(k - 3)) begin
          mean = (error_at[k % HISTORY] + error_at[(k - 1) % HISTORY]
                + error_at[(k - 2) % HISTORY] + error_at[(k - 3) % HISTORY]) / 4.0;
          if (abs_real(mean) > LOCK_PS)
            fail($sformatf("LOCK stands with a four-edge mean error of %0.1f ps", mean));
        end
      default: ;
    endcase
  end

  // ==========================================================================
  // Register port
  // ==========================================================================

  // Writes are set up on a rising reference edge and taken by the controller
  // on the falling CKI edge in between.
  int last_write_edge = -1;

  task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
    @(posedge REF_CLK);
    #1;
    last_write_edge = ref_edges;
    REG_WE    = 1'b1;
    REG_ADDR  = addr;
    REG_WDATA = data;
    @(posedge REF_CLK);
    #1;
    REG_WE    = 1'b0;
    REG_ADDR  = REG_STATUS;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [15:0] data);
    REG_ADDR = addr;
    #1;
    data     = REG_RDATA;
    REG_ADDR = REG_STATUS;
    #1;
  endtask

  function automatic logic [15:0] ctrl_word(input int n, input bit mode, input bit autorelock,
                                            input bit restart);
    return {8'd0, 4'(n), restart, autorelock, mode, 1'b1};
  endfunction

  // ==========================================================================
  // Sequences
  // ==========================================================================

  realtime phase_offset    = 0.0;
  realtime release_advance = 0.0;

  always @(posedge ctrl_drstn) drstn_edge = ref_edges;

  // Loads of the code. The controller's CKI lags REF_CLK, so its load
  // decision is stable on the falling REF_CLK edge.
  int loads = 0;
  int load_edges [$];
  always @(negedge REF_CLK)
    if (RST_N && ctrl_load) begin
      loads++;
      load_edges.push_back(ref_edges);
    end

  // DCO resets and CAL_FAIL, by the edge whose falling CKI made them
  int restart_edges [$];
  int cal_fail_edge = -1;
  always @(negedge ctrl_drstn) if (RST_N) restart_edges.push_back(ref_edges);
  always @(posedge CAL_FAIL) cal_fail_edge = ref_edges;

  int lock_rises = 0;
  always @(posedge LOCK) lock_rises++;

  task automatic wait_edges(input int count);
    repeat (count) @(posedge REF_CLK);
    #1;
  endtask

  // The model judges LOCK half a period after each rising edge, so the reset
  // is asserted just after a falling edge, where no judgement is pending.
  task automatic quiet_reset();
    watch = WATCH_OFF;
    @(negedge REF_CLK);
    #1;
    RST_N = 1'b0;
    model_defaults();
  endtask

  // Reset, register set-up before the sequencer leaves SETTLE, then release
  task automatic power_up(input int n, input bit mode, input logic [15:0] preset,
                          input real scale);
    if (RST_N)
      quiet_reset();
    set_ring_scale(scale);
    wait_edges(3);
    #(T_REF / 4);
    RST_N          = 1'b1;
    drstn_edge     = -1;
    lock_rise_edge = -1;
    lock_fall_edge = -1;
    lock_falls     = 0;
    worst_locked   = 0.0;
    wraps          = 0;
    write_reg(REG_CTRL, ctrl_word(n, mode, 1'b1, 1'b0));
    if (preset != 16'd0)
      write_reg(REG_PRESET, preset);
  endtask

  // A start offset is stepped in after the rising edge before the load, so
  // the load itself keeps its time and the first comparison sees the offset.
  // An advance set there moves the edges after the load's falling edge.
  task automatic wait_release();
    int limit;
    limit = ref_edges + SETTLE_MAX;
    while (!ctrl_drstn && !CAL_FAIL && ref_edges < limit) begin
      wait_edges(1);
      if (phase_offset != 0.0 || release_advance != 0.0) begin
        #(T_REF / 4);
        if (ctrl_load && phase_offset != 0.0)
          ref_step(phase_offset);
        if (ctrl_load && release_advance != 0.0)
          ref_advance(release_advance);
      end
    end
  endtask

  task automatic wait_lock(input int max_edges);
    int limit;
    limit = ref_edges + max_edges;
    while (!LOCK && ref_edges < limit)
      wait_edges(1);
    #(T_REF / 2 + 1000.0);
  endtask

  // Largest |true error| over the edges from first to last
  function automatic real worst_error(input int first, input int last);
    real worst;
    worst = 0.0;
    for (int k = first; k <= last; k++)
      if (abs_real(error_at[k % HISTORY]) > worst)
        worst = abs_real(error_at[k % HISTORY]);
    return worst;
  endfunction

  // True errors of count edges from first, in ps, for the case line
  function automatic string error_trail(input int first, input int count);
    string trail;
    trail = "";
    for (int k = first; k < first + count && k <= error_edge; k++) begin
      if (k != first)
        trail = {trail, " "};
      if (error_known(k))
        trail = {trail, $sformatf("%0d", int'(error_at[k % HISTORY]))};
      else
        trail = {trail, "none"};
    end
    return trail;
  endfunction

  // C and band of the last acquisition at each N
  real c_seen [4:8];
  int  band_seen [4:8];

  function automatic bit error_known(input int k);
    return error_tag[k % HISTORY] == k;
  endfunction

  // Every edge from first to last has a true error within the lock limit
  task automatic check_errors(input int first, input int last, input string what);
    for (int k = first; k <= last; k++) begin
      if (!error_known(k)) begin
        fail($sformatf("%s: no true error for edge %0d", what, k));
        return;
      end
      if (abs_real(error_at[k % HISTORY]) > LOCK_PS) begin
        fail($sformatf("%s: true error %0.1f ps at edge %0d, expected within %0.0f ps",
                       what, error_at[k % HISTORY], k, LOCK_PS));
        return;
      end
    end
  endtask

  // Code of the settled ring in the band the acquisition chose, times ratio
  function automatic int ideal_code(input int n, input real ratio);
    return int'($floor(T_REF / (2.0 * n * settled_td(band_seen[n])) * 128.0 * ratio + 0.5));
  endfunction

  // ==========================================================================
  // Lock from a start
  // ==========================================================================

  real natural_error = 0.0;
  real natural_at [4:8];
  real acquired_count;
  int  acquired_band;

  // One-shot lock from the DCO's release: LOCK within ten edges, then every
  // edge from the first of the four that raised it within the limit.
  task automatic oneshot_lock(input int n, input string how);
    int          lock_edge;
    logic [15:0] word;

    wait_release();
    if (!ctrl_drstn) begin
      fail($sformatf("DCO never released (CAL_FAIL %b)", CAL_FAIL));
      return;
    end
    read_reg(REG_COUNT, word);
    acquired_count = word / 8.0;
    read_reg(REG_STATUS, word);
    acquired_band = word[7:6];
    watch = WATCH_EDGE;
    wait_lock(ONESHOT_EDGES + 6);
    if (!LOCK) begin
      fail($sformatf("no LOCK by edge %0d after release, expected by %0d",
                     ref_edges - drstn_edge, ONESHOT_EDGES));
      case_note = $sformatf("%s, errors from edge 1: %s", how, error_trail(drstn_edge + 1, 16));
      return;
    end
    lock_edge = lock_rise_edge - drstn_edge;
    check(lock_edge <= ONESHOT_EDGES,
          $sformatf("LOCK after edge %0d of the release, expected by %0d", lock_edge, ONESHOT_EDGES));
    wait_edges(HOLD_EDGES);
    check_errors(lock_rise_edge - 3, ref_edges - 1, "after lock");
    check(LOCK && lock_falls == 0, $sformatf("LOCK fell %0d times after lock", lock_falls));
    case_note = $sformatf("%s, C %0.3f, LOCK after edge %0d, worst from edge %0d %0.1f ps, errors from edge 1: %s",
                          how, acquired_count, lock_edge, lock_edge - 3,
                          worst_error(lock_rise_edge - 3, ref_edges - 1),
                          error_trail(drstn_edge + 1, lock_edge + 2));
  endtask

  task automatic case_oneshot_acquire(input int n);
    if (!begin_case($sformatf("oneshot_acquire_n%0d", n))) return;
    power_up(n, 1'b0, 16'd0, 1.0);
    oneshot_lock(n, "from C");
    c_seen[n]    = acquired_count;
    band_seen[n] = acquired_band;
    end_case();
  endtask

  // One-shot and fallback with the ring at the ends of band 0's window. The
  // scale is taken from the model's own band 0 delay, so that the count
  // lands 1 % inside the window at whatever corner the parameters are from.
  function automatic real window_scale(input bit slow_end);
    real td;
    if (!$value$plusargs("td_band0_ps=%f", td) || td <= 0.0)
      return 0.0;
    return slow_end ? 0.99 * T_REF / (C_MIN * td) : 1.01 * T_REF / (C_MAX * td);
  endfunction

  task automatic case_ring_speed(input int n, input bit slow_end, input bit mode,
                                 input real ratio);
    int  preset;
    real scale;
    if (!begin_case($sformatf("ring_%s_end_%s_n%0d%s", pick(slow_end, "slow", "fast"),
                              pick(mode, "fallback", "oneshot"), n,
                              pick(ratio > 1.0, "_slow", pick(ratio < 1.0, "_fast", ""))))) return;
    scale = window_scale(slow_end);
    if (scale <= 0.0) begin
      fail("no td_band0_ps plusarg to place the ring in band 0's window");
      end_case();
      return;
    end
    quiet_reset();
    set_ring_scale(scale);
    preset = (ratio == 1.0) ? 0 : ideal_code(n, ratio);
    power_up(n, mode, 16'(preset), scale);
    if (mode)
      fallback_lock($sformatf("ring scaled by %0.3f, preset %0d", scale, preset));
    else
      oneshot_lock(n, $sformatf("ring scaled by %0.3f, from C", scale));
    end_case();
  endtask

  task automatic case_oneshot_preset(input int n);
    int preset;
    if (!begin_case($sformatf("oneshot_preset_n%0d", n))) return;
    quiet_reset();
    preset = ideal_code(n, 1.0);
    power_up(n, 1'b0, 16'(preset), 1.0);
    oneshot_lock(n, $sformatf("preset %0d", preset));
    natural_at[n] = error_at[(drstn_edge + 1) % HISTORY];
    if (n == 8)
      natural_error = natural_at[n];
    end_case();
  endtask

  // One-shot from the preset with the first comparison 2 ns late or early
  task automatic case_start_error(input int n, input real target);
    if (!begin_case($sformatf("oneshot_%s_2ns_n%0d", pick(target > 0.0, "lag", "lead"), n))) return;
    phase_offset = natural_at[n] - target;
    while (phase_offset < 0.0) phase_offset += T_REF;
    while (phase_offset >= T_REF) phase_offset -= T_REF;
    quiet_reset();
    power_up(n, 1'b0, 16'(ideal_code(n, 1.0)), 1.0);
    oneshot_lock(n, $sformatf("start error %0.0f ps", target));
    phase_offset = 0.0;
    check(error_known(drstn_edge + 1) && abs_real(error_at[(drstn_edge + 1) % HISTORY] - target) < 400.0,
          $sformatf("first true error %0.0f ps, wanted %0.0f ps", error_at[(drstn_edge + 1) % HISTORY], target));
    end_case();
  endtask

  // The reference edge after the release is moved, so the first comparison
  // sees the natural start error less the offset.
  task automatic case_start_phase(input int n, input int index);
    if (!begin_case($sformatf("start_phase_n%0d_%0d", n, index))) return;
    power_up(n, 1'b0, 16'd0, 1.0);
    phase_offset = T_REF * index / START_PHASES;
    oneshot_lock(n, $sformatf("reference moved %0.1f ns", phase_offset / 1000.0));
    phase_offset = 0.0;
    end_case();
  endtask

  // First one-shot shift of a start, sampled where the loads are. The code
  // is read a quarter period later, once the controller has taken it.
  int          shift_edge  = -1;
  int          shift_count = 0;
  int          shift_error = 0;
  int          shift_m     = 0;
  logic [14:0] shift_code  = 15'd0;

  always @(negedge REF_CLK)
    if (RST_N && ctrl_shift && shift_edge < 0) begin
      shift_edge  = ref_edges;
      shift_count = ctrl_count;
      shift_error = ctrl_e_held;
      shift_m     = ctrl_m_taken;
      #(T_REF / 4);
      shift_code  = {ctrl_hi, ctrl_hf};
    end

  // Preset start with SETTLE 0 and the band preset, so START follows the
  // write by one edge and the release by two. VRING is taken as settled,
  // because a few cycles after the regulator's enable the ring would still
  // run near its 0.3 V floor and give no feedback edge at the first
  // comparison.
  localparam logic [15:0] SETTLE_NOW = 16'h4000;

  task automatic settle0_start(input int n);
    quiet_reset();
    set_vring_settled(1'b1);
    power_up(n, 1'b0, 16'(ideal_code(n, 1.0)), 1.0);
    write_reg(REG_SETTLE, SETTLE_NOW);
    shift_edge = -1;
  endtask

  // SETTLE 0 start with the first comparison lag_lsb late. The reference is
  // advanced on the release, so the cycle that ends at that comparison is
  // about half a period long and its count must not serve as the shift's C.
  task automatic case_settle0_lag(input int n, input int lag_lsb);
    real   target;
    real   natural;
    real   advance;
    int    whole_edge;
    string shift_note;
    if (!begin_case($sformatf("oneshot_settle0_lag%0dlsb_n%0d", lag_lsb, n))) return;
    target = lag_lsb * settled_td(0);

    // natural first error, from the same start without the advance
    settle0_start(n);
    wait_release();
    wait_edges(2);
    if (!ctrl_drstn || !error_known(drstn_edge + 1)) begin
      fail("no first true error from the start without the advance");
      end_case();
      return;
    end
    natural = error_at[(drstn_edge + 1) % HISTORY];
    advance = target - natural;
    while (advance < 0.0) advance += T_REF;
    while (advance >= T_REF) advance -= T_REF;
    if (advance >= T_REF / 2) begin
      fail($sformatf("advance of %0.0f ps beyond half a period", advance));
      end_case();
      return;
    end

    settle0_start(n);
    release_advance = advance;
    oneshot_lock(n, $sformatf("natural %0.0f ps, advance %0.0f ps", natural, advance));
    release_advance = 0.0;
    check(error_known(drstn_edge + 1) && abs_real(error_at[(drstn_edge + 1) % HISTORY] - target) < 400.0,
          $sformatf("first true error %0.0f ps, wanted %0.0f ps", error_at[(drstn_edge + 1) % HISTORY], target));

    if (shift_edge < 0) begin
      shift_note = "no shift";
    end else begin
      whole_edge = shift_edge + 2;
      shift_note = $sformatf("shift after edge %0d: C %0d, held error %0d, code %0d, M %0d, error at edge %0d %s ps",
                             shift_edge - drstn_edge, shift_count, shift_error, shift_code, shift_m,
                             whole_edge - drstn_edge,
                             pick(error_known(whole_edge), $sformatf("%0d", int'(error_at[whole_edge % HISTORY])),
                                  "none"));
    end
    case_note = {case_note, ", ", shift_note};
    end_case();
  endtask

  // ==========================================================================
  // Fallback
  // ==========================================================================

  task automatic fallback_lock(input string how);
    int  limit;
    real lock_us;

    wait_release();
    if (!ctrl_drstn) begin
      fail($sformatf("DCO never released (CAL_FAIL %b)", CAL_FAIL));
      return;
    end
    watch = WATCH_EDGE;
    wraps = 0;
    limit = int'(FALLBACK_US * 1.0e6 / T_REF);
    wait_lock(limit + 4);
    if (!LOCK) begin
      fail($sformatf("no LOCK by %0.1f us, true error %0.1f ps at the end",
                     (ref_edges - drstn_edge) * T_REF / 1.0e6, error_at[error_edge % HISTORY]));
      case_note = $sformatf("%s, last errors: %s", how, error_trail(ref_edges - 8, 8));
      return;
    end
    lock_us = (lock_rise_edge - drstn_edge) * T_REF / 1.0e6;
    check(lock_us <= FALLBACK_US,
          $sformatf("LOCK after %0.2f us, expected within %0.1f us", lock_us, FALLBACK_US));
    wait_edges(HOLD_EDGES);
    check(LOCK && lock_falls == 0, $sformatf("LOCK fell %0d times after lock", lock_falls));
    case_note = $sformatf("%s, LOCK after %0.2f us, %0d wraps, worst locked error %0.1f ps",
                          how, lock_us, wraps, worst_error(lock_rise_edge - 3, ref_edges - 1));
  endtask

  task automatic case_fallback(input int n, input real ratio);
    int preset;
    if (!begin_case($sformatf("fallback_%s_n%0d", pick(ratio < 1.0, "fast", "slow"), n))) return;
    quiet_reset();
    preset = ideal_code(n, ratio);
    power_up(n, 1'b1, 16'(preset), 1.0);
    fallback_lock($sformatf("preset %0d against %0d", preset, ideal_code(n, 1.0)));
    end_case();
  endtask

  // CKR half a reference period from CKI, 200 ps either side. In fallback
  // the slip direction is right when the true error never wraps. A one-shot
  // shift ends near zero error either way, so there only the lock is judged.
  task automatic case_half_period(input bit fallback, input int side);
    real target;
    if (!begin_case($sformatf("ckr_half_%s_%s", pick(fallback, "fallback", "oneshot"),
                         pick(side > 0, "late", "early")))) return;
    target = (side > 0) ? T_REF / 2 - 200.0 : -(T_REF / 2 - 200.0);
    phase_offset = natural_error - target;
    while (phase_offset < 0.0) phase_offset += T_REF;
    while (phase_offset >= T_REF) phase_offset -= T_REF;
    quiet_reset();
    power_up(8, fallback, 16'(ideal_code(8, 1.0)), 1.0);
    if (fallback)
      fallback_lock($sformatf("start error %0.0f ps", target));
    else
      oneshot_lock(8, $sformatf("start error %0.0f ps", target));
    phase_offset = 0.0;
    check(!error_known(drstn_edge + 1) || abs_real(error_at[(drstn_edge + 1) % HISTORY] - target) < 400.0,
          $sformatf("first true error %0.0f ps, wanted %0.0f ps", error_at[(drstn_edge + 1) % HISTORY], target));
    if (fallback)
      check(wraps == 0, $sformatf("true error wrapped %0d times (wrong slip direction)", wraps));
    end_case();
  endtask

  // ==========================================================================
  // Disturbances while locked
  // ==========================================================================

  // Lock before a disturbance. The one-shot limit is judged in its own cases,
  // so the wait here is long.
  task automatic lock_at_n(input int n, input bit mode);
    power_up(n, mode, 16'd0, 1.0);
    wait_release();
    watch = WATCH_EDGE;
    wait_lock(int'(FALLBACK_US * 1.0e6 / T_REF));
    if (!LOCK)
      fail($sformatf("no LOCK within %0.0f us before the disturbance", FALLBACK_US));
    wait_edges(20);
    lock_falls = 0;
  endtask

  // After a write that restarts the loop: every true error from the sixth edge
  // within the limit, and LOCK raised by the eighth.
  task automatic check_relock(input int written, input string what);
    int falls_before;
    while (ref_edges < written + RELOCK_LOCK)
      wait_edges(1);
    #(T_REF / 2 + 1000.0);
    check(LOCK, $sformatf("%s: LOCK low after edge %0d of the write", what, RELOCK_LOCK));
    falls_before = lock_falls;
    wait_edges(HOLD_EDGES);
    check_errors(written + RELOCK_ERROR, ref_edges - 1, what);
    check(LOCK && lock_falls == falls_before,
          $sformatf("%s: LOCK fell %0d times after edge %0d", what, lock_falls - falls_before, RELOCK_LOCK));
    case_note = {case_note, $sformatf(" %s: LOCK after edge %0d, worst from edge %0d %0.1f ps;", what,
                 lock_rise_edge - written, RELOCK_ERROR,
                 worst_error(written + RELOCK_ERROR, ref_edges - 1))};
  endtask

  // The writes of N, held here because Icarus takes no array argument
  int n_steps [$];

  task automatic case_n_change(input int first);
    string name;
    name = $sformatf("n_change_%0d", first);
    foreach (n_steps[i])
      name = {name, $sformatf("_%0d", n_steps[i])};
    if (!begin_case(name)) return;
    lock_at_n(first, 1'b0);
    foreach (n_steps[i]) begin
      write_reg(REG_CTRL, ctrl_word(n_steps[i], 1'b0, 1'b1, 1'b0));
      check_relock(last_write_edge, $sformatf("N %0d", n_steps[i]));
      check(ctrl_n == 4'(n_steps[i]), $sformatf("N output %0d, expected %0d", ctrl_n, n_steps[i]));
    end
    end_case();
  endtask

  // Moves the next reference edge alone by offset_ps, called just after a
  // rising edge. Two edges pass, and only the first of them is moved.
  task automatic single_edge_offset(input real offset_ps);
    #(T_REF / 2);
    ref_step(offset_ps);
    wait_edges(1);
    #(T_REF / 2);
    ref_step(-offset_ps);
    wait_edges(1);
  endtask

  // A single error beyond 2W drops LOCK with AUTORELOCK clear. Then every
  // fourth edge carries 2W (300 ps), whose sum with three errors in W stays
  // within the sum window, so only the rule that each of four errors lies
  // within W keeps LOCK low. The sign alternates, because errors of one sign
  // would pull the loop's mean error away and bring the others to the edge
  // of W.
  task automatic case_lock_rise_rule(input int n);
    int rises_before;
    int rises;
    int edges_left;
    if (!begin_case($sformatf("lock_rise_three_in_one_out_n%0d", n))) return;
    lock_at_n(n, 1'b0);
    write_reg(REG_CTRL, ctrl_word(n, 1'b0, 1'b0, 1'b0));
    wait_edges(4);
    watch = WATCH_OFF;
    single_edge_offset(-450.0);
    check(!LOCK && lock_falls == 1, $sformatf("LOCK %b after one error of 450 ps", LOCK));
    watch = WATCH_EDGE;
    rises_before = lock_rises;
    wait_edges(2);
    repeat (6) begin
      single_edge_offset(-2.0 * LOCK_PS);
      wait_edges(2);
      single_edge_offset(2.0 * LOCK_PS);
      wait_edges(2);
    end
    rises = lock_rises - rises_before;
    check(rises == 0, $sformatf("LOCK rose %0d times with one error of 300 ps in every four", rises));
    edges_left = 8;
    while (!LOCK && edges_left > 0) begin
      wait_edges(1);
      edges_left--;
    end
    #(T_REF / 2 + 1000.0);
    check(LOCK, "no LOCK within eight edges after the last error of 300 ps");
    case_note = $sformatf("%0d rises in 48 edges with one error of 300 ps in four, LOCK %0d edges after",
                          rises, 8 - edges_left);
    end_case();
  endtask

  // With no feedback stamp, the DCO is reset FB_WAIT edges after each load,
  // loaded again on the next edge, and the fourth time-out sets CAL_FAIL.
  task automatic check_watchdog(input int first_load, inout string note);
    int expect_load;
    int expect_reset;
    if (load_edges.size() < first_load + FB_RESTARTS + 1 || restart_edges.size() < FB_RESTARTS + 1) begin
      fail($sformatf("%0d loads and %0d DCO resets, expected %0d of each", load_edges.size() - first_load,
                     restart_edges.size(), FB_RESTARTS + 1));
      return;
    end
    for (int i = 0; i <= FB_RESTARTS; i++) begin
      expect_load  = load_edges[first_load] + i * (FB_WAIT + 1);
      expect_reset = expect_load + FB_WAIT;
      check(load_edges[first_load + i] == expect_load,
            $sformatf("load %0d at edge %0d, expected %0d", i + 1, load_edges[first_load + i], expect_load));
      check(restart_edges[i] == expect_reset,
            $sformatf("DCO reset %0d at edge %0d, expected %0d", i + 1, restart_edges[i], expect_reset));
    end
    check(load_edges.size() == first_load + FB_RESTARTS + 1,
          $sformatf("%0d loads, expected %0d", load_edges.size() - first_load, FB_RESTARTS + 1));
    check(cal_fail_edge == load_edges[first_load] + FB_RESTARTS * (FB_WAIT + 1) + FB_WAIT,
          $sformatf("CAL_FAIL at edge %0d, %0d edges after the first load, expected %0d", cal_fail_edge,
                    cal_fail_edge - load_edges[first_load], FB_RESTARTS * (FB_WAIT + 1) + FB_WAIT));
    note = {note, $sformatf(", DCO resets %0d %0d %0d %0d and CAL_FAIL %0d edges after the first load",
                            restart_edges[0] - load_edges[first_load], restart_edges[1] - load_edges[first_load],
                            restart_edges[2] - load_edges[first_load], restart_edges[3] - load_edges[first_load],
                            cal_fail_edge - load_edges[first_load])};
  endtask

  // The ring runs but no feedback edge ever comes after the release
  task automatic case_watchdog_from_release();
    int limit;
    if (!begin_case("watchdog_from_release")) return;
    power_up(8, 1'b0, 16'd0, 1.0);
    set_feedback_stopped(1'b1);
    load_edges.delete();
    restart_edges.delete();
    cal_fail_edge = -1;
    limit = ref_edges + SETTLE_MAX;
    while (!CAL_FAIL && ref_edges < limit)
      wait_edges(1);
    wait_edges(20);
    check(CAL_FAIL && !ctrl_drstn && !LOCK, "no CAL_FAIL without feedback");
    case_note = "no feedback after the release";
    check_watchdog(0, case_note);
    end_case();
  endtask

  // The 60 mV step held to the relock requirement. LOCK may fall, but only
  // after an edge beyond 2W, it must fall on the edge after the first edge
  // beyond 2W plus one LSB of quantisation, and rise again within eight
  // edges of its fall. The model's assertions check the half periods.
  task automatic case_supply_step_relock(input int n);
    logic [15:0] word;
    real         td;
    real         limit_ps;
    int          first;
    int          last;
    int          falls;
    int          longest;
    int          j;
    if (!begin_case($sformatf("supply_step_60mv_relock_n%0d", n))) return;
    lock_at_n(n, 1'b0);
    watch = WATCH_OFF;
    read_reg(REG_COUNT, word);
    td       = 8.0 * T_REF / word;
    limit_ps = 2.0 * LOCK_PS + td;
    first    = ref_edges + 1;
    set_vdd_step(-60.0);
    wait_edges(STEP_EDGES);
    set_vdd_step(0.0);
    wait_edges(STEP_EDGES);
    last     = ref_edges - 1;
    falls    = 0;
    longest  = 0;
    for (int k = first; k < last; k++) begin
      if (lock_at[k % HISTORY] && error_known(k) && abs_real(error_at[k % HISTORY]) > limit_ps
          && lock_at[(k + 1) % HISTORY])
        fail($sformatf("LOCK still high after edge %0d with %0.1f ps", k, error_at[k % HISTORY]));
      if (lock_at[k % HISTORY] && !lock_at[(k + 1) % HISTORY]) begin
        falls++;
        j = k + 1;
        while (j <= last && !lock_at[j % HISTORY])
          j++;
        if (j - 1 - k > longest)
          longest = j - 1 - k;
        if (j > last)
          fail($sformatf("LOCK fell after edge %0d and never rose", k));
        else if (j - 1 - k > RELOCK_LOCK)
          fail($sformatf("LOCK fell after edge %0d and rose after edge %0d", k, j - 1));
      end
    end
    case_note = $sformatf("%0d falls, longest %0d edges to the rise, worst locked error %0.1f ps",
                          falls, longest, worst_locked);
    end_case();
  endtask

  task automatic case_supply_step(input int n);
    if (!begin_case($sformatf("supply_step_60mv_n%0d", n))) return;
    lock_at_n(n, 1'b0);
    set_vdd_step(-60.0);
    wait_edges(STEP_EDGES);
    check(lock_falls == 0, $sformatf("LOCK fell %0d times after a 60 mV step down", lock_falls));
    set_vdd_step(0.0);
    wait_edges(STEP_EDGES);
    check(lock_falls == 0, $sformatf("LOCK fell %0d times after a 60 mV step up", lock_falls));
    case_note = $sformatf("worst locked error %0.1f ps", worst_locked);
    end_case();
  endtask

  // Missing feedback: LOCK low within two edges, then acquisitions that find
  // no feedback until CAL_FAIL
  task automatic case_feedback_stop();
    int stop_edge;
    int loads_before;
    int loads_at_fail;
    int fail_edge;
    int limit;
    if (!begin_case("feedback_stop")) return;
    lock_at_n(8, 1'b0);
    wait_edges(1);
    #(T_REF / 4);
    watch = WATCH_OFF;
    set_feedback_stopped(1'b1);
    stop_edge    = ref_edges + 1;
    loads_before = loads;
    load_edges.delete();
    restart_edges.delete();
    cal_fail_edge = -1;
    wait_edges(2);
    #(T_REF / 2 + 1000.0);
    check(!LOCK, "LOCK still high after the second edge without feedback");
    limit = ref_edges + 100;
    while (!CAL_FAIL && ref_edges < limit)
      wait_edges(1);
    fail_edge     = ref_edges;
    loads_at_fail = loads - loads_before;
    check(CAL_FAIL, $sformatf("no CAL_FAIL within 100 edges, %0d acquisitions", loads_at_fail));
    check(loads_at_fail == 4,
          $sformatf("%0d acquisitions before CAL_FAIL, expected 4 (the relock and three restarts)",
                    loads_at_fail));
    wait_edges(20);
    check(loads - loads_before == loads_at_fail, "acquisition after CAL_FAIL");
    check(CAL_FAIL && !LOCK, "CAL_FAIL or LOCK changed after CAL_FAIL");
    case_note = $sformatf("LOCK fell after edge %0d without feedback, %0d acquisitions, CAL_FAIL after edge %0d",
                          lock_fall_edge - stop_edge + 1, loads_at_fail, fail_edge - stop_edge);
    check(load_edges.size() > 0 && load_edges[0] == lock_fall_edge,
          "AUTORELOCK did not load on the edge LOCK fell");
    check_watchdog(0, case_note);
    end_case();
  endtask

  task automatic case_capture_skew(input bit mode, input real skew_ps);
    if (!begin_case($sformatf("capture_skew_%s_%s60ps", pick(mode, "fallback", "oneshot"),
                         pick(skew_ps > 0.0, "plus", "minus")))) return;
    power_up(8, mode, 16'd0, 1.0);
    set_capture_skew(skew_ps);
    wait_release();
    watch = WATCH_EDGE;
    wait_lock(int'(FALLBACK_US * 1.0e6 / T_REF));
    check(LOCK, $sformatf("no LOCK within %0.0f us with the skew", FALLBACK_US));
    wait_edges(SKEW_EDGES);
    case_note = $sformatf("worst locked error %0.1f ps, %0d falls", worst_locked, lock_falls);
    end_case();
  endtask

  // ==========================================================================
  // Calibration that can't succeed
  // ==========================================================================

  task automatic case_no_band(input real scale);
    int limit;
    int out_edges;
    logic [15:0] word;
    if (!begin_case($sformatf("no_band_%s", pick(scale > 1.0, "slow_ring", "fast_ring")))) return;
    power_up(8, 1'b0, 16'd0, scale);
    limit = ref_edges + SETTLE_MAX;
    while (!CAL_FAIL && ref_edges < limit)
      wait_edges(1);
    check(CAL_FAIL, $sformatf("no CAL_FAIL with the ring scaled by %0.2f", scale));
    check(!ctrl_drstn, "DCO released with CAL_FAIL");
    out_edges = 0;
    fork
      begin
        wait_edges(20);
      end
      begin
        forever @(posedge CLK_OUT) out_edges++;
      end
    join_any
    disable fork;
    check(out_edges == 0, $sformatf("CLK_OUT made %0d edges after CAL_FAIL", out_edges));
    check(!LOCK, "LOCK high with CAL_FAIL");
    read_reg(REG_STATUS, word);
    check(word[1] == 1'b1 && word[0] == 1'b0, $sformatf("STATUS %h with CAL_FAIL", word));
    case_note = $sformatf("ring scaled by %0.2f, band %0d", scale, word[7:6]);
    case_note = {case_note, $sformatf(", last count %0d", ctrl_count)};
    end_case();
  endtask

  // ==========================================================================
  // Noise
  // ==========================================================================

  // The noise is on from the start, and the locked edges are counted from
  // the first rise of LOCK.
  int locked_edges = 0;
  always @(posedge REF_CLK) if (LOCK) locked_edges++;

  task automatic case_noise(input int n, input int seed, input int edges);
    int lock_edge;
    if (!begin_case($sformatf("noise_n%0d_seed%0d", n, seed))) return;
    power_up(n, 1'b0, 16'd0, 1.0);
    set_noise(1'b1, seed);
    wait_release();
    watch = WATCH_MEAN;
    wait_lock(int'(FALLBACK_US * 1.0e6 / T_REF));
    if (!LOCK) begin
      fail($sformatf("no LOCK within %0.0f us with noise", FALLBACK_US));
    end else begin
      lock_edge    = lock_rise_edge - drstn_edge;
      lock_falls   = 0;
      locked_edges = 0;
      wait_edges(edges);
      check(lock_falls == 0, $sformatf("LOCK fell %0d times in %0d edges", lock_falls, edges));
      check(locked_edges >= edges, $sformatf("%0d locked edges of %0d", locked_edges, edges));
      case_note = $sformatf("LOCK after edge %0d, %0d locked edges, worst locked error %0.1f ps",
                            lock_edge, locked_edges, worst_locked);
    end
    set_noise(1'b0, seed);
    end_case();
  endtask

  // ==========================================================================
  // Registers
  // ==========================================================================

  task automatic reset_only();
    if (RST_N)
      quiet_reset();
    wait_edges(3);
    #(T_REF / 4);
    RST_N      = 1'b1;
    drstn_edge = -1;
    lock_falls = 0;
  endtask

  task automatic expect_reg(input logic [2:0] addr, input logic [15:0] mask,
                            input logic [15:0] value, input string name);
    logic [15:0] word;
    read_reg(addr, word);
    check((word & mask) === (value & mask),
          $sformatf("%s reads %h, expected %h under mask %h", name, word, value, mask));
  endtask

  task automatic case_reg_reset();
    int release_edge;
    if (!begin_case("reg_reset_values")) return;
    reset_only();
    release_edge = ref_edges;
    wait_edges(2);
    expect_reg(REG_CTRL,   16'hffff, 16'h0085, "CTRL");
    expect_reg(REG_LOOP,   16'hffff, {1'b0, kp_table(N_RESET), ki_table(N_RESET)}, "LOOP");
    expect_reg(REG_TRIM,   16'hffff, 16'h0000, "TRIM");
    expect_reg(REG_STATUS, 16'hffc3, 16'h0000, "STATUS");
    expect_reg(REG_COUNT,  16'hffff, 16'h0000, "COUNT");
    expect_reg(REG_SETTLE, 16'hffff, 16'(SETTLE_RESET), "SETTLE");
    expect_reg(REG_PRESET, 16'hffff, 16'h0000, "PRESET");
    check(SETTLE_RESET >= 3211, $sformatf("SETTLE resets to %0d cycles, at least 3211 needed", SETTLE_RESET));
    check(!LOCK && !CAL_FAIL, "LOCK or CAL_FAIL high after reset");
    while (!ctrl_start && ref_edges < release_edge + SETTLE_MAX)
      wait_edges(1);
    check(ref_edges - release_edge >= SETTLE_RESET && ref_edges - release_edge <= SETTLE_RESET + 4,
          $sformatf("START after %0d edges, SETTLE is %0d", ref_edges - release_edge, SETTLE_RESET));
    case_note = $sformatf("START after %0d edges", ref_edges - release_edge);
    end_case();
  endtask

  task automatic case_reg_settle(input int cycles);
    int write_edge;
    if (!begin_case($sformatf("reg_settle_%0d", cycles))) return;
    reset_only();
    write_reg(REG_SETTLE, 16'(cycles));
    write_edge = last_write_edge;
    expect_reg(REG_SETTLE, 16'h0fff, 16'(cycles), "SETTLE");
    while (!ctrl_start && ref_edges < write_edge + SETTLE_MAX)
      wait_edges(1);
    check(ref_edges - write_edge >= cycles && ref_edges - write_edge <= cycles + 4,
          $sformatf("START after %0d edges of the write, SETTLE %0d", ref_edges - write_edge, cycles));
    case_note = $sformatf("START after %0d edges", ref_edges - write_edge);
    end_case();
  endtask

  // PRESET is the first code, and PRESET 0 takes C / 2N
  task automatic case_reg_preset();
    int          preset;
    logic [15:0] code;
    logic [15:0] count;
    if (!begin_case("reg_preset")) return;
    quiet_reset();
    preset = ideal_code(6, 1.0) + 200;
    power_up(6, 1'b0, 16'(preset), 1.0);
    expect_reg(REG_PRESET, 16'hffff, 16'(preset), "PRESET");
    wait_release();
    wait_edges(1);
    read_reg(REG_CODE, code);
    check(code == 16'(preset), $sformatf("first CODE %0d, PRESET %0d", code, preset));
    case_note = $sformatf("first code %0d with PRESET %0d;", code, preset);

    power_up(6, 1'b0, 16'd0, 1.0);
    wait_release();
    wait_edges(1);
    read_reg(REG_CODE, code);
    read_reg(REG_COUNT, count);
    check(abs_real(real'(code) - real'(count) * 128.0 / 96.0) <= 1.0,
          $sformatf("first CODE %0d from acquisition, C %0.3f gives %0.1f", code, count / 8.0,
                    real'(count) * 128.0 / 96.0));
    case_note = {case_note, $sformatf(" first code %0d from C %0.3f", code, count / 8.0)};
    end_case();
  endtask

  task automatic case_reg_restart();
    logic [15:0] word;
    int          loads_before;
    if (!begin_case("reg_restart")) return;
    lock_at_n(8, 1'b0);
    loads_before = loads;
    write_reg(REG_CTRL, ctrl_word(8, 1'b0, 1'b1, 1'b1));
    check_relock(last_write_edge, "RESTART");
    check(loads == loads_before + 1, $sformatf("%0d acquisitions after RESTART, expected 1",
                                               loads - loads_before));
    read_reg(REG_CTRL, word);
    check(word[3] == 1'b0, "RESTART reads back 1, expected 0");
    end_case();
  endtask

  task automatic case_reg_mode();
    if (!begin_case("reg_mode")) return;
    lock_at_n(8, 1'b0);
    write_reg(REG_CTRL, ctrl_word(8, 1'b1, 1'b1, 1'b0));
    wait_edges(2);
    check(ctrl_state == ST_FALLBACK, $sformatf("state %0d after MODE 1", ctrl_state));
    check_relock(last_write_edge, "MODE 1");
    expect_reg(REG_CTRL, 16'h0002, 16'h0002, "CTRL");
    write_reg(REG_CTRL, ctrl_word(8, 1'b0, 1'b1, 1'b0));
    check_relock(last_write_edge, "MODE 0");
    check(ctrl_state == ST_TRACK, $sformatf("state %0d after MODE 0", ctrl_state));
    end_case();
  endtask

  function automatic real mean_error(input int first, input int last);
    real sum;
    sum = 0.0;
    for (int k = first; k <= last; k++)
      sum += error_at[k % HISTORY];
    return sum / (last - first + 1);
  endfunction

  // TRIM is added to the controller's error, so the loop settles with the
  // true error at minus TRIM.
  task automatic case_reg_trim();
    real         td;
    real         base;
    real         moved_up;
    real         moved_down;
    logic [15:0] word;
    if (!begin_case("reg_trim")) return;
    lock_at_n(8, 1'b0);
    watch = WATCH_OFF;
    set_lock_assertion(1'b0);
    read_reg(REG_COUNT, word);
    td = 8.0 * T_REF / word;
    wait_edges(64);
    base = mean_error(ref_edges - 64, ref_edges - 1);
    write_reg(REG_TRIM, 16'd2);
    expect_reg(REG_TRIM, 16'h0fff, 16'd2, "TRIM");
    wait_edges(200);
    moved_up = mean_error(ref_edges - 64, ref_edges - 1) - base;
    write_reg(REG_TRIM, 16'hfffe);
    expect_reg(REG_TRIM, 16'h0fff, 16'h0ffe, "TRIM");
    wait_edges(200);
    moved_down = mean_error(ref_edges - 64, ref_edges - 1) - base;
    check(abs_real(moved_up + 2.0 * td) <= 0.6 * td,
          $sformatf("TRIM +2 moved the mean true error by %0.1f ps, expected %0.1f ps", moved_up, -2.0 * td));
    check(abs_real(moved_down - 2.0 * td) <= 0.6 * td,
          $sformatf("TRIM -2 moved the mean true error by %0.1f ps, expected %0.1f ps", moved_down, 2.0 * td));
    write_reg(REG_TRIM, 16'd0);
    case_note = $sformatf("t_d %0.1f ps, moves %0.1f and %0.1f ps", td, moved_up, moved_down);
    end_case();
  endtask

  // A quarter-period step of the reference breaks lock. Only AUTORELOCK may
  // start an acquisition from it.
  task automatic case_reg_autorelock();
    int          loads_before;
    int          falls_before;
    logic [15:0] word;
    if (!begin_case("reg_autorelock")) return;
    lock_at_n(8, 1'b0);
    watch = WATCH_OFF;
    set_lock_assertion(1'b0);
    loads_before = loads;
    ref_step(T_REF / 4);
    wait_edges(20);
    check(lock_falls == 1, $sformatf("LOCK fell %0d times after the step", lock_falls));
    check(loads == loads_before + 1, $sformatf("%0d acquisitions with AUTORELOCK 1, expected 1",
                                               loads - loads_before));
    check(LOCK, "no relock with AUTORELOCK 1");
    read_reg(REG_STATUS, word);
    check(word[15:8] == 8'd1, $sformatf("loss-of-lock count %0d, expected 1", word[15:8]));

    write_reg(REG_CTRL, ctrl_word(8, 1'b0, 1'b0, 1'b0));
    expect_reg(REG_CTRL, 16'h0004, 16'h0000, "CTRL");
    wait_edges(4);
    loads_before = loads;
    falls_before = lock_falls;
    ref_step(T_REF / 4);
    wait_edges(40);
    check(lock_falls == falls_before + 1, "LOCK did not fall after the step with AUTORELOCK 0");
    check(loads == loads_before, $sformatf("%0d acquisitions with AUTORELOCK 0, expected none",
                                           loads - loads_before));
    read_reg(REG_STATUS, word);
    check(word[15:8] == 8'd2, $sformatf("loss-of-lock count %0d, expected 2", word[15:8]));
    case_note = $sformatf("loss-of-lock count %0d, %0d acquisitions with AUTORELOCK 0", word[15:8],
                          loads - loads_before);
    end_case();
  endtask

  // With OVERRIDE and both gains zero the code holds after a phase step
  task automatic case_reg_override();
    logic [15:0] word;
    logic [15:0] first;
    int          moves;
    if (!begin_case("reg_override")) return;
    lock_at_n(8, 1'b0);
    watch = WATCH_OFF;
    set_lock_assertion(1'b0);
    write_reg(REG_LOOP, 16'h8000);
    expect_reg(REG_LOOP, 16'hffff, 16'h8000, "LOOP");
    wait_edges(2);
    read_reg(REG_CODE, first);
    ref_step(100.0);
    moves = 0;
    repeat (20) begin
      wait_edges(1);
      read_reg(REG_CODE, word);
      if (word != first) moves++;
    end
    check(moves == 0, $sformatf("code moved on %0d of 20 edges with zero gains", moves));

    write_reg(REG_LOOP, 16'h0000);
    wait_edges(2);
    read_reg(REG_CODE, first);
    ref_step(100.0);
    moves = 0;
    repeat (20) begin
      wait_edges(1);
      read_reg(REG_CODE, word);
      if (word != first) moves++;
    end
    check(moves > 0, "code never moved with the table gains");
    case_note = $sformatf("code moved on %0d of 20 edges with the table", moves);
    end_case();
  endtask

  task automatic case_reg_readback();
    logic [15:0] word;
    real         count;
    if (!begin_case("reg_readback")) return;
    lock_at_n(8, 1'b0);
    wait_edges(1);
    #(T_REF / 4);
    read_reg(REG_STATUS, word);
    check(word[0] == LOCK && word[1] == CAL_FAIL,
          $sformatf("STATUS LOCK %b CAL_FAIL %b, ports %b %b", word[0], word[1], LOCK, CAL_FAIL));
    check(word[5:2] == ctrl_state, $sformatf("STATUS state %0d, controller %0d", word[5:2], ctrl_state));
    check(word[7:6] == ctrl_band, $sformatf("STATUS band %0d, controller %0d", word[7:6], ctrl_band));
    check(word[15:8] == 8'd0, $sformatf("loss-of-lock count %0d, expected 0", word[15:8]));
    count = T_REF / settled_td(ctrl_band);
    read_reg(REG_COUNT, word);
    check(abs_real(word / 8.0 - count) <= 0.5,
          $sformatf("COUNT %0d (C %0.3f), the ring gives %0.3f", word, word / 8.0, count));
    case_note = $sformatf("C %0.3f against %0.3f;", word / 8.0, count);
    read_reg(REG_CODE, word);
    check(word[14:0] == {ctrl_hi, ctrl_hf}, $sformatf("CODE %h, DCO code %h", word, {ctrl_hi, ctrl_hf}));
    check(abs_real(real'(word) - count * 128.0 / 16.0) <= 256.0,
          $sformatf("CODE %0d, C / 2N gives %0.1f", word, count * 128.0 / 16.0));
    case_note = {case_note, $sformatf(" CODE %0d against %0.1f", word, count * 128.0 / 16.0)};
    end_case();
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    case_reg_reset();
    case_reg_settle(300);

    for (int n = 8; n >= 4; n--)
      case_oneshot_acquire(n);
    for (int n = 4; n <= 8; n++)
      case_oneshot_preset(n);
    for (int n = 4; n <= 8; n++) begin
      case_start_error(n, 2000.0);
      case_start_error(n, -2000.0);
    end
    for (int n = 8; n >= 4; n -= 4)
      for (int lag = 28; lag <= 31; lag++)
        case_settle0_lag(n, lag);
    for (int k = 0; k < START_PHASES; k++)
      case_start_phase(8, k);
    for (int k = 0; k < START_PHASES; k++)
      case_start_phase(5, k);

    for (int n = 4; n <= 8; n++) begin
      case_fallback(n, 0.9);
      case_fallback(n, 1.1);
    end
    case_half_period(1'b0, 1);
    case_half_period(1'b0, -1);
    case_half_period(1'b1, 1);
    case_half_period(1'b1, -1);

    n_steps = '{7, 4, 5};
    case_n_change(8);
    n_steps = '{6, 7, 5, 6, 8};
    case_n_change(4);
    n_steps = '{7, 4, 8, 5};
    case_n_change(5);
    case_supply_step(8);
    case_supply_step(4);
    case_supply_step_relock(8);
    case_supply_step_relock(4);
    case_lock_rise_rule(8);
    case_feedback_stop();
    case_watchdog_from_release();
    case_capture_skew(1'b0, 60.0);
    case_capture_skew(1'b0, -60.0);
    case_capture_skew(1'b1, 60.0);
    case_capture_skew(1'b1, -60.0);
    case_no_band(2.0);
    case_no_band(0.25);

    case_reg_preset();
    case_reg_restart();
    case_reg_mode();
    case_reg_trim();
    case_reg_autorelock();
    case_reg_override();
    case_reg_readback();

    case_ring_speed(8, 1'b0, 1'b0, 1.0);
    case_ring_speed(4, 1'b0, 1'b0, 1.0);
    case_ring_speed(8, 1'b1, 1'b0, 1.0);
    case_ring_speed(4, 1'b1, 1'b0, 1.0);
    case_ring_speed(8, 1'b0, 1'b1, 0.9);
    case_ring_speed(8, 1'b0, 1'b1, 1.1);
    case_ring_speed(8, 1'b1, 1'b1, 0.9);
    case_ring_speed(8, 1'b1, 1'b1, 1.1);

    case_noise(8, 1, NOISE_EDGES);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  // A run past this point has hung in a case, so it stops without figures
  initial begin
    #(100.0e9);
    $display("logic bench stopped at the time limit in case %s", case_name);
    $fatal(1);
  end

endmodule

`default_nettype wire
