// Counter model: time of each change of its top bit while the oscillator's frequency and phase move
`timescale 1ps/1fs

module tb_counter;

  import oscillator_state::*;

  logic run = 1'b0;
  logic top;
  real  phase_base = 0.0, time_base = 0.0, freq_hz = 3.2e9;

  counter_model #(.SETTLE_PS(0.0)) counter (.*);

  always @(top) $display("TOP %0d %.3f", top, $realtime);

  initial begin
    #1 run = 1'b1;

    // 10% faster after 7 ns, then half a cycle ahead at 20 ns, nine cycles at 30 ns and half a cycle back
    // at 34.4 ns, just after the top bit rose
    #6999;
    phase_base = phase_at(phase_base, time_base, freq_hz, $realtime);
    time_base  = $realtime;
    freq_hz    = 3.52e9;
    #13000;
    phase_base = phase_at(phase_base, time_base, freq_hz, $realtime) + 0.5;
    time_base  = $realtime;
    #10000;
    phase_base = phase_at(phase_base, time_base, freq_hz, $realtime) + 9.0;
    time_base  = $realtime;
    #4400;
    phase_base = phase_at(phase_base, time_base, freq_hz, $realtime) - 0.5;
    time_base  = $realtime;
    #5600;
    $finish;
  end

endmodule
