// Real-number vernier TDC: stage i reads the ckv level at its own delay after fref
//
// The delays are an offset plus a uniform step, or the measured code edges
// read from a file (one delay in ps per stage, rising). A bubble case flips one
// stage inside a run of equal ones, as a late arbiter would.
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
  string  edges_file;
  real    delay_ps [64];
  real    measured_ps [64];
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

    for (int i = 0; i < 64; i++) measured_ps[i] = delay_ps[i];
    // A measured line can read a ckv edge that comes a little before fref
    if (delay_ps[0] < -50.0) assert_fail($sformatf("stage 0 reads %.1f ps before fref", -delay_ps[0]));
    // A measured line may hold a code that is not positive, which reads as a bubble
    for (int i = 1; i < 64; i++)
      if (delay_ps[i] <= delay_ps[i - 1]) begin
        if (measured) $display("NOTE tdc_model: code %0d is %.2f ps", i, delay_ps[i] - delay_ps[i - 1]);
        else assert_fail($sformatf("code %0d is not positive (%.2f ps)", i, delay_ps[i] - delay_ps[i - 1]));
      end
  end

  // A new uniform step, as when the supply moves
  task automatic set_step(real new_step_ps);
    step_ps = new_step_ps;
    for (int i = 0; i < 64; i++) delay_ps[i] = offset_ps + i * step_ps;
  endtask

  // Every delay scaled from the measured ones, as the supply moves the line
  task automatic scale_edges(real scale);
    for (int i = 0; i < 64; i++) delay_ps[i] = measured_ps[i] * scale;
  endtask

  // Width of the code that ends at stage i, for the testbench's lock window
  function automatic real code_ps(integer i);
    return i <= 0 ? delay_ps[0] : delay_ps[i] - delay_ps[i - 1];
  endfunction

  always @(posedge fref) begin
    real p;
    integer i;

    if (delay_ps[63] < 1.0e12 / freq_hz)
      assert_fail($sformatf("range %.0f ps is shorter than the period %.0f ps", delay_ps[63], 1.0e12 / freq_hz));

    for (int s = 0; s < 64; s++) begin
      p = phase_at(phase_base, time_base, freq_hz, $realtime + delay_ps[s]
                   + (rms_ps > 0.0 ? rms_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0));
      tdc_q[s] = (p - $floor(p)) < 0.5;
    end

    if (bubbles) begin
      i = 2 + $urandom % 60;
      if (tdc_q[i-1] == tdc_q[i] && tdc_q[i] == tdc_q[i+1])
        tdc_q[i] = ~tdc_q[i];
    end
  end

endmodule
