// DCO gain estimate after the PVT search
//
// Three segments at fixed bank codes measure the phase slope: acquisition 22
// units up with tracking at 0, acquisition 22 units down with tracking at 0,
// and acquisition 22 units up with tracking at 64. The offset makes the phase
// slip about half a cycle a sample, so each sample's neighbours sit far from
// its own place on the ckv cycle. A slope runs between two samples that read
// in the second half of the cycle, away from the first launcher's aperture,
// and whose PHE lies on the line through their neighbours', so a reading that
// the aperture pushed out is never an end. Slopes are normalised to 64
// samples. The first two give the acquisition gain, the first and third the
// tracking gain, and the loop gains are scaled by nominal over measured.
// Until a valid estimate the scales are 1.
module kdco_estimate #(
  parameter int SETTLE         = 3,
  parameter int SPAN           = 64,
  parameter int WAIT           = 31,
  parameter int ACQ_OFFSET     = 22,
  // Largest second difference of PHE about an end, 1/8 cycle
  parameter int LINE_TOLERANCE = 32,
  // Least distance of a segment's slip a sample from a whole cycle, in 1/256 cycle
  parameter int SLIP_MARGIN    = 31,
  // Nominal slope differences in 1/256 cycle over 64 samples, times 256: 44
  // acquisition units at 2.4 MHz, and 64 tracking LSB at 60 kHz measured 22
  // units (53 MHz) up. A tank capacitance moves f as f cubed, so the tracking
  // LSB reads 3 * 53 / 3150 = 5.0% larger there than at the band's middle.
  parameter int ACQ_NOMINAL    = 4429185,
  parameter int TRK_NOMINAL    = 169160,
  // 64/44 with 16 fractional bits, for the acquisition unit in tracking LSB
  parameter int RATIO_SCALE    = 95325,
  parameter int RATIO_RESET    = 2621440
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic               start,
  input  logic               running,
  input  logic signed [12:0] phe_raw,
  input  logic [11:0]        frac,
  output logic               estimating,
  output logic               done,
  output logic [7:0]         acq_code,
  output logic [6:0]         trk_code,
  output logic [9:0]         acq_scale,
  output logic [9:0]         trk_scale,
  output logic [23:0]        unit_ratio,
  output logic               valid
);

  localparam logic signed [13:0] TOLERANCE = 14'(LINE_TOLERANCE);
  localparam logic [9:0] SCALE_ONE = 10'd256;
  localparam logic [9:0] SCALE_MIN = 10'd128;
  localparam logic [9:0] SCALE_MAX = 10'd511;

  // 2^22 / L for a segment of L samples
  logic [16:0] recip_rom [SPAN + WAIT:SPAN];

  for (genvar l = SPAN; l <= SPAN + WAIT; l++) begin : g_rom
    assign recip_rom[l] = 17'((2**22 + l / 2) / l);
  end

  logic               active;
  logic [1:0]         segment;
  logic [7:0]         index;
  logic               measuring;
  logic               failed;

  // Sample n - 1 and the step into it
  logic signed [12:0] phe_last;
  logic signed [12:0] step_last;
  logic               band_last;
  logic signed [12:0] step_now;
  logic signed [13:0] bend;
  logic               candidate;

  // Phase change since the segment's first settled sample, up to sample n - 1, and at the start
  logic signed [17:0] travelled;
  logic signed [17:0] start_travelled;
  logic [7:0]         start_index;
  logic               started;

  logic               finish;
  logic               late;
  logic [7:0]         length;
  logic signed [17:0] change;
  logic signed [35:0] product;
  logic signed [17:0] slope_now;
  logic [7:0]         slip;
  logic               slip_ok;
  logic signed [17:0] slope [3];

  assign measuring  = active && running;
  assign estimating = start || measuring;

  // Sample n - 1 is an end when it read in the second half of the cycle and lies
  // on the line through samples n - 2 and n
  assign step_now  = phe_raw - phe_last;
  assign bend      = 14'(step_now) - 14'(step_last);
  assign candidate = measuring && index >= 8'(SETTLE + 2) && band_last && bend <= TOLERANCE && bend >= -TOLERANCE;

  // An end lies SPAN to SPAN + WAIT samples after the start, and a start within WAIT samples of the first
  assign length = index - 8'd1 - start_index;
  assign finish = candidate && started && length >= 8'(SPAN) && length <= 8'(SPAN + WAIT);
  assign late   = measuring && (started ? length > 8'(SPAN + WAIT) : index > 8'(SETTLE + WAIT + 2));
  assign done   = measuring && (late || finish && segment == 2'd2);

  // Slope over 64 samples, minus the change, since a faster DCO makes PHE fall
  assign change    = travelled - start_travelled;
  assign product   = -(36'(change) * $signed({19'd0, recip_rom[finish ? length : 8'(SPAN)]}));
  assign slope_now = 18'((product + 36'sd32768) >>> 16);

  // The slip a sample, modulo a cycle, must leave the neighbours of an end off its place on the cycle
  assign slip    = 8'(slope_now >>> 6);
  assign slip_ok = slip >= 8'(SLIP_MARGIN) && slip <= 8'(256 - SLIP_MARGIN);

  // Codes of the sample in hand
  always_comb begin
    acq_code = 8'd64;
    trk_code = 7'd32;
    if (start || measuring)
      case (start ? 2'd0 : (finish ? segment + 2'd1 : segment))
        2'd0: begin
          acq_code = 8'(64 + ACQ_OFFSET);
          trk_code = 7'd0;
        end
        2'd1: begin
          acq_code = 8'(64 - ACQ_OFFSET);
          trk_code = 7'd0;
        end
        default: begin
          acq_code = 8'(64 + ACQ_OFFSET);
          trk_code = 7'd64;
        end
      endcase
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      active          <= 1'b0;
      segment         <= '0;
      index           <= '0;
      failed          <= 1'b0;
      phe_last        <= '0;
      step_last       <= '0;
      band_last       <= 1'b0;
      travelled       <= '0;
      start_travelled <= '0;
      start_index     <= '0;
      started         <= 1'b0;
      slope[0]        <= '0;
      slope[1]        <= '0;
      slope[2]        <= '0;
    end else if (!running && !start) begin
      active <= 1'b0;
    end else if (advance) begin
      if (start) begin
        active  <= 1'b1;
        segment <= '0;
        index   <= '0;
        failed  <= 1'b0;
        started <= 1'b0;
      end else if (measuring) begin
        phe_last  <= phe_raw;
        step_last <= step_now;
        band_last <= frac >= 12'd128 && frac < 12'd256;
        travelled <= index <= 8'(SETTLE) ? 18'sd0 : travelled + 18'(step_now);
        index     <= index + 8'd1;
        if (candidate && !started) begin
          started         <= 1'b1;
          start_travelled <= travelled;
          start_index     <= index - 8'd1;
        end
        if (finish) begin
          slope[segment] <= slope_now;
          if (!slip_ok) failed <= 1'b1;
          segment <= segment + 2'd1;
          index   <= '0;
          started <= 1'b0;
        end
        if (late) failed <= 1'b1;
        if (done) active <= 1'b0;
      end
    end

  // Acquisition gain once the second segment ends, tracking gain and unit
  // ratio once the third does. Each divide takes 32 clocks.
  logic acq_start, trk_start;
  logic acq_done, trk_done, ratio_done;
  logic [31:0] acq_quotient, trk_quotient, ratio_quotient;
  logic signed [18:0] acq_delta, trk_delta;
  logic [31:0] acq_denominator, trk_denominator;
  logic        acq_good, trk_good;

  assign acq_delta       = 19'(slope[0]) - 19'(slope[1]);
  assign trk_delta       = 19'(slope[2]) - 19'(slope[0]);
  assign acq_good        = acq_delta > 0 && acq_delta < 19'sd32768;
  assign trk_good        = trk_delta > 0;
  assign acq_denominator = acq_good ? 32'(acq_delta) : 32'd1;
  assign trk_denominator = trk_good ? 32'(trk_delta) : 32'd1;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acq_start <= 1'b0;
      trk_start <= 1'b0;
    end else begin
      acq_start <= advance && finish && segment == 2'd1;
      trk_start <= advance && finish && segment == 2'd2;
    end

  divider u_acq (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .start       (acq_start),
    .numerator   (32'(ACQ_NOMINAL)),
    .denominator (acq_denominator),
    .quotient    (acq_quotient),
    .done        (acq_done)
  );

  divider u_trk (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .start       (trk_start),
    .numerator   (32'(TRK_NOMINAL)),
    .denominator (trk_denominator),
    .quotient    (trk_quotient),
    .done        (trk_done)
  );

  // Acquisition unit in tracking LSB, 16 fractional bits: 64 acq_delta / (44 trk_delta)
  divider u_ratio (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .start       (trk_start),
    .numerator   (acq_denominator * 32'(RATIO_SCALE)),
    .denominator (trk_denominator),
    .quotient    (ratio_quotient),
    .done        (ratio_done)
  );

  function automatic logic [9:0] clamp_scale(logic [31:0] q);
    return q < 32'(SCALE_MIN) ? SCALE_MIN : q > 32'(SCALE_MAX) ? SCALE_MAX : 10'(q);
  endfunction

  // The acquisition scale is ready before acquisition starts, the tracking scale and the ratio 32 clocks
  // into it. A failed estimate leaves them as they were.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acq_scale  <= SCALE_ONE;
      trk_scale  <= SCALE_ONE;
      unit_ratio <= 24'(RATIO_RESET);
      valid      <= 1'b0;
    end else begin
      if (advance && done && (late || failed || !slip_ok))
        valid <= 1'b0;
      if (acq_done && !failed && acq_good)
        acq_scale <= clamp_scale(acq_quotient);
      if (ratio_done && !failed) begin
        if (acq_good && trk_good) begin
          trk_scale  <= clamp_scale(trk_quotient);
          unit_ratio <= ratio_quotient < 32'(1 << 23) ? 24'(ratio_quotient) : 24'(RATIO_RESET);
        end
        valid <= acq_good && trk_good;
      end
    end

endmodule
