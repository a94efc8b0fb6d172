// Real-number LC DCO: the tank capacitance follows the port-level bank bits
//
// Each unit adds its capacitance at its large setting, and the phase is
// integrated piecewise between code changes. The unit sizes come from the
// bank gains at the mid code, or the PVT bank from a map of measured
// frequencies, one per code, taken with the fine banks at mid (a line of the
// map that starts with # is a comment). Every parameter can be replaced at
// run time by the plusarg of the same name in lower case with the dco_
// prefix (+dco_trk_hz=58e3). +dco_scale moves every frequency, the tank's
// reach with them, by one factor, as the coil's inductance would.
`timescale 1ps/1fs

module dco_model #(
  parameter real   FMID_HZ       = 3.12e9,
  parameter real   PVT_HZ        = 4.0e6,
  parameter real   ACQ_HZ        = 2.4e6,
  parameter real   TRK_HZ        = 60.0e3,
  parameter real   L_HENRY       = 1.0e-9,
  parameter real   BANK_DELAY_PS = 150.0,
  parameter real   FMIN_HZ       = 2.6e9,
  parameter real   FMAX_HZ       = 3.8e9,
  parameter string PVT_MAP       = ""
) (
  input  logic [6:0]  pvt_c,
  input  logic [127:0] acq_c,
  input  logic [63:0] trk_c,
  input  logic        trk_d,
  input  logic        check,
  input  real         drift_hz,
  output real         phase_base,
  output real         time_base,
  output real         freq_hz
);

  import oscillator_state::*;

  localparam real PI = 3.14159265358979;

  real   fmid_hz, pvt_hz, acq_hz, trk_hz, l_henry, bank_delay_ps, scale;
  string pvt_map;
  real   c_pvt [128];
  real   c_acq_unit, c_trk_unit;
  integer errors = 0;

  // Device noise, off unless +dco_noise_dbc_hz gives L(1 MHz) in the 1/f^2
  // region. The phase then takes a seeded kick every noise step: a random walk
  // for the white frequency noise, and five first-order sections with poles a
  // decade apart from 1 kHz for the flicker below +dco_flicker_hz. The flicker
  // is held as a frequency offset over each step rather than kicked into the
  // phase, so the step can be a whole reference cycle. Kicking the flicker
  // into the phase every 10 ns would add its own sawtooth above 10 MHz.
  real    noise_dbc_hz, flicker_hz, noise_step_ps;
  integer noise_seed;
  logic   noise_on = 1'b0;
  real    flicker_state [5];
  real    flicker_now = 0.0;

  // PVT bits are a few percent off their binary weights
  real pvt_weight [7] = '{1.00, 1.03, 0.97, 1.02, 0.98, 1.04, 0.97};

  function real tank_hz(real c);
    return 1.0 / (2.0 * PI * $sqrt(l_henry * c));
  endfunction

  function automatic real tank_c(real hz);
    return 1.0 / (l_henry * (2.0 * PI * hz) ** 2);
  endfunction

  // Frequency at given codes (0 to 127, 0 to 128, 0 to 64, and the dither unit on)
  function real hz_at(integer pvt, integer acq, integer trk, integer dither);
    return tank_hz(c_pvt[pvt] + c_acq_unit * (128 - acq) + c_trk_unit * (65 - trk - dither));
  endfunction

  function integer units_small(logic [127:0] bits, integer width);
    return width - $countones(width == 128 ? bits : {64'd0, bits[63:0]});
  endfunction

  function real bank_hz();
    return hz_at(7'(~pvt_c), units_small(acq_c, 128), units_small({64'd0, trk_c}, 64), !trk_d) + drift_hz
           + flicker_now;
  endfunction

  // Tracking and acquisition gains where the banks stand now, Hz per unit
  function automatic real trk_gain_hz();
    return (hz_at(7'(~pvt_c), units_small(acq_c, 128), 33, 0)
          - hz_at(7'(~pvt_c), units_small(acq_c, 128), 31, 0)) / 2.0;
  endfunction

  function automatic real acq_gain_hz();
    return (hz_at(7'(~pvt_c), 65, 32, 0) - hz_at(7'(~pvt_c), 63, 32, 0)) / 2.0;
  endfunction

  // Thermometer code at bank polarity: units below the code small, the rest
  // large, so the small units read as ones from bit 0 up with no gap
  function logic thermometer(logic [127:0] bits, integer width);
    logic [127:0] units;
    units = width == 128 ? ~bits : {64'd0, ~bits[63:0]};
    return (units & (units + 128'd1)) === 128'd0;
  endfunction

  // $isunknown of this concatenation reads 1 in Icarus 13 even when every bit is known
  function logic unknown_controls();
    return (^{pvt_c, acq_c, trk_c, trk_d}) === 1'bx;
  endfunction

  task automatic assert_fail(string why);
    errors++;
    $display("ASSERT dco_model at %0t: %s", $realtime, why);
  endtask

  task set_freq(real t_ps, real hz);
    phase_base = phase_at(phase_base, time_base, freq_hz, t_ps);
    time_base  = t_ps;
    freq_hz    = hz;
  endtask

  // Unit sizes
  initial begin
    real c_mid, c_bank, f;
    integer map, got;
    string line;

    fmid_hz       = FMID_HZ;
    pvt_hz        = PVT_HZ;
    acq_hz        = ACQ_HZ;
    trk_hz        = TRK_HZ;
    l_henry       = L_HENRY;
    bank_delay_ps = BANK_DELAY_PS;
    pvt_map       = PVT_MAP;
    void'($value$plusargs("dco_fmid_hz=%f", fmid_hz));
    void'($value$plusargs("dco_pvt_hz=%f", pvt_hz));
    void'($value$plusargs("dco_acq_hz=%f", acq_hz));
    void'($value$plusargs("dco_trk_hz=%f", trk_hz));
    void'($value$plusargs("dco_bank_delay_ps=%f", bank_delay_ps));
    void'($value$plusargs("dco_pvt_map=%s", pvt_map));
    scale         = 1.0;
    void'($value$plusargs("dco_scale=%f", scale));
    if (scale < 0.5 || scale > 2.0) begin
      assert_fail($sformatf("frequency scale %.4f outside 0.5 to 2", scale));
      $finish;
    end
    flicker_hz    = 0.0;
    noise_step_ps = 10000.0;
    noise_seed    = 1;
    noise_on      = $value$plusargs("dco_noise_dbc_hz=%f", noise_dbc_hz);
    void'($value$plusargs("dco_flicker_hz=%f", flicker_hz));
    void'($value$plusargs("dco_noise_step_ps=%f", noise_step_ps));
    void'($value$plusargs("dco_noise_seed=%d", noise_seed));

    c_mid      = tank_c(fmid_hz);
    c_acq_unit = 2.0 * c_mid * acq_hz / fmid_hz;
    c_trk_unit = 2.0 * c_mid * trk_hz / fmid_hz;
    c_bank     = c_acq_unit * 64 + c_trk_unit * 33;

    if (pvt_map != "") begin
      map = $fopen(pvt_map, "r");
      if (map == 0) begin
        assert_fail($sformatf("cannot open the PVT map %s", pvt_map));
        $finish;
      end
      for (int code = 0; code < 128; code++) begin
        got = 0;
        while (got == 0 && $fgets(line, map) != 0)
          if (line.len() > 0 && line[0] != "#" && line[0] != "\n")
            got = $sscanf(line, "%f", f) == 1 ? 1 : -1;
        if (got != 1) begin
          assert_fail($sformatf("the PVT map %s ends or has no number at code %0d", pvt_map, code));
          $finish;
        end
        c_pvt[code] = tank_c(f) - c_bank;
      end
      $fclose(map);
    end else begin
      for (int code = 0; code < 128; code++) begin
        c_pvt[code] = c_mid - c_bank;
        for (int b = 0; b < 7; b++)
          c_pvt[code] += 2.0 * c_mid * pvt_hz / fmid_hz * pvt_weight[b] * (2.0 ** b)
                         * ((((~code) >> b) & 1) - ((~64 >> b) & 1));
      end
    end

    // The capacitances stay and the coil moves every frequency by the scale
    l_henry = l_henry / (scale * scale);

    for (int code = 0; code < 128; code++)
      if (hz_at(code, 64, 32, 0) < FMIN_HZ * scale || hz_at(code, 64, 32, 0) > FMAX_HZ * scale)
        assert_fail($sformatf("PVT code %0d at %.1f MHz is outside the tank's reach", code, hz_at(code, 64, 32, 0) / 1.0e6));

    phase_base = 0.25;
    time_base  = 0.0;
    freq_hz    = fmid_hz * scale;
  end

  // Banks move one driver delay after their controls
  always @(pvt_c or acq_c or trk_c or trk_d) begin
    #(bank_delay_ps);
    if (check) begin
      if (unknown_controls()) assert_fail($sformatf("unknown bank control %b %h %h %b", pvt_c, acq_c, trk_c, trk_d));
      if (!thermometer(acq_c, 128)) assert_fail($sformatf("acquisition controls %h are no thermometer code", acq_c));
      if (!thermometer({64'd0, trk_c}, 64)) assert_fail($sformatf("tracking controls %h are no thermometer code", trk_c));
    end
    if (!unknown_controls())
      set_freq($realtime, bank_hz());
  end

  always @(drift_hz)
    if (!unknown_controls())
      set_freq($realtime, bank_hz());

  // Standard normal draw from the noise seed, at a millionth of a sigma
  function real normal();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // Each flicker section holds the same variance, which makes the sum of
  // their Lorentzians about 0.682 A fc / f for white FM density A.
  initial begin
    real step_s, white_cycles, density, section_sigma, kick, previous, decay [5];
    #1;
    if (noise_on) begin
      if (noise_step_ps <= 0.0 || flicker_hz < 0.0)
        assert_fail("noise step or flicker corner out of range");
      step_s        = noise_step_ps * 1.0e-12;
      white_cycles  = $sqrt((10.0 ** (noise_dbc_hz / 10.0)) * step_s) * 1.0e6;
      density       = 2.0 * (10.0 ** (noise_dbc_hz / 10.0)) * 1.0e12;
      section_sigma = $sqrt(PI * density * flicker_hz / (2.0 * 0.682));
      for (int k = 0; k < 5; k++) begin
        decay[k] = $exp(-2.0 * PI * (1.0e3 * 10.0 ** k) * step_s);
        flicker_state[k] = section_sigma * normal();
      end
      forever begin
        #(noise_step_ps);
        kick = white_cycles * normal();
        phase_base = phase_at(phase_base, time_base, freq_hz, $realtime) + kick;
        time_base  = $realtime;
        previous    = flicker_now;
        flicker_now = 0.0;
        for (int k = 0; k < 5; k++) begin
          flicker_state[k] = decay[k] * flicker_state[k] + $sqrt(1.0 - decay[k] ** 2) * section_sigma * normal();
          flicker_now += flicker_state[k];
        end

        // Only the flicker's own change, so that a bank move still inside its driver delay stays pending
        freq_hz = freq_hz + flicker_now - previous;
      end
    end
  end

  always @(freq_hz)
    if (check && (freq_hz < FMIN_HZ * scale || freq_hz > FMAX_HZ * scale))
      assert_fail($sformatf("frequency %.1f MHz outside the tank's reach", freq_hz / 1.0e6));

endmodule
