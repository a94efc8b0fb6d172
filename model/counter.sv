// Real-number 5-bit ckv counter: its top bit as a clock
//
// The count is the oscillator phase's whole part modulo 32, delayed by the
// counter's clock-to-output time. Only the top bit is an event here, because
// the logic's reference-loss detector runs on it. The retimer model reads the
// count from the phase itself.
`timescale 1ps/1fs

module counter_model #(
  parameter real SETTLE_PS = 90.0
) (
  input  logic run,
  input  real  phase_base,
  input  real  time_base,
  input  real  freq_hz,
  output logic top
);

  import oscillator_state::*;

  real settle_ps;
  integer errors = 0;

  function automatic integer count_at(real t_ps);
    integer k;
    k = $rtoi($floor(phase_at(phase_base, time_base, freq_hz, t_ps - settle_ps))) % 32;
    return k < 0 ? k + 32 : k;
  endfunction

  // Wake at the next multiple of 16 cycles, or sooner where the oscillator's
  // phase or frequency moves, and recompute from there. The top bit never
  // steps back: where the phase jumps back over a multiple (the testbench's
  // gap return, or a noise kick), it holds until the phase is past that block
  // again, as a real divider would not glitch.
  initial begin
    real t, ph, target, wait_ps;
    integer block;
    settle_ps = SETTLE_PS;
    void'($value$plusargs("counter_settle_ps=%f", settle_ps));
    top = 1'b0;
    block = -1;
    wait (run);
    forever begin
      t  = $realtime - settle_ps;
      ph = phase_at(phase_base, time_base, freq_hz, t);
      if ($rtoi($floor(ph / 16.0)) > block) block = $rtoi($floor(ph / 16.0));
      top = block % 2 != 0;
      target  = (block + 1.0) * 16.0;
      wait_ps = (target - ph) / (freq_hz * 1.0e-12);
      if (freq_hz <= 0.0) begin
        errors++;
        $display("ASSERT counter_model at %0t: no oscillator frequency", $realtime);
        $finish;
      end
      fork
        #(wait_ps + 0.001);
        @(phase_base or time_base or freq_hz);
      join_any
      disable fork;
    end
  end

endmodule
