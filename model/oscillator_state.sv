// Oscillator phase shared by the real-number models
package oscillator_state;

  // Phase in cycles at time t_ps, from the last point where the frequency changed
  function real phase_at(real base, real time_base, real freq_hz, real t_ps);
    return base + freq_hz * 1.0e-12 * (t_ps - time_base);
  endfunction

  function real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

endpackage
