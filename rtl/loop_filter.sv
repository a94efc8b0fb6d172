// PI loop filter with one gear per tuning mode
//
// The output is alpha * PHE plus an integrator that takes rho * PHE each
// cycle, in LSB of the bank that the current mode tunes. When the tracking
// bank takes over from the acquisition bank, the acquisition bank is frozen at
// its integrator's level without the proportional term, and the tracking
// integrator starts from the rounding residue in tracking LSB. On any other
// change of bank the integrator starts at minus the proportional term, so the
// new bank starts at its mid code (or at the preset level) and the old one is
// frozen where it stood. At a gear shift on the same bank the integrator takes the
// change of the proportional term, so the output does not step. A preset start
// has no running loop to keep still, so its integrator takes the preset level
// alone and the first sample already pulls the phase. Its tracking code holds
// the tracking bank through the short acquisition and joins the tracking
// integrator at the hand-over.
module loop_filter #(
  // Nominal gains: alpha in sixteenths and rho in 256ths of an LSB per cycle of PHE
  parameter int ALPHA_ACQ    = 73,
  parameter int RHO_ACQ      = 25,
  parameter int ALPHA_TRACK1 = 4026,
  parameter int RHO_TRACK1   = 1946,
  parameter int ALPHA_TRACK2 = 2174,
  parameter int RHO_TRACK2   = 567
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic [1:0]         gear,
  input  logic signed [7:0]  start_level,
  input  logic               preset_start,
  input  logic [6:0]         preset_trk,
  input  logic               carry_up,
  input  logic               carry_down,
  input  logic signed [12:0] phe,
  // Scale of each nominal gain, 8 fractional bits: acquisition, tracking gear 1
  // and gear 2, alpha first
  input  logic [5:0][11:0]   scales,
  // Tracking LSB per acquisition unit, 16 fractional bits
  input  logic [23:0]        acq_unit_in_trk,
  output logic signed [25:0] integ,
  output logic [7:0]         acq_word,
  output logic [11:0]        trk_word
);

  // Gear codes, also the mode code on the debug outputs
  localparam logic [1:0] GEAR_PVT    = 2'd0;
  localparam logic [1:0] GEAR_ACQ    = 2'd1;
  localparam logic [1:0] GEAR_TRACK1 = 2'd2;
  localparam logic [1:0] GEAR_TRACK2 = 2'd3;

  localparam int ACQ_UNITS = 128;
  localparam int TRK_UNITS = 64;
  localparam int ACQ_MID   = 64;
  localparam int TRK_MID   = 32;
  localparam int ONE = 2**16;
  localparam logic signed [25:0] ACQ_LIMIT = 26'(80 * ONE);
  localparam logic signed [25:0] TRK_LIMIT = 26'(64 * ONE);
  localparam int TRK_MAX = TRK_UNITS * 32 + 31;

  logic [1:0] gear_q;
  logic signed [7:0] trk_base_q;
  logic signed [7:0] trk_base;
  logic              preset_acquire_q;
  logic              preset_acquire;

  function automatic logic signed [16:0] scaled(int nominal, logic [11:0] scale);
    logic [27:0] product;
    product = (28'(nominal) * 28'(scale) + 28'd128) >> 8;
    return product > 28'hffff ? 17'hffff : 17'(product);
  endfunction

  function automatic logic signed [16:0] alpha_of(logic [1:0] g);
    case (g)
      GEAR_ACQ:    return scaled(ALPHA_ACQ, scales[0]);
      GEAR_TRACK1: return scaled(ALPHA_TRACK1, scales[2]);
      GEAR_TRACK2: return scaled(ALPHA_TRACK2, scales[4]);
      default:     return 17'd0;
    endcase
  endfunction

  function automatic logic signed [16:0] rho_of(logic [1:0] g);
    case (g)
      GEAR_ACQ:    return scaled(RHO_ACQ, scales[1]);
      GEAR_TRACK1: return scaled(RHO_TRACK1, scales[3]);
      GEAR_TRACK2: return scaled(RHO_TRACK2, scales[5]);
      default:     return 17'd0;
    endcase
  endfunction

  // Change of bank or gear
  logic on_track_bank;
  logic was_track_bank;
  logic bank_start;
  logic gear_shift;

  assign on_track_bank  = gear[1];
  assign was_track_bank = gear_q[1];
  assign bank_start     = gear != GEAR_PVT && (gear_q == GEAR_PVT || on_track_bank != was_track_bank);
  assign gear_shift     = gear != gear_q && !bank_start && gear != GEAR_PVT;

  // Proportional and integral terms, 16 fractional bits of an LSB
  logic signed [31:0] prop;
  logic signed [31:0] prop_before;
  logic signed [31:0] increment;
  logic signed [31:0] give_back;
  logic signed [31:0] integ_sum;
  logic signed [31:0] integ_next;
  logic signed [31:0] total;

  // The shift sample still integrates with the old rho, so the output matches
  // what the old gear would have given exactly
  assign prop        = (32'(phe) * 32'(alpha_of(gear))) <<< 4;
  assign prop_before = (32'(phe) * 32'(alpha_of(gear_q))) <<< 4;
  assign increment   = 32'(phe) * 32'(rho_of(gear_shift ? gear_q : gear));
  assign give_back   = carry_up ? -32'(acq_unit_in_trk) : carry_down ? 32'(acq_unit_in_trk) : 32'sd0;

  // Hand-over to tracking. A 2 MHz unit left one step off by the last proportional kick is a step of about
  // 33 tracking LSB, past the carry limit, and it held a preset start out of lock for tens of cycles.
  logic               hand_over;
  logic signed [31:0] acq_held;
  logic signed [31:0] residue;
  logic signed [63:0] residue_in_trk;

  assign hand_over      = bank_start && on_track_bank && gear_q == GEAR_ACQ;
  assign preset_acquire = gear == GEAR_ACQ && (preset_start || preset_acquire_q);
  assign trk_base       = !preset_start ? trk_base_q : preset_trk > 7'(TRK_UNITS) ? 8'sd32
                                                                               : 8'(signed'({1'b0, preset_trk}) - 8'sd32);
  assign acq_held       = (32'(integ) + 32'sd32768) >>> 16;
  assign residue        = 32'(integ) - (acq_held <<< 16);
  assign residue_in_trk = (64'(residue) * 64'(acq_unit_in_trk)) >>> 16;

  always_comb begin
    if (gear == GEAR_PVT)
      integ_sum = '0;
    else if (preset_start)
      integ_sum = 32'(start_level) <<< 16;
    else if (hand_over)
      integ_sum = (32'(start_level) <<< 16) + 32'(residue_in_trk) + (32'(trk_base) <<< 16);
    else if (bank_start)
      integ_sum = (32'(start_level) <<< 16) - prop;
    else if (gear_shift)
      integ_sum = 32'(integ) + increment + prop_before - prop;
    // A preset start trusts its codes for frequency, so its short acquisition pulls the phase without
    // integrating. Integrating there wound up the phase step and left the loop a tracking LSB or two off
    // frequency, near the lock bound, for tens of cycles.
    else if (preset_acquire)
      integ_sum = 32'(integ);
    else
      integ_sum = 32'(integ) + increment + give_back;
  end

  // Anti-windup clamp per bank
  logic signed [31:0] limit;

  assign limit = on_track_bank ? 32'(TRK_LIMIT) : 32'(ACQ_LIMIT);

  always_comb begin
    if (integ_sum > limit)
      integ_next = limit;
    else if (integ_sum < -limit)
      integ_next = -limit;
    else
      integ_next = integ_sum;
  end

  assign total = integ_next + prop;

  // Bank words
  logic signed [31:0] acq_level;
  logic signed [31:0] trk_level;

  assign acq_level = ACQ_MID + (hand_over ? acq_held : (total + 32'sd32768) >>> 16);
  assign trk_level = (TRK_MID * 32) + (total >>> 11);

  always_comb begin
    acq_word = 8'(ACQ_MID);
    trk_word = 12'(TRK_MID * 32);
    if (gear == GEAR_ACQ || hand_over)
      acq_word = acq_level < 0 ? 8'd0 : acq_level > ACQ_UNITS ? 8'(ACQ_UNITS) : 8'(acq_level);
    if (gear == GEAR_ACQ)
      trk_word = 12'((TRK_MID + 32'(trk_base)) * 32);
    if (on_track_bank)
      trk_word = trk_level < 0 ? 12'd0 : trk_level > TRK_MAX ? 12'(TRK_MAX) : 12'(trk_level);
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      integ            <= '0;
      gear_q           <= GEAR_PVT;
      trk_base_q       <= '0;
      preset_acquire_q <= 1'b0;
    end else if (advance) begin
      integ            <= 26'(integ_next);
      gear_q           <= gear;
      trk_base_q       <= gear == GEAR_ACQ ? trk_base : 8'sd0;
      preset_acquire_q <= preset_acquire;
    end

endmodule
