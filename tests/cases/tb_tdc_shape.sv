// TDC model alone at 3.2 GHz, read at nine fref edges: normal, span and zero conversions in turn
`timescale 1ps/1fs

module tb_tdc_shape;

  logic        fref = 1'b0;
  logic        span = 1'b0;
  logic        zero = 1'b0;
  logic [55:0] q;
  real         phase_base = 0.0, time_base = 0.0, freq_hz = 3.2e9;
  real         first_ps = 10037.0;

  tdc_model tdc (
    .fref       (fref),
    .bubbles    (1'b0),
    .span       (span),
    .zero       (zero),
    .phase_base (phase_base),
    .time_base  (time_base),
    .freq_hz    (freq_hz),
    .tdc_q      (q)
  );

  initial begin
    void'($value$plusargs("first_ps=%f", first_ps));
    for (int n = 1; n <= 9; n++) begin
      span = n % 3 == 2;
      zero = n % 3 == 0;
      #(first_ps + (n - 1) * 10037.0 - $realtime);
      fref = 1'b1;
      #1;
      $display("BITS %0d %b", n, q);
      #100 fref = 1'b0;
    end
    $display("ERRORS %0d", tdc.errors);
    $finish;
  end

endmodule
