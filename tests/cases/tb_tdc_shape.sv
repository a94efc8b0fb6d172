// TDC model alone at 3.2 GHz, read at eight fref edges
`timescale 1ps/1fs

module tb_tdc_shape;

  logic        fref = 1'b0;
  logic [63:0] q;
  real         phase_base = 0.0, time_base = 0.0, freq_hz = 3.2e9;

  tdc_model tdc (
    .fref       (fref),
    .bubbles    (1'b0),
    .phase_base (phase_base),
    .time_base  (time_base),
    .freq_hz    (freq_hz),
    .tdc_q      (q)
  );

  initial begin
    for (int n = 1; n <= 8; n++) begin
      #(n * 10037.0 - $realtime);
      fref = 1'b1;
      #1;
      $display("BITS %0d %b", n, q);
      #100 fref = 1'b0;
    end
    $display("ERRORS %0d", tdc.errors);
    $finish;
  end

endmodule
