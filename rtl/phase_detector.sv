// Reference phase accumulator and phase error
//
// The oscillator phase at fref joins the count sample to the TDC fraction,
// taking r when the fraction lies between a quarter and three quarters of a
// cycle and f otherwise, so the chosen sample was always taken at least a
// quarter cycle from fref. The fraction is the edge position in half steps
// less the TDC zero, over the period. R_R advances by FCW each cycle and keeps
// its fraction at the lock point, the stage boundary nearest half a period
// after the zero. On realign only R_R's integer part moves, so that PHE lands
// within half a cycle. A lone sample that jumps by whole cycles from a PHE
// near zero is taken as a count sample caught in its flops' setup window, and
// only its fraction is passed on; a jump that is still there one sample later
// is real. In a cycle given to a period or zero conversion PHE holds.
module phase_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic               fresh,
  input  logic               realign,
  input  logic [5:0]         fcw,
  input  logic [6:0]         position,
  input  logic [4:0]         count_rise,
  input  logic [4:0]         count_fall,
  input  logic [11:0]        period,
  input  logic [11:0]        zero,
  output logic [15:0]        recip,
  output logic [5:0]         lock_stage,
  output logic [11:0]        frac,
  output logic signed [12:0] phe_raw,
  output logic signed [12:0] phe
);

  // Reciprocal of the period in whole half steps, 2^20 / P
  logic [15:0] recip_rom [128:32];

  for (genvar p = 32; p <= 128; p++) begin : g_rom
    assign recip_rom[p] = 16'((2**20 + p / 2) / p);
  end

  // Lock boundary: the even half step nearest to the zero plus half a period,
  // all in 1/16 half step. R_R's fraction is one less the fraction there,
  // because the phase at fref is the count less the fraction.
  logic [7:0]         period_whole;
  logic [12:0]        target;
  logic [12:0]        boundary;
  logic signed [13:0] lock_offset;
  logic [29:0]        lock_product;
  logic [7:0]         lock_point;
  logic [11:0]        zero_used;
  logic [4:0]         reference_int;

  assign period_whole = 8'((period + 12'd8) >> 4);
  assign target       = 13'(zero) + 13'(period >> 1);
  assign boundary     = ((target + 13'd16) >> 5) << 5;
  assign lock_offset  = 14'(boundary) - 14'(zero);
  assign lock_product = 30'(lock_offset) * 30'(recip_rom[period_whole]) + 30'd32768;

  // The tables change only when the estimate does, one cycle late
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      recip      <= recip_rom[128];
      lock_point <= 8'd128;
      lock_stage <= 6'd32;
      zero_used  <= '0;
    end else begin
      recip      <= recip_rom[period_whole];
      lock_point <= 8'(30'd256 - (lock_product >> 16));
      lock_stage <= 6'(boundary >> 5);
      zero_used  <= zero;
    end

  // Fraction from fref to the next rising edge, 8 fractional bits
  logic signed [12:0] from_zero;
  logic signed [29:0] frac_product;

  assign from_zero    = 13'({position, 4'd0}) - 13'(zero_used);
  assign frac_product = 30'(from_zero) * $signed({14'd0, recip}) + 30'sd32768;
  assign frac         = frac_product < 0 ? 12'd0 : 12'(frac_product >>> 16);

  // Oscillator phase
  logic [12:0] osc_phase;
  logic        use_rise;
  logic        late;

  assign use_rise = frac >= 12'd64 && frac <= 12'd192;
  assign late     = frac > 12'd192;

  always_comb begin
    if (use_rise)
      osc_phase = {count_rise, 8'd0} - 13'(frac);
    else
      osc_phase = {count_fall, 8'd0} + (late ? 13'd256 : 13'd0) - 13'(frac);
  end

  // Phase error, wrapped to [-16, 16) cycles
  logic [12:0] offset;
  logic [4:0]            whole_cycles;
  logic [4:0]            effective_int;

  assign phe_raw      = {reference_int, lock_point} - osc_phase;
  assign offset       = {5'd0, lock_point} - osc_phase;
  assign whole_cycles = 5'((offset + 13'd128) >> 8);
  assign effective_int = realign && fresh ? 5'd0 - whole_cycles : reference_int;

  // Count glitch guard
  logic signed [12:0] phe_aligned;
  logic signed [12:0] phe_fresh;
  logic signed [12:0] previous;
  logic signed [12:0] jump;
  logic signed [4:0]  jump_cycles;
  logic               near_zero;
  logic               glitch;
  logic               guarded;

  assign phe_aligned = {effective_int, lock_point} - osc_phase;
  assign jump        = phe_aligned - previous;
  assign jump_cycles = 5'((jump + 13'sd128) >>> 8);
  assign near_zero   = previous > -13'sd64 && previous < 13'sd64;
  assign glitch      = !(realign && fresh) && !guarded && near_zero && (jump >= 13'sd192 || jump <= -13'sd192);
  assign phe_fresh   = glitch ? phe_aligned - {jump_cycles, 8'd0} : phe_aligned;
  assign phe         = fresh ? phe_fresh : previous;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      guarded  <= 1'b1;
    end else if (fresh) begin
      previous <= phe_fresh;
      guarded  <= glitch;
    end

  // R_R runs on in conversion cycles
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      reference_int <= '0;
    else if (advance)
      reference_int <= effective_int + fcw[4:0];

endmodule
