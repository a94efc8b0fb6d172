// DCO model at fixed codes: time error against the noiseless phase, eight samples a reference cycle
`timescale 1ps/1fs

module tb_dco_noise;

  import oscillator_state::*;

  logic [6:0]   pvt_c = ~7'd64;
  logic [127:0] acq_c = {{64{1'b1}}, 64'd0};
  logic [63:0]  trk_c = {{32{1'b1}}, 32'd0};
  logic         trk_d = 1'b1;
  logic         check = 1'b1;
  real          drift_hz = 0.0;
  real          phase_base, time_base, freq_hz;
  integer       samples = 32768;
  integer       file;
  string        out = "dco_noise.txt";

  dco_model dco (.*);

  initial begin
    real start_hz, start_phase;
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("out=%s", out));
    file = $fopen(out, "w");
    #5000;
    start_hz    = freq_hz;
    start_phase = phase_at(phase_base, time_base, freq_hz, $realtime);
    for (int n = 1; n <= samples; n++) begin
      #1250;
      $fwrite(file, "%.6f\n", (phase_at(phase_base, time_base, freq_hz, $realtime) - start_phase
                               - start_hz * 1.0e-12 * n * 1250.0) * 1.0e12 / start_hz);
    end
    $fclose(file);
    $display("DONE errors %0d", dco.errors);
    $finish;
  end

endmodule
