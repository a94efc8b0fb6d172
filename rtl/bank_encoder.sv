// Bank drivers, tracking modulator and tracking overflow
//
// Codes are thermometer-coded into registered unit controls, so a bank sees
// one clean edge per change. A first-order modulator at the reference rate
// turns the five fractional bits of the tracking word into the extra unit.
// The first tracking sample still takes the acquisition word, which holds the
// hand-over code. In tracking, an integrator beyond 26 LSB either way moves
// the acquisition bank one unit and the filter gives back the same step in the
// same cycle. The limit must stay above half a unit in tracking LSB (a unit is
// 45 LSB at typical and 48 at slow), or a carry lands past the opposite limit and
// carries straight back.
// Ports are at bank polarity: 1 puts a unit at its large capacitance.
module bank_encoder #(
  parameter int CARRY_LIMIT = 26
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic [6:0]         pvt_code,
  input  logic               track,
  input  logic [7:0]         acq_word,
  input  logic [11:0]        trk_word,
  input  logic signed [25:0] trk_integ,
  input  logic               show_preset,
  input  logic [6:0]         preset_pvt,
  input  logic [6:0]         preset_acq,
  input  logic [6:0]         preset_trk,
  // Overrides: enable in the top bit, then the code
  input  logic [7:0]         pvt_override,
  input  logic [8:0]         acq_override,
  input  logic [7:0]         trk_override,
  // Codes of the DCO gain estimate, which runs in the PVT gear
  input  logic               estimating,
  input  logic [7:0]         estimate_acq,
  input  logic [6:0]         estimate_trk,
  output logic               carry_up,
  output logic               carry_down,
  output logic               acq_at_end,
  output logic [7:0]         acq_code,
  output logic [6:0]         pvt_c,
  output logic [127:0]       acq_c,
  output logic [63:0]        trk_c,
  output logic               trk_d
);

  localparam int ACQ_UNITS = 128;
  localparam int TRK_UNITS = 64;
  localparam int ACQ_MID   = 64;
  localparam int TRK_MID   = 32;
  localparam logic signed [25:0] LIMIT = 26'(CARRY_LIMIT * 2**16);

  function automatic logic [127:0] acq_large(logic [7:0] code);
    for (int i = 0; i < ACQ_UNITS; i++)
      acq_large[i] = i >= code;
  endfunction

  function automatic logic [63:0] trk_large(logic [6:0] code);
    for (int i = 0; i < TRK_UNITS; i++)
      trk_large[i] = i >= code;
  endfunction

  logic [7:0]  acq_next;
  logic        track_q;
  logic [4:0]  dither_acc;
  logic [5:0]  dither_sum;
  logic [6:0]  pvt_large_q;
  logic [127:0] acq_large_q;
  logic [63:0] trk_large_q;
  logic        dither_large_q;

  // Out of range: the integrator asks for a carry that the acquisition bank cannot give
  assign acq_at_end = track_q && (trk_integ > LIMIT && acq_code == 8'(ACQ_UNITS) ||
                                           trk_integ < -LIMIT && acq_code == 8'd0);

  // Tracking overflow, only once the integrator holds a tracking value
  assign carry_up   = track && track_q && trk_integ > LIMIT && acq_code < 8'(ACQ_UNITS);
  assign carry_down = track && track_q && trk_integ < -LIMIT && acq_code > 8'd0;

  always_comb begin
    if (estimating)
      acq_next = estimate_acq;
    else if (!track || !track_q)
      acq_next = acq_word;
    else if (carry_up)
      acq_next = acq_code + 8'd1;
    else if (carry_down)
      acq_next = acq_code - 8'd1;
    else
      acq_next = acq_code;
  end

  // First-order modulator
  assign dither_sum = {1'b0, dither_acc} + {1'b0, trk_word[4:0]};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acq_code       <= 8'(ACQ_MID);
      track_q        <= 1'b0;
      dither_acc     <= '0;
      pvt_large_q    <= ~7'(64);
      acq_large_q    <= acq_large(8'(ACQ_MID));
      trk_large_q    <= trk_large(7'(TRK_MID));
      dither_large_q <= 1'b1;
    end else if (advance) begin
      acq_code       <= acq_next;
      track_q        <= track;
      dither_acc     <= track ? dither_sum[4:0] : 5'd0;
      pvt_large_q    <= pvt_override[7] ? ~pvt_override[6:0] : ~pvt_code;
      acq_large_q    <= acq_large(acq_override[8] ? acq_override[7:0] : acq_next);
      trk_large_q    <= trk_large(trk_override[7] ? trk_override[6:0] : estimating ? estimate_trk : trk_word[11:5]);
      dither_large_q <= ~(track & dither_sum[5] & !trk_override[7]);
    end

  // Preset codes reach the banks straight from the inputs until the loop starts
  assign pvt_c = show_preset ? ~preset_pvt : pvt_large_q;
  assign acq_c = show_preset ? acq_large({1'b0, preset_acq}) : acq_large_q;
  assign trk_c = show_preset ? trk_large(preset_trk) : trk_large_q;
  assign trk_d = dither_large_q;

endmodule
