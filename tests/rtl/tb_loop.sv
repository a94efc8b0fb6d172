// Closed-loop testbench: ragvane_logic around the real-number models in model/
`timescale 1ps/1fs

module tb_loop;

  import oscillator_state::*;

  // Case settings, overridden by plusargs
  string  name = "loop";
  integer cycles = 800;
  integer fcw_word = 31;
  real    step_ps = 8.0;
  real    fmid_mhz = 3120.0;
  real    kscale = 1.0;
  real    acq_scale = 1.0;
  integer preset = 0;
  real    preset_error_ps = -60.0;
  integer lock_by = 800;
  real    lock_ps = 0.0;
  integer expect_cal_fail = 0;
  integer fcw_change_at = -1;
  integer fcw_after = 32;
  real    drift_hz_per_cycle = 0.0;
  integer drift_from = 0;
  integer seed = 1;
  integer verbose = 0;
  integer bubbles = 0;
  integer fcw_change_search = -1;
  integer gap_at = -1;
  integer gap_cycles = 0;
  integer relock_by = 150;
  real    gap_phase = 0.0;
  integer step_at = -1;
  real    step_hz = 0.0;
  integer expect_loss = -1;
  integer expect_restart = -1;
  integer register_script = 0;
  real    first_edge_ps = -1.0;
  integer step_change_at = -1;
  real    step_after_ps = 0.0;
  real    static_bound_ps = -1.0;
  integer expect_period = 0;
  integer expect_quiet = 0;
  integer quiet_bound = 8;
  integer preset_zero_error = 0;
  integer preset_span_error = 0;
  integer period_by = -1;
  integer cycle = 0;

  // Model bench hooks: traces, reset release, preset codes, gap return, reference modulation, drift schedule
  string  trace_file = "";
  string  subtrace_file = "";
  integer subsamples = 8;
  real    release_ps = -1.0;
  integer preset_pvt_code = -1;
  integer preset_acq_code = -1;
  integer preset_trk_code = -1;
  real    gap_edge_ps = -1.0;
  real    ref_pm_ps = 0.0;
  string  tones_file = "";
  real    ref_jitter_ps = 0.0;
  integer ref_seed = 3;
  string  schedule_file = "";

  localparam real TREF_PS = 10000.0;

  // DUT
  logic        fref = 1'b0;
  logic        ckr;
  logic        rst_n;
  logic [55:0] tdc_q;
  logic        tdc_span;
  logic        tdc_zero;
  logic [4:0]  r;
  logic [4:0]  f;
  logic [5:0]  fcw = 6'd31;
  logic        preset_en = 1'b0;
  logic [6:0]  preset_pvt = '0;
  logic [6:0]  preset_acq = '0;
  logic [6:0]  preset_trk = 7'd32;
  logic [7:0]  preset_zero = '0;
  logic [7:0]  preset_span = '0;
  logic [6:0]  pvt_c;
  logic [127:0] acq_c;
  logic [63:0] trk_c;
  logic        trk_d;
  logic [1:0]  mode;
  logic [12:0] phe;
  logic        cal_fail;
  logic        lock;
  logic        ref_lost;
  logic        reg_clk = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        reg_busy;

  // Models
  real  phase_base, time_base, freq_hz;
  real  drift_hz = 0.0;
  real  ckr_rise_ps;
  logic model_check = 1'b0;
  logic counter_run = 1'b0;
  logic counter_top;
  logic bubbles_on = 1'b0;

  dco_model dco (
    .pvt_c      (pvt_c),
    .acq_c      (acq_c),
    .trk_c      (trk_c),
    .trk_d      (trk_d),
    .check      (model_check),
    .drift_hz   (drift_hz),
    .phase_base (phase_base),
    .time_base  (time_base),
    .freq_hz    (freq_hz)
  );

  counter_model counter (
    .run        (counter_run),
    .phase_base (phase_base),
    .time_base  (time_base),
    .freq_hz    (freq_hz),
    .top        (counter_top)
  );

  retimer_model retimer (
    .fref        (fref),
    .phase_base  (phase_base),
    .time_base   (time_base),
    .freq_hz     (freq_hz),
    .ckr         (ckr),
    .r           (r),
    .f           (f),
    .ckr_rise_ps (ckr_rise_ps)
  );

  tdc_model tdc (
    .fref       (fref),
    .bubbles    (bubbles_on),
    .span       (tdc_span),
    .zero       (tdc_zero),
    .phase_base (phase_base),
    .time_base  (time_base),
    .freq_hz    (freq_hz),
    .tdc_q      (tdc_q)
  );

  ragvane_logic dut (.ckv_div(counter_top), .*);

  // Results
  integer failures = 0;
  integer settled_at = -1;
  real    target_ps;
  real    error_ps;
  integer acq_seen_min = 999, acq_seen_max = -1;
  logic   cal_fail_seen = 1'b0;
  integer lock_rise_cycle = -1;
  integer losses = 0;
  integer restarts = 0;
  integer search_cycles = 0;
  integer relock_at = -1;
  real    lock_fell_ps = -1.0;
  real    lock_rose_ps = -1.0;
  real    relock_error_ps = 20.0;
  integer readings_at_search = -1;
  real    estimate_at_search = 0.0;
  real    true_at_search = 0.0;
  integer spans_in_lock = 0;
  integer trk_step_max = 0;
  integer trk_before = -1;
  logic   tracked = 1'b0;
  integer corrected_at = -1;
  integer period_seen = -1;
  string  estimates = "";

  // Lock flag, loss and restarts
  always @(negedge lock) lock_fell_ps = $realtime;
  always @(posedge lock) lock_rose_ps = $realtime;

  always @(posedge ckr)
    if (dut.fresh) begin
      if (dut.loss) losses++;
      if (dut.gear[1]) tracked = 1'b1;
      else if (tracked && dut.gear == 2'd0) begin
        restarts++;
        tracked = 1'b0;
      end
    end

  task automatic fail(string why);
    $display("FAIL %s: %s", name, why);
    failures++;
  endtask

  function automatic integer model_errors();
    return dco.errors + counter.errors + retimer.errors + tdc.errors;
  endfunction

  // Banks must not move while the vernier converts
  always @(posedge ckr)
    if (ckr_rise_ps < tdc.threshold_ps[tdc.last_reading])
      fail($sformatf("ckr at %.1f ps inside the TDC window", ckr_rise_ps));

  // Lock boundary of the logic: the threshold of its lock stage, less the line offset
  function automatic real boundary_ps(integer stage);
    return tdc.threshold_ps[stage] - tdc.line_ps;
  endfunction

  // Stage whose threshold lies nearest half the true period after the zero
  function automatic integer true_lock_stage(real period_ps);
    integer best;
    best = 0;
    for (int i = 1; i < tdc.STAGES; i++)
      if (magnitude(boundary_ps(i) - period_ps / 2) < magnitude(boundary_ps(best) - period_ps / 2)) best = i;
    return best;
  endfunction

  // Period estimate in TDC steps, and the true period in mean steps of the line
  function automatic real estimate_steps();
    return dut.period / 32.0;
  endfunction

  // The true period as the line counts it: stage positions of a period and of
  // nothing after the line offset, between thresholds by interpolation
  function automatic real stage_at(real d_ps);
    integer i;
    i = 0;
    while (i < tdc.STAGES - 2 && d_ps >= tdc.threshold_ps[i + 1]) i++;
    return i + (d_ps - tdc.threshold_ps[i]) / (tdc.threshold_ps[i + 1] - tdc.threshold_ps[i]);
  endfunction

  function automatic real true_steps();
    return stage_at(1.0e12 / freq_hz + tdc.line_ps) - stage_at(tdc.line_ps);
  endfunction

  function automatic real mean_steps();
    return 1.0e12 / freq_hz / tdc.mean_step_ps();
  endfunction

  // What tdc_decode reports for a delay D: 2k - 1 for the first stage k that D
  // lies below, 0 below stage 0 and 111 beyond the line
  function automatic integer reading_at(real d_ps);
    for (int s = 0; s < tdc.STAGES; s++)
      if (d_ps < tdc.threshold_ps[s]) return s == 0 ? 0 : 2 * s - 1;
    return 2 * tdc.STAGES - 1;
  endfunction

  // Period in half steps as the span and zero readings give it now
  function automatic integer readings_period();
    return reading_at(1.0e12 / freq_hz + tdc.line_ps) - reading_at(tdc.line_ps);
  endfunction

  // Time from fref to the next rising ckv edge, against the lock boundary
  function automatic real lock_error_ps(real t_f);
    real ph, period_ps, tau_edge, e;
    ph        = phase_at(phase_base, time_base, freq_hz, t_f);
    period_ps = 1.0e12 / freq_hz;
    tau_edge  = ($floor(ph) + 1.0 - ph) * period_ps;
    e         = tau_edge - boundary_ps(dut.lock_stage);
    if (e > period_ps / 2) e -= period_ps;
    if (e < -period_ps / 2) e += period_ps;
    return e;
  endfunction

  // Traces for the model bench
  integer trace = 0, subtrace = 0;
  real    phase_first = 0.0;
  logic   phase_first_set = 1'b0;

  task automatic open_traces();
    if (trace_file != "") begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) fail($sformatf("cannot write the trace %s", trace_file));
      else $fwrite(trace, "cycle mode error_ps edge_ps phe period shift_ps pvt acq trk restarts\n");
    end
    if (subtrace_file != "") begin
      subtrace = $fopen(subtrace_file, "w");
      if (subtrace == 0) fail($sformatf("cannot write the trace %s", subtrace_file));
    end
  endtask

  // Lock point that the true period would give, against the one the estimate gives
  function automatic real static_shift_ps();
    return boundary_ps(dut.lock_stage) - boundary_ps(true_lock_stage(1.0e12 / freq_hz));
  endfunction

  // Each line gives the time from fref n to ckv edge first + FCW (n - 1), where first is the first
  // rising edge at or after the first fref, and the lag of the oscillator behind the ideal FCW
  // phase at the nominal reference instants.
  task automatic write_trace(integer n, real t_f);
    real ph, edge_ps, ideal;
    ph = phase_at(phase_base, time_base, freq_hz, t_f);
    if (!phase_first_set) begin
      phase_first     = $ceil(ph);
      phase_first_set = 1'b1;
    end
    ideal = phase_first + fcw_word * (n - 1);
    // The lag builds up to many cycles over a cold start, so it is timed on the ideal grid's period. Timed on the
    // DCO's own period, the tracking code's moves would scale it by as much as a tone.
    edge_ps = (ideal - ph) * 1.0e12 / (fcw_word * 1.0e8);
    if (trace != 0)
      $fwrite(trace, "%0d %0d %.4f %.4f %0d %.4f %.4f %0d %0d %0d %0d\n", n, mode, error_ps, edge_ps, $signed(phe),
              estimate_steps(), static_shift_ps(), 7'(~pvt_c), 128 - $countones(acq_c), 64 - $countones(trk_c), restarts);
    if (subtrace != 0) begin
      for (int m = 0; m < subsamples; m++) begin
        real t;
        t = n * TREF_PS + m * TREF_PS / subsamples;
        $fwrite(subtrace, "%.5f%s", (ideal + fcw_word * m / (1.0 * subsamples)
                                     - phase_at(phase_base, time_base, freq_hz, t)) * 1.0e12 / (fcw_word * 1.0e8),
                m == subsamples - 1 ? "\n" : " ");
      end
    end
  endtask

  // Phase move that puts the next rising edge edge_ps after the reference instant t_ps
  function automatic real return_shift(real t_ps, real edge_ps);
    real ph, want, shift;
    ph    = phase_at(phase_base, time_base, freq_hz, t_ps);
    want  = -edge_ps * freq_hz * 1.0e-12;
    shift = (want - ph) - $floor(want - ph);
    return shift >= 0.5 ? shift - 1.0 : shift;
  endfunction

  // Drift schedule: lines of cycle, oscillator drift in Hz and TDC delay scale
  integer schedule_cycle [$];
  real    schedule_drift [$];
  real    schedule_scale [$];
  integer schedule_next = 0;

  task automatic read_schedule();
    integer file, got, c;
    real d, k;
    file = $fopen(schedule_file, "r");
    if (file == 0) begin
      fail($sformatf("cannot open the schedule %s", schedule_file));
      return;
    end
    while (!$feof(file)) begin
      got = $fscanf(file, "%d %f %f\n", c, d, k);
      if (got == 3) begin
        schedule_cycle.push_back(c);
        schedule_drift.push_back(d);
        schedule_scale.push_back(k);
      end else if (got != -1 && got != 0) begin
        fail($sformatf("garbled line in the schedule %s", schedule_file));
        break;
      end else if (got == 0) begin
        fail($sformatf("garbled line in the schedule %s", schedule_file));
        break;
      end
    end
    $fclose(file);
    if (schedule_cycle.size() == 0) fail($sformatf("the schedule %s is empty", schedule_file));
  endtask

  task automatic apply_schedule(integer n);
    if (schedule_file == "") return;
    if (n == 1) read_schedule();
    while (schedule_next < schedule_cycle.size() && schedule_cycle[schedule_next] <= n) begin
      drift_hz = schedule_drift[schedule_next];
      tdc.scale_edges(schedule_scale[schedule_next]);
      schedule_next++;
    end
  endtask

  // Reference phase tones: lines of the cycle from which a tone runs and its frequency in Hz, 0 for none.
  // Each tone starts at zero phase, ref_pm_ps in amplitude.
  integer tone_cycle [$];
  real    tone_frequency [$];
  integer tone_next = 0;
  integer tone_from = 0;
  real    tone_hz = 0.0;

  task automatic read_tones();
    integer file, got, c;
    real f;
    file = $fopen(tones_file, "r");
    if (file == 0) begin
      $display("ASSERT tb_loop: cannot open the tones %s", tones_file);
      $finish;
    end
    while (!$feof(file)) begin
      got = $fscanf(file, "%d %f\n", c, f);
      if (got == -1) break;
      if (got != 2 || f < 0.0 || (tone_cycle.size() > 0 && c <= tone_cycle[$])) begin
        $display("ASSERT tb_loop: garbled line %0d in the tones %s", tone_cycle.size() + 1, tones_file);
        $finish;
      end
      tone_cycle.push_back(c);
      tone_frequency.push_back(f);
    end
    $fclose(file);
    if (tone_cycle.size() == 0) begin
      $display("ASSERT tb_loop: the tones %s are empty", tones_file);
      $finish;
    end
  endtask

  // Register port on its own clock, unrelated to the reference
  always #12345 reg_clk = ~reg_clk;

  task automatic write_register(logic [3:0] address, logic [15:0] data);
    @(negedge reg_clk);
    while (reg_busy) @(negedge reg_clk);
    reg_address = address;
    reg_wdata   = data;
    reg_write   = 1'b1;
    @(negedge reg_clk);
    reg_write   = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] data);
    @(negedge reg_clk);
    reg_address = address;
    @(negedge reg_clk);
    data = reg_rdata;
  endtask

  // Status: lock, calibration failure, mode, reference lost
  task automatic check_status(string when, logic lock_bit, logic [1:0] mode_bits, logic lost_bit);
    logic [15:0] status;
    read_register(4'd10, status);
    if (status[0] !== lock_bit || status[3:2] !== mode_bits || status[4] !== lost_bit || status[1] !== 1'b0)
      fail($sformatf("status %h %s, expected lock %b mode %0d reference lost %b", status, when, lock_bit, mode_bits, lost_bit));
  endtask

  // Mode force, bank overrides, gains and an FCW write, each checked at the ports
  integer forced_wrong = 0;
  integer script_checks = 0;

  initial begin
    logic [15:0] data;
    wait (cycle == 1);
    if (register_script) begin
      wait (cycle == 200);
      check_status("in lock", 1'b1, 2'd3, 1'b0);
      write_register(4'd0, 16'(fcw_word) | 16'h0180);
      repeat (20) @(posedge fref);
      for (int k = 0; k < 80; k++) begin
        @(posedge fref);
        script_checks++;
        if (mode != 2'd1) forced_wrong++;
      end
      if (forced_wrong != 0) fail($sformatf("mode left the forced acquisition gear in %0d of 80 cycles", forced_wrong));
      write_register(4'd0, 16'(fcw_word));

      wait (cycle == 450);
      write_register(4'd1, 16'h8000 | 16'd10);
      write_register(4'd2, 16'h8000 | 16'd3);
      write_register(4'd3, 16'h8000 | 16'd50);
      repeat (10) @(posedge fref);
      script_checks++;
      if (7'(~pvt_c) != 7'd10 || 128 - $countones(acq_c) != 3 || 64 - $countones(trk_c) != 50 || trk_d != 1'b1)
        fail($sformatf("overrides not at the ports: pvt %0d acq %0d trk %0d td %b", 7'(~pvt_c),
                       128 - $countones(acq_c), 64 - $countones(trk_c), trk_d));
      write_register(4'd1, 16'd0);
      write_register(4'd2, 16'd0);
      write_register(4'd3, 16'd0);

      // Gains read back, and FCW 32 from the register
      wait (cycle == 700);
      write_register(4'd8, 16'd257);
      read_register(4'd8, data);
      script_checks++;
      if (data != 16'd257) fail($sformatf("gain trim register reads %0d", data));
      repeat (10) @(posedge fref);
      if (dut.gain_scales[4] != 12'(($rtoi(257.0 * dut.trk_scale / 256.0 + 0.5))))
        fail($sformatf("gain scale %0d after a trim of 257", dut.gain_scales[4]));
      write_register(4'd0, 16'd32 | 16'h0040);
      wait (cycle == cycles);
      check_status("at the end", 1'b1, 2'd3, 1'b0);
      script_checks++;
      if (dut.fcw_active != 6'd32) fail("FCW from the register not taken");
    end
    if (gap_at > 0) begin
      wait (cycle == gap_at + 500);
      check_status("in the gap", 1'b0, 2'd3, 1'b1);
    end
  end

  initial begin
    integer n;
    string  gap_text;
    string  kdco_text;
    real t_f, period_ps, best_err, hz;
    integer best_pvt, best_acq, best_trk;

    void'($value$plusargs("name=%s", name));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("fcw=%d", fcw_word));
    void'($value$plusargs("tdc_step_ps=%f", step_ps));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("preset_error_ps=%f", preset_error_ps));
    void'($value$plusargs("lock_by=%d", lock_by));
    void'($value$plusargs("lock_ps=%f", lock_ps));
    void'($value$plusargs("expect_cal_fail=%d", expect_cal_fail));
    void'($value$plusargs("fcw_change_at=%d", fcw_change_at));
    void'($value$plusargs("fcw_after=%d", fcw_after));
    void'($value$plusargs("drift_hz_per_cycle=%f", drift_hz_per_cycle));
    void'($value$plusargs("drift_from=%d", drift_from));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("verbose=%d", verbose));
    void'($value$plusargs("bubbles=%d", bubbles));
    void'($value$plusargs("fcw_change_search=%d", fcw_change_search));
    void'($value$plusargs("gap_at=%d", gap_at));
    void'($value$plusargs("gap_cycles=%d", gap_cycles));
    void'($value$plusargs("relock_by=%d", relock_by));
    void'($value$plusargs("gap_phase=%f", gap_phase));
    void'($value$plusargs("step_at=%d", step_at));
    void'($value$plusargs("step_hz=%f", step_hz));
    void'($value$plusargs("expect_loss=%d", expect_loss));
    void'($value$plusargs("expect_restart=%d", expect_restart));
    void'($value$plusargs("register_script=%d", register_script));
    void'($value$plusargs("first_edge_ps=%f", first_edge_ps));
    void'($value$plusargs("step_change_at=%d", step_change_at));
    void'($value$plusargs("step_after_ps=%f", step_after_ps));
    void'($value$plusargs("static_bound_ps=%f", static_bound_ps));
    void'($value$plusargs("expect_period=%d", expect_period));
    void'($value$plusargs("expect_quiet=%d", expect_quiet));
    void'($value$plusargs("quiet_bound=%d", quiet_bound));
    void'($value$plusargs("preset_zero_error=%d", preset_zero_error));
    void'($value$plusargs("preset_span_error=%d", preset_span_error));
    void'($value$plusargs("period_by=%d", period_by));
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("subtrace=%s", subtrace_file));
    void'($value$plusargs("subsamples=%d", subsamples));
    void'($value$plusargs("release_ps=%f", release_ps));
    void'($value$plusargs("preset_pvt=%d", preset_pvt_code));
    void'($value$plusargs("preset_acq=%d", preset_acq_code));
    void'($value$plusargs("preset_trk=%d", preset_trk_code));
    void'($value$plusargs("gap_edge_ps=%f", gap_edge_ps));
    void'($value$plusargs("ref_pm_ps=%f", ref_pm_ps));
    void'($value$plusargs("tones=%s", tones_file));
    void'($value$plusargs("ref_jitter_ps=%f", ref_jitter_ps));
    void'($value$plusargs("ref_seed=%d", ref_seed));
    void'($value$plusargs("schedule=%s", schedule_file));
    open_traces();
    if (tones_file != "") read_tones();
    void'($urandom(seed));
    bubbles_on = bubbles != 0;
    fcw = 6'(fcw_word);

    // Lock is one TDC step around the boundary unless a case asks otherwise
    if (lock_ps <= 0.0) lock_ps = step_ps;

    rst_n = 1'b0;

    // Preset codes as the loop bench's tuning picks them: the PVT code nearest the target with the fine banks
    // at mid, then the nearest acquisition code there, then the nearest tracking code
    #0.5;
    if (preset) begin
      best_err = 1.0e30;
      best_pvt = 0;
      best_acq = 64;
      for (int p = 0; p < 128; p++) begin
        hz = dco.hz_at(p, 64, 32, 0);
        if (magnitude(hz - fcw_word * 1.0e8) < best_err) begin
          best_err = magnitude(hz - fcw_word * 1.0e8);
          best_pvt = p;
        end
      end
      best_err = 1.0e30;
      for (int a = 0; a < 128; a++) begin
        hz = dco.hz_at(best_pvt, a, 32, 0);
        if (magnitude(hz - fcw_word * 1.0e8) < best_err) begin
          best_err = magnitude(hz - fcw_word * 1.0e8);
          best_acq = a;
        end
      end
      if (preset_pvt_code >= 0) best_pvt = preset_pvt_code;
      if (preset_acq_code >= 0) best_acq = preset_acq_code;
      best_err = 1.0e30;
      best_trk = 32;
      for (int t = 0; t <= 64; t++) begin
        hz = dco.hz_at(best_pvt, best_acq, t, 0);
        if (magnitude(hz - fcw_word * 1.0e8) < best_err) begin
          best_err = magnitude(hz - fcw_word * 1.0e8);
          best_trk = t;
        end
      end
      if (preset_trk_code >= 0) best_trk = preset_trk_code;
      preset_en  = 1'b1;
      preset_pvt = 7'(best_pvt);
      preset_acq = 7'(best_acq);
      preset_trk = 7'(best_trk);
    end

    // Outputs at time zero set the starting frequency
    #0.5;
    dco.set_freq(0.0, dco.bank_hz());
    model_check = 1'b1;
    counter_run = 1'b1;

    // Preset readings: the zero and span conversions at the starting period
    if (preset) begin
      preset_zero = 8'(reading_at(tdc.line_ps) + preset_zero_error);
      preset_span = 8'(reading_at(1.0e12 / freq_hz + tdc.line_ps) + preset_span_error);
    end
    if (preset && first_edge_ps >= 0.0) begin
      dco.phase_base = -(TREF_PS + first_edge_ps) * freq_hz * 1.0e-12;
      dco.phase_base = dco.phase_base - $floor(dco.phase_base);
      dco.time_base  = 0.0;
    end else if (preset) begin
      // First fref sees the next rising edge preset_error_ps from the lock target
      period_ps  = 1.0e12 / freq_hz;
      target_ps  = boundary_ps(true_lock_stage(period_ps));
      dco.phase_base = -(TREF_PS + target_ps + preset_error_ps) * freq_hz * 1.0e-12;
      dco.phase_base = dco.phase_base - $floor(dco.phase_base);
      dco.time_base  = 0.0;
    end else if (first_edge_ps >= 0.0) begin
      // First fref sees the next rising edge first_edge_ps after it
      dco.phase_base = -(TREF_PS + first_edge_ps) * freq_hz * 1.0e-12;
      dco.phase_base = dco.phase_base - $floor(dco.phase_base);
      dco.time_base  = 0.0;
    end

    if (release_ps >= 0.0) begin
      #(release_ps - $realtime);
      rst_n = 1'b1;
    end

    for (n = 1; n <= cycles; n++) begin
      t_f = n * TREF_PS;
      while (tone_next < tone_cycle.size() && tone_cycle[tone_next] <= n) begin
        tone_from = tone_cycle[tone_next];
        tone_hz   = tone_frequency[tone_next];
        tone_next++;
      end
      if (tone_hz != 0.0)
        t_f += ref_pm_ps * $sin(2.0 * 3.14159265358979 * tone_hz * (n - tone_from) * TREF_PS * 1.0e-12);
      if (ref_jitter_ps > 0.0)
        t_f += ref_jitter_ps * $dist_normal(ref_seed, 0, 1000000) / 1.0e6;
      #(t_f - $realtime);
      cycle = n;

      if (n == 3 && release_ps < 0.0) rst_n = 1'b1;
      apply_schedule(n);
      if (n == fcw_change_at) fcw = 6'(fcw_after);
      if (drift_hz_per_cycle != 0.0 && n >= drift_from)
        drift_hz += drift_hz_per_cycle;
      if (n == step_at) drift_hz += step_hz;
      if (n == step_change_at) begin
        tdc.set_step(step_after_ps);
        step_ps = step_after_ps;
        if (lock_ps < step_ps) lock_ps = step_ps;
      end
      if (dut.u_sequencer.state == 3'd2 && readings_at_search < 0) begin
        readings_at_search = dut.readings;
        estimate_at_search = estimate_steps();
        true_at_search     = true_steps();
      end

      // FCW write at a given cycle of the first search
      if (dut.u_sequencer.state == 3'd2 && restarts == 0 && fcw_change_search >= 0) begin
        if (search_cycles == fcw_change_search) fcw = 6'(fcw_after);
        search_cycles++;
      end

      // Reference gap: fref stays low and the oscillator runs on
      if (gap_at > 0 && n >= gap_at && n < gap_at + gap_cycles) begin
        // The reference returns gap_phase cycles away from where it left
        if (n == gap_at) begin
          dco.set_freq($realtime, freq_hz);
          dco.phase_base = dco.phase_base + gap_phase;
          if (gap_edge_ps >= 0.0)
            dco.phase_base = dco.phase_base + return_shift((gap_at + gap_cycles) * TREF_PS, gap_edge_ps);
        end
        if (n == gap_at + gap_cycles - 1) begin
          #(TREF_PS);
          if (lock_fell_ps < gap_at * TREF_PS || lock_fell_ps > gap_at * TREF_PS + 100000.0)
            fail($sformatf("lock flag did not fall within 100 ns of the gap (fell at %.1f ns)", lock_fell_ps / 1000.0));
          if (lock !== 1'b0)
            fail("lock flag high at the end of the gap");
        end
        continue;
      end

      error_ps = lock_error_ps(t_f);
      write_trace(n, t_f);
      if (magnitude(error_ps) <= lock_ps && mode == 2'd3) begin
        if (settled_at < 0) settled_at = n;
      end else begin
        settled_at = -1;
      end
      if (lock && mode == 2'd3) begin
        if (trk_before >= 0 && magnitude(64 - $countones(trk_c) - trk_before) > trk_step_max)
          trk_step_max = $rtoi(magnitude(64 - $countones(trk_c) - trk_before));
        trk_before = 64 - $countones(trk_c);
        if (tdc.last_kind == 2) spans_in_lock++;
      end else begin
        trk_before = -1;
      end
      if (lock && lock_rise_cycle < 0) lock_rise_cycle = n;
      if (!lock) lock_rise_cycle = -1;

      // Estimate against the readings, and each change of it
      if (period_by > 0) begin
        if (magnitude(dut.period / 16.0 - readings_period()) <= 0.5) begin
          if (corrected_at < 0) corrected_at = n;
        end else begin
          corrected_at = -1;
        end
        if (dut.reset_n && dut.period != period_seen) begin
          if (estimates != "") estimates = {estimates, ", "};
          estimates = {estimates, $sformatf("%.2f at %0d", estimate_steps(), n)};
          period_seen = dut.period;
        end
      end

      if (gap_at > 0 && n >= gap_at + gap_cycles) begin
        if (magnitude(error_ps) <= relock_error_ps) begin
          if (relock_at < 0) relock_at = n;
        end else begin
          relock_at = -1;
        end
      end

      if (verbose || n % 50 == 0)
        $display("%s n=%0d mode=%0d pvt=%0d acq=%0d trk=%0d f=%.4f MHz err=%.2f ps phe=%0d P=%.2f",
                 name, n, mode, 7'(~pvt_c), 128 - $countones(acq_c), 64 - $countones(trk_c),
                 freq_hz / 1.0e6, error_ps, $signed(phe), estimate_steps());

      // Bank bookkeeping
      if (mode == 2'd3 || mode == 2'd2) begin
        if (128 - $countones(acq_c) < acq_seen_min) acq_seen_min = 128 - $countones(acq_c);
        if (128 - $countones(acq_c) > acq_seen_max) acq_seen_max = 128 - $countones(acq_c);
      end
      if (cal_fail) cal_fail_seen = 1'b1;

      fref = 1'b1;
      #(TREF_PS / 2);
      fref = 1'b0;
    end

    // DCO gain estimate against the model's gains at the final codes. The
    // estimate counts 64 reference cycles of phase in 1/256 cycle.
    kdco_text = "";
    if (dut.kdco_valid) begin
      real trk_est, acq_est, trk_true, acq_true, trk_error, acq_error, trk_effective, acq_effective;
      trk_est  = 60.0e3 * 256.0 * dut.u_kdco.trk_delta / dut.u_kdco.TRK_NOMINAL;
      acq_est  = 2.4e6 * 256.0 * dut.u_kdco.acq_delta / dut.u_kdco.ACQ_NOMINAL;
      trk_true = dco.trk_gain_hz();
      acq_true = dco.acq_gain_hz();
      trk_error = 100.0 * (trk_est / trk_true - 1.0);
      acq_error = 100.0 * (acq_est / acq_true - 1.0);
      trk_effective = 100.0 * (trk_true * dut.trk_scale / 256.0 / 60.0e3 - 1.0);
      acq_effective = 100.0 * (acq_true * dut.acq_scale / 256.0 / 2.4e6 - 1.0);
      $display("ESTIMATE %s: tracking %+.3f%% acquisition %+.3f%%", name, trk_error, acq_error);
      kdco_text = $sformatf(", K_DCO tracking %.1f kHz against %.1f kHz (%+.1f%%, effective %+.1f%%), acquisition %.0f kHz against %.0f kHz (%+.1f%%, effective %+.1f%%), unit ratio %.3f",
                            trk_est / 1.0e3, trk_true / 1.0e3, trk_error, trk_effective,
                            acq_est / 1.0e3, acq_true / 1.0e3, acq_error, acq_effective, dut.unit_ratio / 65536.0);
      if (magnitude(trk_error) > 10.0 || magnitude(acq_error) > 10.0)
        fail($sformatf("K_DCO estimate off by more than 10%%%s", kdco_text));
      if (magnitude(trk_effective) > 15.0 || magnitude(acq_effective) > 15.0)
        fail($sformatf("effective K_DCO more than 15%% from nominal%s", kdco_text));
    end

    // Static shift: the locked edge against the boundary that the true period would give
    begin
      real shift;
      period_ps = 1.0e12 / freq_hz;
      shift     = lock_error_ps(cycles * TREF_PS) + static_shift_ps();
      if (static_bound_ps > 0.0) begin
        kdco_text = {kdco_text, $sformatf(", static shift %.1f ps", shift)};
        if (magnitude(shift) > static_bound_ps)
          fail($sformatf("static shift %.1f ps beyond %.0f ps", shift, static_bound_ps));
      end
      if (expect_period || static_bound_ps > 0.0)
        kdco_text = {kdco_text, $sformatf(", period estimate %.2f against %.2f steps of the line (%.2f mean steps, zero %.2f half steps, %0d readings)",
                                          estimate_steps(), true_steps(), mean_steps(), dut.zero / 16.0, dut.readings)};
      if (expect_period && magnitude(estimate_steps() - true_steps()) > 1.0)
        fail($sformatf("period estimate %.2f steps, true %.2f steps", estimate_steps(), true_steps()));
      if (readings_at_search >= 0)
        kdco_text = {kdco_text, $sformatf(", %0d period readings before the search, estimate %.2f against %.2f steps then",
                                          readings_at_search, estimate_at_search, true_at_search)};
      if (expect_period && readings_at_search >= 0 && magnitude(estimate_at_search - true_at_search) > 1.0)
        fail($sformatf("period estimate %.2f steps at the search, true %.2f steps", estimate_at_search, true_at_search));
    end

    // A wrong preset must give way to the readings within period_by cycles
    if (period_by > 0) begin
      kdco_text = {kdco_text, $sformatf(", estimate in steps %s, within a quarter step of the readings (%.1f steps) from cycle %0d",
                                        estimates, readings_period() / 2.0, corrected_at)};
      if (corrected_at < 0)
        fail($sformatf("estimate %.2f steps at the end, the readings give %.1f", estimate_steps(), readings_period() / 2.0));
      else if (corrected_at > period_by)
        fail($sformatf("estimate within a quarter step of the readings only from cycle %0d, bound %0d", corrected_at, period_by));
    end

    // Period conversions in lock and the largest move of the tracking code from one cycle to the next
    if (expect_quiet) begin
      kdco_text = {kdco_text, $sformatf(", %0d period conversions in lock, tracking code moved at most %0d",
                                        spans_in_lock, trk_step_max)};
      if (spans_in_lock == 0) fail("no period conversion in lock");
      if (trk_step_max > quiet_bound) fail($sformatf("tracking code moved %0d in one cycle in lock", trk_step_max));
    end

    if (trace != 0) $fclose(trace);
    if (subtrace != 0) $fclose(subtrace);

    // Verdict
    if (model_errors() != 0)
      fail($sformatf("%0d model assertions failed", model_errors()));
    if (!preset && !expect_cal_fail && !dut.kdco_valid)
      fail("no valid K_DCO estimate after the cold start");
    if (expect_cal_fail) begin
      if (!cal_fail_seen) fail("calibration-failure flag never raised");
      if (lock_rose_ps >= 0.0) fail($sformatf("lock flag raised at %.0f ns with the target outside the band", lock_rose_ps / 1000.0));
    end else begin
      if (cal_fail_seen) fail("calibration-failure flag raised");
      if (settled_at < 0)
        fail($sformatf("not locked at the end (error %.2f ps, mode %0d)", error_ps, mode));
      else if (settled_at > lock_by)
        fail($sformatf("locked only from cycle %0d, bound %0d", settled_at, lock_by));
    end
    if (drift_hz_per_cycle != 0.0 && acq_seen_max == acq_seen_min)
      fail("tracking overflow never moved the acquisition bank");
    if (!expect_cal_fail && lock !== 1'b1)
      fail("lock flag low at the end");
    if (expect_loss == 1 && losses == 0) fail("no loss of lock declared");
    if (expect_loss == 0 && losses != 0) fail($sformatf("%0d losses of lock declared", losses));
    if (expect_restart == 1 && restarts == 0) fail("the search never restarted");
    if (expect_restart == 0 && restarts != 0) fail($sformatf("the search restarted %0d times", restarts));
    if (gap_at > 0) begin
      if (lock_rose_ps < (gap_at + gap_cycles + 64) * TREF_PS)
        fail($sformatf("lock flag rose %.0f ns after the reference returned, before 64 fresh cycles",
                       lock_rose_ps / 1000.0 - (gap_at + gap_cycles) * TREF_PS / 1000.0));
      if (relock_at < 0 || relock_at - (gap_at + gap_cycles) > relock_by)
        fail($sformatf("no relock to %.0f ps within %0d cycles", relock_error_ps, relock_by));
    end

    if (failures == 0 && expect_cal_fail)
      $display("PASS %s: calibration-failure flag raised, lock flag never raised, final PVT code %0d at %.1f MHz",
               name, 7'(~pvt_c), freq_hz / 1.0e6);
    else if (failures == 0) begin
      gap_text = "";
      if (gap_at > 0)
        gap_text = $sformatf(", lock flag fell %.1f ns into the gap and rose %0d cycles after it, relock to 20 ps in %0d cycles",
                             lock_fell_ps / 1000.0 - gap_at * TREF_PS / 1000.0,
                             $rtoi((lock_rose_ps - (gap_at + gap_cycles) * TREF_PS) / TREF_PS),
                             relock_at - (gap_at + gap_cycles));
      $display("PASS %s: within %.1f ps from cycle %0d (bound %0d), lock flag from %0d, final error %.2f ps, P=%.2f, acq %0d..%0d, losses %0d, restarts %0d%s%s",
               name, lock_ps, settled_at, lock_by, lock_rise_cycle, error_ps, estimate_steps(), acq_seen_min, acq_seen_max,
               losses, restarts, gap_text, kdco_text);
    end
    $finish;
  end

endmodule
