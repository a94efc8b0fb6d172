// Tuning sequence: PVT search, acquisition, tracking in two gears
//
// A cold start waits for the period estimate, then finds the PVT code by a
// binary search that counts phase over four cycles per bit, sample by
// sample so that the count never wraps, measures the residual error at the
// final code and the DCO gains, drops whole cycles from
// R_R and hands over to acquisition and then tracking. A preset start takes
// its PVT and acquisition codes from the inputs and goes straight to a short
// acquisition.
// Every decision is made on a processed sample, and the sample that changes
// the state already belongs to the new state.
module mode_sequencer #(
  parameter int START_CYCLES         = 2,
  parameter int NORMALISE_READINGS   = 8,
  parameter int NORMALISE_TIMEOUT    = 256,
  // PVT sweep while no period reading comes: 8 codes (about 32 MHz) after 16 quiet samples
  parameter int SWEEP_CODES          = 8,
  parameter int SWEEP_QUIET          = 16,
  parameter int ACQ_CYCLES           = 64,
  parameter int TRACK1_CYCLES        = 64,
  parameter int PRESET_ACQ_CYCLES    = 8,
  parameter int PRESET_TRACK1_CYCLES = 14,
  // Residual beyond which the search flags a failure, as phase over the 40 ns count in 1/256 cycle. We take
  // 123 MHz, four fifths of the nominal half span, because the unit shrinks toward the slow end of the band.
  parameter int CAL_LIMIT            = 1258
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic [5:0]         fcw,
  input  logic               preset_en,
  input  logic [6:0]         preset_pvt,
  input  logic [6:0]         preset_acq,
  input  logic [8:0]         readings,
  input  logic signed [12:0] phe_raw,
  input  logic               gap,
  input  logic               loss,
  input  logic               bank_at_end,
  input  logic               mode_force,
  input  logic [1:0]         forced_gear,
  input  logic [7:0]         acq_code,
  input  logic               kdco_done,
  output logic               kdco_start,
  output logic               kdco_running,
  output logic [1:0]         gear,
  output logic               realign,
  output logic signed [7:0]  start_level,
  output logic               preset_start,
  output logic [6:0]         pvt_code,
  output logic [5:0]         fcw_active,
  output logic               show_preset,
  output logic               learn,
  output logic               allow,
  output logic               cal_fail
);

  typedef enum logic [2:0] {
    START, NORMALISE, SEARCH, ACQUIRE, TRACK1, TRACK2, KDCO
  } state_t;

  // Gear codes: 0 PVT, 1 acquisition, 2 and 3 tracking gears 1 and 2
  localparam logic [1:0] GEAR_PVT    = 2'd0;
  localparam logic [1:0] GEAR_ACQ    = 2'd1;
  localparam logic [1:0] GEAR_TRACK1 = 2'd2;
  localparam logic [1:0] GEAR_TRACK2 = 2'd3;

  // Search slots: two cycles of latency, two of settling, four counted
  localparam int SLOT_START = 4;

  state_t      state, state_next;
  logic [8:0]  cycles;
  logic        preset_run, preset_run_next;
  logic [6:0]  pvt_q;
  logic [5:0]  fcw_shadow;
  logic [5:0]  fcw_next;
  logic        cal_fail_next;
  logic signed [12:0] phe_last;
  logic signed [12:0] phe_step;
  logic signed [15:0] counted;

  logic [2:0]  slot;
  logic [3:0]  round;
  logic signed [15:0] phase_change;
  logic        too_fast;
  logic [2:0]  bit_index;
  logic [6:0]  decided;
  logic        residual_high;
  logic        restart;
  logic        realign_pending;
  logic        sweep;
  logic [4:0]  quiet;
  logic [8:0]  readings_seen;
  logic        loop_running;
  logic        pulling;

  assign slot      = cycles[2:0];
  assign round     = cycles[6:3];
  assign too_fast  = phase_change < 0;
  assign bit_index = 3'(6 - (round - 4'd1));

  // Each sample's step of PHE wraps at 16 cycles, so it is right for any DCO
  // within 1.6 GHz of the target, and the four steps add up without a wrap
  assign phe_step     = phe_raw - phe_last;
  assign phase_change = counted + 16'(phe_step);
  assign residual_high = phase_change > CAL_LIMIT || phase_change < -CAL_LIMIT;

  // A falling PHE means the DCO runs ahead of R_R, so the trial bit is cleared
  always_comb begin
    decided = pvt_q;
    if (round >= 4'd1 && round <= 4'd7) begin
      if (too_fast)
        decided[bit_index] = 1'b0;
      if (bit_index != 3'd0)
        decided[bit_index - 3'd1] = 1'b1;
    end
  end

  // Next state
  logic acq_length_done;
  logic track1_length_done;

  assign acq_length_done    = cycles >= 9'(preset_run ? PRESET_ACQ_CYCLES : ACQ_CYCLES);
  assign track1_length_done = cycles >= 9'(preset_run ? PRESET_TRACK1_CYCLES : TRACK1_CYCLES);

  always_comb begin
    state_next      = state;
    pvt_code        = pvt_q;
    fcw_next        = fcw_shadow;
    cal_fail_next   = cal_fail;
    preset_run_next = preset_run;
    realign         = 1'b0;
    start_level     = '0;
    preset_start    = 1'b0;

    case (state)
      START:
        if (cycles == 9'(START_CYCLES)) begin
          fcw_next = fcw;
          if (preset_en) begin
            state_next      = ACQUIRE;
            preset_run_next = 1'b1;
            pvt_code        = preset_pvt;
            realign         = 1'b1;
            preset_start    = 1'b1;
            start_level     = 8'(signed'({1'b0, preset_acq}) - 8'sd64);
          end else begin
            state_next = NORMALISE;
          end
        end

      NORMALISE: begin
        fcw_next = fcw;
        pvt_code = sweep ? 7'(64 + SWEEP_CODES) : 7'd64;
        if (readings >= 9'(NORMALISE_READINGS) || cycles >= 9'(NORMALISE_TIMEOUT)) begin
          state_next    = SEARCH;
          pvt_code      = 7'd64;
          cal_fail_next = 1'b0;
        end
      end

      SEARCH:
        if (slot == 3'd0 && round == 4'd8) begin
          state_next    = KDCO;
          cal_fail_next = residual_high;
        end else if (slot == 3'd0 && round != 4'd0) begin
          pvt_code = decided;
        end

      KDCO:
        if (kdco_done) begin
          state_next = ACQUIRE;
          realign    = 1'b1;
        end

      ACQUIRE:
        if (acq_length_done)
          state_next = TRACK1;

      TRACK1:
        if (track1_length_done)
          state_next = TRACK2;

      default: ;
    endcase

    // A forced gear holds the running loop in that gear
    if (mode_force && forced_gear != GEAR_PVT && (state == ACQUIRE || state == TRACK1 || state == TRACK2))
      case (forced_gear)
        GEAR_ACQ:    state_next = ACQUIRE;
        GEAR_TRACK1: state_next = TRACK1;
        default:     state_next = TRACK2;
      endcase

    // Back from tracking, the acquisition bank goes on from its own code
    if (state_next == ACQUIRE && (state == TRACK1 || state == TRACK2))
      start_level = 8'(signed'({1'b0, acq_code}) - 9'sd64);

    // After a reference gap or a loss with every bank in range the loop drops
    // whole cycles and stays where it is. A loss with a bank at its end stop,
    // a gap in the search or an FCW change restarts the search.
    loop_running = state == ACQUIRE || state == TRACK1 || state == TRACK2;
    if (loop_running && (realign_pending || loss && !bank_at_end))
      realign = 1'b1;

    restart = state != START && state != NORMALISE &&
              (fcw != fcw_shadow || loop_running && loss && bank_at_end ||
               (state == SEARCH || state == KDCO) && realign_pending);
    if (restart) begin
      state_next      = SEARCH;
      fcw_next        = fcw;
      pvt_code        = 7'd64;
      cal_fail_next   = 1'b0;
      preset_run_next = 1'b0;
      realign         = 1'b0;
      start_level     = '0;
      preset_start    = 1'b0;
    end
  end

  always_comb
    case (state_next)
      ACQUIRE: gear = GEAR_ACQ;
      TRACK1:  gear = GEAR_TRACK1;
      TRACK2:  gear = GEAR_TRACK2;
      default: gear = GEAR_PVT;
    endcase

  // Period conversions: dense while learning, none while the search and the
  // gain estimate count phase or while a preset start pulls in
  assign learn = state == START || state == NORMALISE;
  assign pulling  = preset_run && (state == ACQUIRE || state == TRACK1) || state == START && preset_en;
  assign allow   = state != SEARCH && state != KDCO && !pulling;

  assign kdco_start   = state_next == KDCO && state != KDCO;
  assign kdco_running = state == KDCO;

  // R_R takes the new word from the sample that adopts it
  assign fcw_active  = fcw_next;
  assign show_preset = state == START && preset_en;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state           <= START;
      realign_pending <= 1'b0;
      sweep           <= 1'b0;
      quiet           <= '0;
      readings_seen   <= '0;
      cycles          <= '0;
      preset_run      <= 1'b0;
      pvt_q           <= 7'd64;
      fcw_shadow      <= 6'd32;
      cal_fail        <= 1'b0;
      phe_last        <= '0;
      counted         <= '0;
    end else if (gap) begin
      realign_pending <= 1'b1;
    end else if (advance) begin
      realign_pending <= 1'b0;

      // A DCO that stays near a multiple of the reference with fref near
      // its edges gives no usable period conversion, so the PVT code moves
      // to make the phase sweep
      readings_seen <= readings;
      if (state_next != NORMALISE || readings != readings_seen)
        quiet <= '0;
      else if (quiet == 5'(SWEEP_QUIET - 1)) begin
        quiet <= '0;
        sweep <= ~sweep;
      end else
        quiet <= quiet + 5'd1;

      state      <= state_next;
      cycles     <= state_next != state || restart ? 9'd1 : cycles == 9'd511 ? cycles : cycles + 9'd1;
      preset_run <= preset_run_next;
      pvt_q      <= pvt_code;
      fcw_shadow <= fcw_next;
      cal_fail   <= cal_fail_next;
      phe_last   <= phe_raw;
      if (state_next == SEARCH && slot == 3'(SLOT_START))
        counted <= '0;
      else if (state == SEARCH)
        counted <= phase_change;
    end

endmodule
