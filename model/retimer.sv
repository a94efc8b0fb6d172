// Real-number retimer: count samples r and f and the retimed reference ckr
//
// Path A retimes fref on rising ckv edges and path B on falling ones, each
// taking the count as the retimer's equations give it. Inside the aperture
// around the deciding edge the outcome is a seeded coin toss, and path A then
// resolves one cycle later. ckr rises a whole number of ckv cycles after path A
// resolves and falls a fixed time after fref.
`timescale 1ps/1fs

module retimer_model #(
  parameter real    APERTURE_PS = 2.0,
  parameter integer CKR_CYCLES  = 3,
  parameter real    CKR_FALL_PS = 5500.0,
  parameter real    OUTPUT_PS   = 300.0
) (
  input  logic       fref,
  input  real        phase_base,
  input  real        time_base,
  input  real        freq_hz,
  output logic       ckr,
  output logic [4:0] r,
  output logic [4:0] f,
  output real        ckr_rise_ps
);

  import oscillator_state::*;

  real    aperture_ps, ckr_fall_ps;
  integer ckr_cycles;
  integer errors = 0;
  integer glitch_at = -1;
  integer edges = 0;

  initial begin
    aperture_ps = APERTURE_PS;
    ckr_cycles  = CKR_CYCLES;
    ckr_fall_ps = CKR_FALL_PS;
    void'($value$plusargs("retimer_aperture_ps=%f", aperture_ps));
    void'($value$plusargs("ckr_cycles=%d", ckr_cycles));
    void'($value$plusargs("ckr_fall_ps=%f", ckr_fall_ps));
    void'($value$plusargs("count_glitch_at=%d", glitch_at));
    ckr = 1'b0;
    r   = '0;
    f   = '0;
    if (ckr_cycles < 1) begin
      errors++;
      $display("ASSERT retimer_model: ckr must follow path A by at least one cycle");
    end
  end

  always @(posedge fref) begin
    real t_f, ph, period_ps, frac_true, tau_edge, t_resolve, t_ckr;
    integer k, count_k, count_rise, count_fall;

    t_f       = $realtime;
    ph        = phase_at(phase_base, time_base, freq_hz, t_f);
    k         = $rtoi($floor(ph));
    period_ps = 1.0e12 / freq_hz;
    frac_true = (k + 1) - ph;
    tau_edge  = frac_true * period_ps;
    count_k   = k % 32;
    if (count_k < 0) count_k += 32;

    // Path A resolves on the next rising edge, one later inside the aperture
    if (tau_edge < aperture_ps && ($urandom % 2)) begin
      count_rise = (count_k + 2) % 32;
      t_resolve  = t_f + tau_edge + period_ps;
    end else begin
      count_rise = (count_k + 1) % 32;
      t_resolve  = t_f + tau_edge;
    end

    // Path B resolves on the first falling edge after fref
    if (magnitude(frac_true - 0.5) * period_ps < aperture_ps)
      count_fall = ($urandom % 2) ? count_k : (count_k + 1) % 32;
    else
      count_fall = frac_true > 0.5 ? count_k : (count_k + 1) % 32;

    t_ckr = t_resolve + ckr_cycles * period_ps;
    if (t_ckr >= t_f + ckr_fall_ps) begin
      errors++;
      $display("ASSERT retimer_model at %0t: ckr would rise after its fall", $realtime);
    end

    // Count flops caught in their setup window at one edge: bit 4 of both samples wrong
    edges++;
    if (edges == glitch_at) begin
      count_rise = count_rise ^ 16;
      count_fall = count_fall ^ 16;
    end

    #(OUTPUT_PS);
    r = 5'(count_rise);
    f = 5'(count_fall);

    #(t_ckr - $realtime);
    ckr_rise_ps = t_ckr - t_f;
    ckr = 1'b1;

    #(t_f + ckr_fall_ps - $realtime);
    ckr = 1'b0;
  end

endmodule
