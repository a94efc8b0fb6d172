// DCO gain estimate after the PVT search
//
// Three segments of 64 counted samples, each four samples after its codes
// change, measure the phase slope with the acquisition bank 4 units up,
// 4 units down, and with the tracking bank 32 units up. The first two give
// the acquisition gain and the residual frequency error, and the third,
// against their mean, the tracking gain. The loop gains are then scaled by
// nominal over measured, and the acquisition unit is expressed in tracking
// LSB for the overflow give-back. Until the first estimate the scales are 1.
module kdco_estimate #(
  parameter int SEGMENT      = 68,
  parameter int SETTLE       = 3,
  // Nominal phase changes in 1/256 cycle, times 256: 8 acquisition units
  // at 2.4 MHz and 64 tracking LSB at 60 kHz, over 64 reference cycles
  parameter int ACQ_NOMINAL  = 805306,
  parameter int TRK_NOMINAL  = 161061,
  parameter int RATIO_RESET  = 2621440
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic               start,
  input  logic               running,
  input  logic signed [12:0] phe_raw,
  output logic               estimating,
  output logic               done,
  output logic [7:0]         acq_code,
  output logic [6:0]         trk_code,
  output logic [9:0]         acq_scale,
  output logic [9:0]         trk_scale,
  output logic [23:0]        unit_ratio,
  output logic               valid
);

  localparam logic [9:0] SCALE_ONE = 10'd256;
  localparam logic [9:0] SCALE_MIN = 10'd128;
  localparam logic [9:0] SCALE_MAX = 10'd511;

  logic        active;
  logic [1:0]  segment;
  logic [6:0]  index;
  logic        measuring;
  logic signed [12:0] start_phe;
  logic signed [12:0] slope [3];
  logic signed [12:0] change;
  logic signed [14:0] acq_delta;
  logic signed [15:0] trk_delta;

  assign measuring  = active && running;
  assign estimating = start || measuring;
  assign done      = measuring && segment == 2'd2 && index == 7'(SEGMENT - 1);
  assign change    = start_phe - phe_raw;

  // Codes of the sample in hand
  always_comb begin
    acq_code = 8'd64;
    trk_code = 7'd32;
    if (start || measuring)
      case (start ? 2'd0 : (index == 7'(SEGMENT - 1) ? segment + 2'd1 : segment))
        2'd0:    acq_code = 8'd68;
        2'd1:    acq_code = 8'd60;
        default: trk_code = 7'd64;
      endcase
  end

  // Slopes: a faster DCO makes PHE fall, so each slope is minus the change
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      active    <= 1'b0;
      segment   <= '0;
      index     <= '0;
      start_phe <= '0;
      slope[0]  <= '0;
      slope[1]  <= '0;
      slope[2]  <= '0;
    end else if (!running && !start) begin
      active <= 1'b0;
    end else if (advance) begin
      if (start) begin
        active  <= 1'b1;
        segment <= '0;
        index   <= '0;
      end else if (measuring) begin
        if (index == 7'(SETTLE))
          start_phe <= phe_raw;
        if (index == 7'(SEGMENT - 1)) begin
          slope[segment] <= change;
          index          <= '0;
          segment        <= segment + 2'd1;
          if (segment == 2'd2) active <= 1'b0;
        end else
          index <= index + 7'd1;
      end
    end

  // Acquisition gain once the second segment ends, tracking gain and unit
  // ratio once the third does. Each divide takes 32 clocks, well inside the
  // next segment or the acquisition gear.
  logic acq_start, trk_start;
  logic acq_done, trk_done, ratio_done;
  logic [31:0] acq_quotient, trk_quotient, ratio_quotient;
  logic [31:0] acq_denominator, trk_denominator;

  assign acq_delta       = 15'(slope[0]) - 15'(slope[1]);
  assign trk_delta       = 16'(2 * 16'(slope[2])) - 16'(slope[0]) - 16'(slope[1]);
  assign acq_denominator = acq_delta > 0 ? 32'(acq_delta) : 32'd1;
  assign trk_denominator = trk_delta > 0 ? 32'(trk_delta) : 32'd1;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acq_start <= 1'b0;
      trk_start <= 1'b0;
    end else begin
      acq_start <= advance && measuring && segment == 2'd1 && index == 7'(SEGMENT - 1);
      trk_start <= advance && done;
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

  // Acquisition unit in tracking LSB, 16 fractional bits: 8 * acq_delta / trk_delta
  divider u_ratio (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .start       (trk_start),
    .numerator   (32'(acq_denominator) << 19),
    .denominator (trk_denominator),
    .quotient    (ratio_quotient),
    .done        (ratio_done)
  );

  function automatic logic [9:0] clamp_scale(logic [31:0] q);
    return q < 32'(SCALE_MIN) ? SCALE_MIN : q > 32'(SCALE_MAX) ? SCALE_MAX : 10'(q);
  endfunction

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acq_scale  <= SCALE_ONE;
      trk_scale  <= SCALE_ONE;
      unit_ratio <= 24'(RATIO_RESET);
      valid      <= 1'b0;
    end else begin
      if (acq_done)
        acq_scale <= acq_delta > 0 ? clamp_scale(acq_quotient) : SCALE_ONE;
      if (trk_done)
        trk_scale <= trk_delta > 0 ? clamp_scale(trk_quotient) : SCALE_ONE;
      if (ratio_done) begin
        unit_ratio <= acq_delta > 0 && trk_delta > 0 && ratio_quotient < 32'(1 << 23) ? 24'(ratio_quotient)
                                                                                      : 24'(RATIO_RESET);
        valid      <= acq_delta > 0 && trk_delta > 0;
      end
    end

endmodule
