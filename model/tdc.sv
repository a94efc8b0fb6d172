// Real-number vernier TDC: stage i reads the ckv level at its own delay after fref
//
// The delays are an offset plus a uniform step, or the measured code edges
// read from a file (one delay in ps per stage, rising). A shape file gives each
// stage's high-time skew and whether it is stuck. A bubble case flips one stage
// inside a run of equal ones, as a late arbiter would.
`timescale 1ps/1fs

module tdc_model #(
  parameter real   OFFSET_PS = 12.0,
  parameter real   STEP_PS   = 8.0,
  parameter string EDGES     = ""
) (
  input  logic        fref,
  input  logic        bubbles,
  input  real         phase_base,
  input  real         time_base,
  input  real         freq_hz,
  output logic [63:0] tdc_q
);

  import oscillator_state::*;

  real    offset_ps, step_ps;
  string  edges_file, shape_file;
  real    delay_ps [64];
  real    measured_ps [64];
  real    skew_ps [64];
  real    measured_skew_ps [64];
  integer stuck [64];
  integer last_reading;
  real    rms_ps;
  integer noise_seed;
  integer measured;
  integer errors = 0;

  task automatic assert_fail(string why);
    errors++;
    $display("ASSERT tdc_model at %0t: %s", $realtime, why);
  endtask

  initial begin
    integer file, got;
    offset_ps  = OFFSET_PS;
    step_ps    = STEP_PS;
    edges_file = EDGES;
    void'($value$plusargs("tdc_offset_ps=%f", offset_ps));
    void'($value$plusargs("tdc_step_ps=%f", step_ps));
    void'($value$plusargs("tdc_edges=%s", edges_file));
    rms_ps     = 0.0;
    measured   = 0;
    void'($value$plusargs("tdc_measured=%d", measured));
    noise_seed = 2;
    void'($value$plusargs("tdc_rms_ps=%f", rms_ps));
    void'($value$plusargs("tdc_noise_seed=%d", noise_seed));
    shape_file = "";
    void'($value$plusargs("tdc_shape=%s", shape_file));
    tdc_q = '0;

    if (edges_file != "") begin
      file = $fopen(edges_file, "r");
      if (file == 0) begin
        assert_fail($sformatf("cannot open the code edges %s", edges_file));
        $finish;
      end
      for (int i = 0; i < 64; i++) begin
        got = $fscanf(file, "%f", delay_ps[i]);
        if (got != 1) begin
          assert_fail($sformatf("the code edges %s end at stage %0d", edges_file, i));
          $finish;
        end
      end
      $fclose(file);
    end else begin
      for (int i = 0; i < 64; i++) delay_ps[i] = offset_ps + i * step_ps;
    end

    for (int i = 0; i < 64; i++) begin
      skew_ps[i] = 0.0;
      stuck[i]   = -1;
    end
    if (shape_file != "") read_shape();
    last_reading = 63;
    while (last_reading > 0 && stuck[last_reading] >= 0) last_reading--;

    for (int i = 0; i < 64; i++) begin
      measured_ps[i]      = delay_ps[i];
      measured_skew_ps[i] = skew_ps[i];
    end
    // A measured line can read a ckv edge that comes a little before fref
    if (delay_ps[0] < -50.0) assert_fail($sformatf("stage 0 reads %.1f ps before fref", -delay_ps[0]));
    // A measured line may hold a code that is not positive, which reads as a bubble
    for (int i = 1; i < 64; i++)
      if (delay_ps[i] <= delay_ps[i - 1]) begin
        if (measured) $display("NOTE tdc_model: code %0d is %.2f ps", i, delay_ps[i] - delay_ps[i - 1]);
        else assert_fail($sformatf("code %0d is not positive (%.2f ps)", i, delay_ps[i] - delay_ps[i - 1]));
      end
  end

  // Shape lines are "skew_ps level", level -1 for a stage that reads and 0 or 1
  // for one stuck at that level
  task automatic read_shape();
    integer file, got, level;
    real skew;
    file = $fopen(shape_file, "r");
    if (file == 0) begin
      assert_fail($sformatf("cannot open the line shape %s", shape_file));
      $finish;
    end
    for (int i = 0; i < 64; i++) begin
      got = $fscanf(file, "%f %d\n", skew, level);
      if (got != 2 || level < -1 || level > 1 || skew != skew || skew >= 250.0 || skew <= -250.0) begin
        assert_fail($sformatf("the line shape %s is garbled at stage %0d", shape_file, i));
        $finish;
      end
      skew_ps[i] = skew;
      stuck[i]   = level;
    end
    $fclose(file);
    if (stuck[0] >= 0) begin
      assert_fail($sformatf("the line shape %s has stage 0 stuck", shape_file));
      $finish;
    end
  endtask

  // A new uniform step, as when the supply moves
  task automatic set_step(real new_step_ps);
    step_ps = new_step_ps;
    for (int i = 0; i < 64; i++) delay_ps[i] = offset_ps + i * step_ps;
  endtask

  // Every delay scaled from the measured ones, as the supply moves the line
  task automatic scale_edges(real scale);
    for (int i = 0; i < 64; i++) begin
      delay_ps[i] = measured_ps[i] * scale;
      skew_ps[i]  = measured_skew_ps[i] * scale;
    end
  endtask

  // Width of the code that ends at stage i, for the testbench's lock window
  function automatic real code_ps(integer i);
    return i <= 0 ? delay_ps[0] : delay_ps[i] - delay_ps[i - 1];
  endfunction

  always @(posedge fref) begin
    real p;
    integer i;

    if (delay_ps[last_reading] < 1.0e12 / freq_hz)
      assert_fail($sformatf("range %.0f ps is shorter than the period %.0f ps", delay_ps[last_reading],
                            1.0e12 / freq_hz));

    // A stage reads ckv high for half a period plus its skew after each rising edge
    for (int s = 0; s < 64; s++) begin
      p = phase_at(phase_base, time_base, freq_hz, $realtime + delay_ps[s]
                   + (rms_ps > 0.0 ? rms_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0));
      if (stuck[s] >= 0) tdc_q[s] = stuck[s] == 1;
      else tdc_q[s] = (p - $floor(p)) < 0.5 + skew_ps[s] * freq_hz * 1.0e-12;
    end

    if (bubbles) begin
      i = 2 + $urandom % 60;
      if (tdc_q[i-1] == tdc_q[i] && tdc_q[i] == tdc_q[i+1])
        tdc_q[i] = ~tdc_q[i];
    end
  end

endmodule
