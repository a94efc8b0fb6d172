// Reference phase accumulator and phase error
//
// The oscillator phase at fref joins the count sample to the TDC fraction,
// taking r when the fraction lies between a quarter and three quarters of a
// cycle and f otherwise, so the chosen sample was always taken at least a
// quarter cycle from fref. R_R advances by FCW each cycle and keeps its
// fraction at the lock point, halfway between two adjacent TDC codes near half
// a cycle. On realign only R_R's integer part moves, so that PHE lands within
// half a cycle. A lone sample that jumps by whole cycles from a PHE near zero
// is taken as a count sample caught in its flops' setup window, and only its
// fraction is passed on; a jump that is still there one sample later is real.
module phase_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic               realign,
  input  logic [5:0]         fcw,
  input  logic [6:0]         first_edge,
  input  logic [4:0]         count_rise,
  input  logic [4:0]         count_fall,
  input  logic [6:0]         period,
  output logic signed [12:0] phe_raw,
  output logic signed [12:0] phe
);

  // Reciprocal of the period and lock point per period code
  logic [14:0] recip_rom [64:16];
  logic [7:0]  lock_rom  [64:16];

  for (genvar p = 16; p <= 64; p++) begin : g_rom
    localparam int RECIP = (2**18 + p / 2) / p;
    assign recip_rom[p] = 15'(RECIP);
    assign lock_rom[p]  = 8'(((2 * (p / 2) + 1) * RECIP + 2**10) / 2**11);
  end

  logic [14:0] recip;
  logic [7:0]  lock_point;
  logic [4:0]  reference_int;

  // The tables change only when the period estimate does, one cycle late
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      recip      <= recip_rom[64];
      lock_point <= lock_rom[64];
    end else begin
      recip      <= recip_rom[period];
      lock_point <= lock_rom[period];
    end

  // Fraction from fref to the next rising edge, 8 fractional bits
  logic [21:0] frac_product;
  logic [11:0] frac;

  assign frac_product = first_edge * recip + 22'd512;
  assign frac         = frac_product[21:10];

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
  assign effective_int = realign ? 5'd0 - whole_cycles : reference_int;

  // Count glitch guard
  logic signed [12:0] phe_aligned;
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
  assign glitch      = !realign && !guarded && near_zero && (jump >= 13'sd192 || jump <= -13'sd192);
  assign phe         = glitch ? phe_aligned - {jump_cycles, 8'd0} : phe_aligned;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      guarded  <= 1'b1;
    end else if (advance) begin
      previous <= phe;
      guarded  <= glitch;
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      reference_int <= '0;
    else if (advance)
      reference_int <= effective_int + fcw[4:0];

endmodule
