// Real-number single-edge vernier TDC: normal, span and zero conversions against 56 thresholds
`timescale 1ps/1fs

module tdc_model #(
  parameter int    STAGES      = 56,
  parameter real   OFFSET_PS   = -4.0,
  parameter real   STEP_PS     = 8.0,
  parameter real   LINE_PS     = 0.0,
  parameter real   APERTURE_PS = 30.0,
  parameter string EDGES       = ""
) (
  input  logic              fref,
  input  logic              bubbles,
  input  logic              span,
  input  logic              zero,
  input  real               phase_base,
  input  real               time_base,
  input  real               freq_hz,
  output logic [STAGES-1:0] tdc_q
);

  import oscillator_state::*;

  real    offset_ps, step_ps, line_ps, aperture_ps, bow_steps, width_rms;
  string  edges_file, shape_file, launch_file;
  real    threshold_ps [STAGES];
  real    unit_position [STAGES];
  real    measured_ps [STAGES];
  real    moved_ps [STAGES];
  integer stuck [STAGES];
  integer last_reading;
  real    launch_lead_ps [$];
  real    launch_late_ps [$];
  real    launch_period_ps;
  real    rms_ps;
  integer noise_seed, width_seed;
  integer measured;
  integer errors = 0;

  // Last conversion, for the testbench
  real    last_delay_ps;
  integer last_kind;

  task automatic assert_fail(string why);
    errors++;
    $display("ASSERT tdc_model at %0t: %s", $realtime, why);
  endtask

  initial begin
    integer file, got;
    offset_ps   = OFFSET_PS;
    step_ps     = STEP_PS;
    line_ps     = LINE_PS;
    aperture_ps = APERTURE_PS;
    edges_file  = EDGES;
    bow_steps   = 0.0;
    width_rms   = 0.0;
    width_seed  = 5;
    void'($value$plusargs("tdc_offset_ps=%f", offset_ps));
    void'($value$plusargs("tdc_step_ps=%f", step_ps));
    void'($value$plusargs("tdc_line_ps=%f", line_ps));
    void'($value$plusargs("tdc_aperture_ps=%f", aperture_ps));
    void'($value$plusargs("tdc_edges=%s", edges_file));
    void'($value$plusargs("tdc_bow=%f", bow_steps));
    void'($value$plusargs("tdc_width_rms=%f", width_rms));
    void'($value$plusargs("tdc_width_seed=%d", width_seed));
    rms_ps     = 0.0;
    measured   = 0;
    void'($value$plusargs("tdc_measured=%d", measured));
    noise_seed = 2;
    void'($value$plusargs("tdc_rms_ps=%f", rms_ps));
    void'($value$plusargs("tdc_noise_seed=%d", noise_seed));
    shape_file = "";
    void'($value$plusargs("tdc_shape=%s", shape_file));
    launch_file = "";
    launch_period_ps = 0.0;
    void'($value$plusargs("tdc_launch=%s", launch_file));
    void'($value$plusargs("tdc_launch_period_ps=%f", launch_period_ps));
    tdc_q         = '0;
    last_delay_ps = 0.0;
    last_kind     = 0;

    // A file of more stages than the line is read up to the last stage
    if (edges_file != "") begin
      file = $fopen(edges_file, "r");
      if (file == 0) begin
        assert_fail($sformatf("cannot open the code edges %s", edges_file));
        $finish;
      end
      for (int i = 0; i < STAGES; i++) begin
        got = $fscanf(file, "%f", threshold_ps[i]);
        if (got != 1) begin
          assert_fail($sformatf("the code edges %s end at stage %0d", edges_file, i));
          $finish;
        end
      end
      $fclose(file);
    end else begin
      bend_line();
      uniform_line();
    end

    for (int i = 0; i < STAGES; i++) begin
      moved_ps[i] = 0.0;
      stuck[i]    = -1;
    end
    if (shape_file != "") read_shape();
    if (launch_file != "") read_launch();
    last_reading = STAGES - 1;
    while (last_reading > 0 && stuck[last_reading] >= 0) last_reading--;

    for (int i = 0; i < STAGES; i++) begin
      threshold_ps[i] += moved_ps[i];
      measured_ps[i]   = threshold_ps[i];
    end
    for (int i = 1; i < STAGES; i++)
      if (threshold_ps[i] <= threshold_ps[i - 1]) begin
        if (measured) $display("NOTE tdc_model: code %0d is %.2f ps", i, threshold_ps[i] - threshold_ps[i - 1]);
        else assert_fail($sformatf("code %0d is not positive (%.2f ps)", i, threshold_ps[i] - threshold_ps[i - 1]));
      end
  end

  // Stage positions in steps, bent by a bow of bow_steps at mid-line and
  // with code widths spread by width_rms steps, rescaled so the ends stay put
  task automatic bend_line();
    real width [STAGES];
    real total, sum, pi;
    pi    = 3.14159265358979;
    total = 0.0;
    for (int i = 1; i < STAGES; i++) begin
      width[i] = 1.0 + width_rms * $dist_normal(width_seed, 0, 1000000) / 1.0e6;
      if (width[i] < 0.3) width[i] = 0.3;
      total += width[i];
    end
    sum = 0.0;
    unit_position[0] = 0.0;
    for (int i = 1; i < STAGES; i++) begin
      sum += width[i];
      unit_position[i] = (STAGES - 1) * sum / total + bow_steps * $sin(pi * i / (STAGES - 1));
    end
  endtask

  task automatic uniform_line();
    for (int i = 0; i < STAGES; i++) threshold_ps[i] = offset_ps + step_ps * unit_position[i];
  endtask

  // Shape lines are "shift_ps level": the shift moves that stage's threshold,
  // and level is -1 for a stage that reads, 0 or 1 for one stuck at that level
  task automatic read_shape();
    integer file, got, level;
    real shift;
    file = $fopen(shape_file, "r");
    if (file == 0) begin
      assert_fail($sformatf("cannot open the line shape %s", shape_file));
      $finish;
    end
    for (int i = 0; i < STAGES; i++) begin
      got = $fscanf(file, "%f %d\n", shift, level);
      if (got != 2 || level < -1 || level > 1 || shift != shift || shift >= 250.0 || shift <= -250.0) begin
        assert_fail($sformatf("the line shape %s is garbled at stage %0d", shape_file, i));
        $finish;
      end
      moved_ps[i] = shift;
      stuck[i]    = level;
    end
    $fclose(file);
    if (stuck[0] >= 0) begin
      assert_fail($sformatf("the line shape %s has stage 0 stuck", shape_file));
      $finish;
    end
  endtask

  // Launch lines are "lead_ps lateness_ps", leads falling: how much later than at the lead where the
  // thresholds were measured the stop edge leaves when fref comes lead_ps before a rising ckv edge
  task automatic read_launch();
    integer file, got;
    real lead, late;
    file = $fopen(launch_file, "r");
    if (file == 0) begin
      assert_fail($sformatf("cannot open the launch table %s", launch_file));
      $finish;
    end
    while (!$feof(file)) begin
      got = $fscanf(file, "%f %f\n", lead, late);
      if (got == -1) break;
      if (got != 2 || lead != lead || late != late || lead < 0.0 ||
          (launch_lead_ps.size() > 0 && lead >= launch_lead_ps[$])) begin
        assert_fail($sformatf("the launch table %s is garbled at line %0d", launch_file, launch_lead_ps.size() + 1));
        $finish;
      end
      launch_lead_ps.push_back(lead);
      launch_late_ps.push_back(late);
    end
    $fclose(file);
    if (launch_lead_ps.size() < 2 || !(launch_period_ps > 0.0)) begin
      assert_fail($sformatf("the launch table %s needs two lines and its period", launch_file));
      $finish;
    end
  endtask

  // Lateness of the stop edge for fref to_edge_ps before the edge, interpolated and held past both ends.
  // A lateness over half the table's period is a launch on or near the following edge, which moves with
  // the period.
  function automatic real launch_late(real to_edge_ps, real period_ps);
    real late;
    integer i;
    if (launch_lead_ps.size() == 0) return 0.0;
    if (to_edge_ps >= launch_lead_ps[0]) late = launch_late_ps[0];
    else if (to_edge_ps <= launch_lead_ps[$]) late = launch_late_ps[$];
    else begin
      i = 1;
      while (launch_lead_ps[i] > to_edge_ps) i++;
      late = launch_late_ps[i] + (launch_late_ps[i - 1] - launch_late_ps[i]) * (to_edge_ps - launch_lead_ps[i]) /
                                 (launch_lead_ps[i - 1] - launch_lead_ps[i]);
    end
    return late > launch_period_ps / 2 ? late + period_ps - launch_period_ps : late;
  endfunction

  // A new uniform step, as when the supply moves
  task automatic set_step(real new_step_ps);
    step_ps = new_step_ps;
    if (edges_file == "") uniform_line();
    else for (int i = 0; i < STAGES; i++) threshold_ps[i] = offset_ps + i * step_ps;
  endtask

  // Every threshold scaled from the measured ones, as the supply moves the line
  task automatic scale_edges(real scale);
    for (int i = 0; i < STAGES; i++) threshold_ps[i] = measured_ps[i] * scale;
  endtask

  // Mean step over the line
  function automatic real mean_step_ps();
    return (threshold_ps[STAGES - 1] - threshold_ps[0]) / (STAGES - 1);
  endfunction

  // Stage i reads 1 when the stop edge, D after the start edge, reaches it first
  always @(posedge fref) begin
    real ph, period_ps, to_edge, d;
    integer i;

    period_ps = 1.0e12 / freq_hz;
    ph        = phase_at(phase_base, time_base, freq_hz, $realtime);
    to_edge   = ($floor(ph) + 1.0 - ph) * period_ps;

    if (span && zero)
      assert_fail("span and zero conversions asked at once");

    // A launch inside the aperture pushes the span's first edge out, and a normal conversion's stop edge
    // leaves as the launch table gives
    if (zero) begin
      d = line_ps;
      last_kind = 1;
    end else if (span) begin
      d = period_ps + line_ps + (to_edge < aperture_ps ? aperture_ps - to_edge : 0.0);
      last_kind = 2;
      if (freq_hz > 3.0e9 && threshold_ps[last_reading] < period_ps + line_ps)
        assert_fail($sformatf("range %.0f ps is shorter than the period %.0f ps", threshold_ps[last_reading],
                              period_ps + line_ps));
    end else begin
      d = to_edge + line_ps + launch_late(to_edge, period_ps);
      last_kind = 0;
    end
    last_delay_ps = d;

    for (int s = 0; s < STAGES; s++) begin
      if (stuck[s] >= 0) tdc_q[s] = stuck[s] == 1;
      else tdc_q[s] = d + (rms_ps > 0.0 ? rms_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0)
                      < threshold_ps[s];
    end

    if (bubbles) begin
      i = 2 + $urandom % (STAGES - 4);
      if (tdc_q[i-1] == tdc_q[i] && tdc_q[i] == tdc_q[i+1])
        tdc_q[i] = ~tdc_q[i];
    end
  end

endmodule
