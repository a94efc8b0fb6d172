// Ragvane loop logic, clocked by the retimed reference ckr
//
// The TDC snapshot and both count samples are captured on the falling edge of
// ckr, when the vernier has resolved. The next rising edge decodes the
// snapshot, and the one after computes PHE, runs the filter and registers the
// bank controls, so the banks follow a reference edge two cycles later. The
// same falling edge sets the TDC mode for the next conversion, and a cycle
// given to a period or zero conversion holds PHE and every loop register
// while R_R runs on. The register block runs on reg_clk and the
// reference-loss detector on the counter's top bit, so both keep working
// while ckr is stopped.
module ragvane_logic (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [55:0] tdc_q,
  input  logic [4:0]  r,
  input  logic [4:0]  f,
  input  logic [5:0]  fcw,
  input  logic        preset_en,
  input  logic [6:0]  preset_pvt,
  input  logic [6:0]  preset_acq,
  input  logic [6:0]  preset_trk,
  input  logic [7:0]  preset_zero,
  input  logic [7:0]  preset_span,
  input  logic        ckv_div,
  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        reg_busy,
  output logic [6:0]  pvt_c,
  output logic [127:0] acq_c,
  output logic [63:0] trk_c,
  output logic        trk_d,
  output logic [1:0]  mode,
  output logic [12:0] phe,
  output logic        cal_fail,
  output logic        lock,
  output logic        ref_lost,
  output logic        tdc_span,
  output logic        tdc_zero
);

  // Reset release synchronised to ckr
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Registers
  logic [5:0]        fcw_register;
  logic              fcw_select;
  logic              mode_force;
  logic [1:0]        forced_gear;
  logic [7:0]        pvt_override;
  logic [8:0]        acq_override;
  logic [7:0]        trk_override;
  logic [5:0][11:0]  trims;
  logic [3:0]        losses;
  logic [15:0]       kdco_ratio;
  logic [15:0]       kdco_track;
  logic              lock_held;
  logic [5:0]        fcw_in;

  registers u_registers (
    .reg_clk      (reg_clk),
    .ckr          (ckr),
    .rst_n        (rst_n),
    .ckr_rst_n    (reset_n),
    .reg_write    (reg_write),
    .reg_address  (reg_address),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .reg_busy     (reg_busy),
    .fcw_register (fcw_register),
    .fcw_select   (fcw_select),
    .mode_force   (mode_force),
    .forced_gear  (forced_gear),
    .pvt_override (pvt_override),
    .acq_override (acq_override),
    .trk_override (trk_override),
    .trims        (trims),
    .losses       (losses),
    .cal_fail     (cal_fail),
    .mode         (mode),
    .kdco_ratio   (kdco_ratio),
    .kdco_track   (kdco_track),
    .lock_held    (lock_held),
    .ref_lost     (ref_lost)
  );

  assign fcw_in = fcw_select ? fcw_register : fcw;

  // Capture on the falling edge. The decode behind these flops has half a
  // cycle to the next rising edge.
  logic [55:0] captured_q;
  logic [4:0]  captured_r;
  logic [4:0]  captured_f;
  logic [1:0]  captured_kind;
  logic        captured;

  always_ff @(negedge ckr or negedge reset_n)
    if (!reset_n) begin
      captured_q    <= '0;
      captured_r    <= '0;
      captured_f    <= '0;
      captured_kind <= '0;
      captured      <= 1'b0;
    end else begin
      captured_q    <= tdc_q;
      captured_r    <= r;
      captured_f    <= f;
      captured_kind <= {tdc_span, tdc_zero};
      captured      <= 1'b1;
    end

  // Decode
  logic       found;
  logic       below;
  logic [6:0] position;

  tdc_decode u_decode (
    .tdc_q    (captured_q),
    .found    (found),
    .below    (below),
    .position (position)
  );

  logic [6:0] decoded_position;
  logic       decoded_found;
  logic [1:0] decoded_kind;
  logic [4:0] decoded_r;
  logic [4:0] decoded_f;
  logic       decoded;
  logic       advance;
  logic       fresh;

  always_ff @(posedge ckr or negedge reset_n)
    if (!reset_n) begin
      decoded_position <= 7'd111;
      decoded_found    <= 1'b0;
      decoded_kind     <= '0;
      decoded_r        <= '0;
      decoded_f        <= '0;
      decoded          <= 1'b0;
    end else begin
      decoded_position <= position;
      decoded_found    <= found;
      decoded_kind     <= captured_kind;
      decoded_r        <= captured_r;
      decoded_f        <= captured_f;
      decoded          <= captured;
    end

  // Reference gaps. Samples wait while the gap flag is up, because R_R
  // missed every cycle of the gap. A forced PVT gear freezes the loop the
  // same way.
  logic gap;
  logic ref_gap;

  reference_monitor u_monitor (
    .ckr      (ckr),
    .ckv_div  (ckv_div),
    .rst_n    (reset_n),
    .ref_lost (ref_lost),
    .gap      (ref_gap)
  );

  assign gap     = ref_gap || mode_force && forced_gear == 2'd0;
  assign advance = decoded && !gap;
  assign fresh   = advance && decoded_kind == 2'b00;

  // Period estimate, fed from the registered decode
  logic [11:0] period;
  logic [11:0] zero;
  logic [8:0]  readings;
  logic        learn;
  logic        allow;
  logic [15:0] recip;
  logic [5:0]  lock_stage;
  logic [11:0] frac;

  tdc_normalise u_normalise (
    .ckr         (ckr),
    .rst_n       (reset_n),
    .preset_en   (preset_en),
    .preset_zero (preset_zero),
    .preset_span (preset_span),
    .advance     (advance),
    .gap         (gap),
    .learn       (learn),
    .allow       (allow),
    .kind        (decoded_kind),
    .found       (decoded_found),
    .position    (decoded_position),
    .tdc_span    (tdc_span),
    .tdc_zero    (tdc_zero),
    .period      (period),
    .zero        (zero),
    .readings    (readings),
    .zero_known  ()
  );

  // Phase error
  logic signed [12:0] phe_raw;
  logic signed [12:0] phe_loop;
  logic               realign;
  logic [5:0]         fcw_active;

  phase_detector u_phase (
    .ckr        (ckr),
    .rst_n      (reset_n),
    .advance    (advance),
    .fresh      (fresh),
    .realign    (realign),
    .fcw        (fcw_active),
    .position   (decoded_position),
    .count_rise (decoded_r),
    .count_fall (decoded_f),
    .period     (period),
    .zero       (zero),
    .recip      (recip),
    .lock_stage (lock_stage),
    .frac       (frac),
    .phe_raw    (phe_raw),
    .phe        (phe_loop)
  );

  // Sequence
  logic              loss;
  logic              acq_at_end;
  logic [7:0]        acq_code;
  logic              kdco_done;
  logic              kdco_start;
  logic              kdco_running;
  logic [1:0]        gear;
  logic signed [7:0] start_level;
  logic              preset_start;
  logic [6:0]        pvt_code;
  logic              show_preset;

  mode_sequencer u_sequencer (
    .ckr            (ckr),
    .rst_n          (reset_n),
    .advance        (fresh),
    .fcw            (fcw_in),
    .preset_en      (preset_en),
    .preset_pvt     (preset_pvt),
    .preset_acq     (preset_acq),
    .readings       (readings),
    .phe_raw        (phe_raw),
    .gap            (gap),
    .loss           (loss),
    .bank_at_end    (acq_at_end),
    .mode_force     (mode_force),
    .forced_gear    (forced_gear),
    .acq_code       (acq_code),
    .kdco_done      (kdco_done),
    .kdco_start     (kdco_start),
    .kdco_running   (kdco_running),
    .gear           (gear),
    .realign        (realign),
    .start_level    (start_level),
    .preset_start   (preset_start),
    .pvt_code       (pvt_code),
    .fcw_active     (fcw_active),
    .show_preset    (show_preset),
    .learn          (learn),
    .allow          (allow),
    .cal_fail       (cal_fail)
  );

  // DCO gain estimate and the gains it scales
  logic              estimating;
  logic [7:0]        estimate_acq;
  logic [6:0]        estimate_trk;
  logic [9:0]        acq_scale;
  logic [9:0]        trk_scale;
  logic [23:0]       unit_ratio;
  logic              kdco_valid;
  logic [5:0][11:0]  gain_scales;

  kdco_estimate u_kdco (
    .ckr        (ckr),
    .rst_n      (reset_n),
    .advance    (fresh),
    .start      (kdco_start),
    .running    (kdco_running),
    .phe_raw    (phe_raw),
    .frac       (frac),
    .estimating (estimating),
    .done       (kdco_done),
    .acq_code   (estimate_acq),
    .trk_code   (estimate_trk),
    .acq_scale  (acq_scale),
    .trk_scale  (trk_scale),
    .unit_ratio (unit_ratio),
    .valid      (kdco_valid)
  );

  // Each gain is the nominal one times its register trim times its bank's scale
  function automatic logic [11:0] combined(logic [11:0] trim, logic [9:0] scale);
    logic [21:0] product;
    product = (22'(trim) * 22'(scale) + 22'd128) >> 8;
    return product > 22'hfff ? 12'hfff : 12'(product);
  endfunction

  for (genvar g = 0; g < 6; g++) begin : g_gain
    assign gain_scales[g] = combined(trims[g], g < 2 ? acq_scale : trk_scale);
  end

  assign kdco_ratio = 16'(unit_ratio >> 8);
  assign kdco_track = {6'd0, trk_scale};

  // Filter and banks
  logic               track;
  logic signed [25:0] integ;
  logic [7:0]         acq_word;
  logic [11:0]        trk_word;
  logic               carry_up;
  logic               carry_down;
  assign track = gear[1];

  loop_filter u_filter (
    .ckr          (ckr),
    .rst_n        (reset_n),
    .advance      (fresh),
    .gear         (gear),
    .start_level  (start_level),
    .preset_start (preset_start),
    .preset_trk   (preset_trk),
    .carry_up     (carry_up),
    .carry_down   (carry_down),
    .phe          (phe_loop),
    .scales          (gain_scales),
    .acq_unit_in_trk (unit_ratio),
    .integ        (integ),
    .acq_word     (acq_word),
    .trk_word     (trk_word)
  );

  bank_encoder u_banks (
    .ckr         (ckr),
    .rst_n       (reset_n),
    .advance     (fresh),
    .pvt_code    (pvt_code),
    .track       (track),
    .acq_word    (acq_word),
    .trk_word    (trk_word),
    .trk_integ   (integ),
    .show_preset (show_preset),
    .preset_pvt  (preset_pvt),
    .preset_acq  (preset_acq),
    .preset_trk  (preset_trk),
    .pvt_override (pvt_override),
    .acq_override (acq_override),
    .trk_override (trk_override),
    .estimating   (estimating),
    .estimate_acq (estimate_acq),
    .estimate_trk (estimate_trk),
    .carry_up    (carry_up),
    .carry_down  (carry_down),
    .acq_at_end  (acq_at_end),
    .acq_code    (acq_code),
    .pvt_c       (pvt_c),
    .acq_c       (acq_c),
    .trk_c       (trk_c),
    .trk_d       (trk_d)
  );

  // Lock detect. The flag drops as soon as the reference-loss detector fires,
  // even while ckr is stopped.

  lock_detect u_lock (
    .ckr     (ckr),
    .rst_n   (reset_n),
    .advance (fresh),
    .track   (track),
    .gap     (gap),
    .recip   (recip),
    .phe     (phe_loop),
    .lock    (lock_held),
    .loss    (loss)
  );

  assign lock = lock_held && !ref_lost;

  // Losses of lock since reset, for status
  always_ff @(posedge ckr or negedge reset_n)
    if (!reset_n)
      losses <= '0;
    else if (fresh && loss && losses != 4'd15)
      losses <= losses + 4'd1;


  // Debug
  always_ff @(posedge ckr or negedge reset_n)
    if (!reset_n) begin
      mode <= 2'd0;
      phe  <= '0;
    end else if (fresh) begin
      mode <= gear;
      phe  <= phe_loop;
    end

endmodule
