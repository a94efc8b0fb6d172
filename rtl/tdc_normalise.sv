// ckv period in TDC steps from the TDC's own period conversions
//
// On the falling edge of ckr we ask the TDC for a span conversion (one ckv
// period plus the line offset) or a zero conversion (the offset alone), and
// the period is the mean span reading less the mean zero reading, in half
// steps with 4 fractional bits. Until the search starts and the first span is
// in, a zero and then spans are launched as often as the neighbouring normal
// conversions allow, and after that one of each every 16 cycles. A span
// launched within a quarter cycle of a ckv edge can read long, so it is only
// launched where the normal conversions before it place fref well inside the
// cycle, and only used when the one after it agrees. A preset start takes
// its preset span and zero readings as the first reading of each average.
module tdc_normalise #(
  parameter int SETTLE    = 2,
  parameter int EVERY     = 16,
  parameter int SEED_SPAN = 128
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        preset_en,
  input  logic [7:0]  preset_zero,
  input  logic [7:0]  preset_span,
  input  logic        advance,
  input  logic        gap,
  input  logic        learn,
  input  logic        allow,
  input  logic [1:0]  kind,
  input  logic        found,
  input  logic [6:0]  position,
  output logic        tdc_span,
  output logic        tdc_zero,
  output logic [11:0] period,
  output logic [11:0] zero,
  output logic [8:0]  readings,
  output logic        zero_known
);

  // Conversion kinds as captured with the snapshot: {span, zero}
  localparam logic [1:0] NORMAL = 2'b00;
  localparam logic [1:0] ZERO   = 2'b01;
  localparam logic [1:0] SPAN   = 2'b10;

  localparam int ONE = 16;

  // Conversions of the last three cycles, in half steps
  logic              here_normal, here_span, here_zero;
  logic signed [9:0] here;
  logic signed [9:0] back1, back2, back3;
  logic              back1_normal, back2_normal, back3_normal, back1_span;

  assign here_normal = advance && kind == NORMAL && found;
  assign here_span   = advance && kind == SPAN && found;
  assign here_zero   = advance && kind == ZERO && found;
  assign here        = 10'(position);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      back1        <= '0;
      back2        <= '0;
      back3        <= '0;
      back1_normal <= 1'b0;
      back2_normal <= 1'b0;
      back3_normal <= 1'b0;
      back1_span   <= 1'b0;
    end else if (gap) begin
      back1_normal <= 1'b0;
      back2_normal <= 1'b0;
      back3_normal <= 1'b0;
      back1_span   <= 1'b0;
    end else if (advance) begin
      back1        <= here;
      back2        <= back1;
      back3        <= back2;
      back1_normal <= here_normal;
      back2_normal <= back1_normal;
      back3_normal <= back2_normal;
      back1_span   <= here_span;
    end

  // Averages in 1/16 half step: a plain mean over the first 16 readings,
  // refreshed at each power of two so no divider is needed, then a running
  // mean that takes a sixteenth of each new reading
  logic [11:0] span_mean, zero_mean;
  logic [10:0] span_sum, zero_sum;
  logic [4:0]  span_count, zero_count;

  function automatic logic [11:0] mean_next(logic [11:0] mean, logic [10:0] sum, logic [4:0] count,
                                            logic [6:0] reading);
    logic [10:0]        total;
    logic signed [13:0] change;
    logic signed [13:0] moved;
    total  = sum + 11'(reading);
    change = (14'(reading) <<< 4) - 14'(mean);
    moved  = change >>> 4;
    case (count)
      5'd0:    return 12'(total) << 4;
      5'd1:    return 12'(total) << 3;
      5'd3:    return 12'(total) << 2;
      5'd7:    return 12'(total) << 1;
      5'd15:   return 12'(total);
      5'd16:   return 12'(14'(mean) + moved);
      default: return mean;
    endcase
  endfunction

  // Period and zero as used
  logic signed [12:0] difference;
  logic [7:0]         period_whole, zero_whole;
  logic [8:0]         seen;

  assign difference   = 13'(span_mean) - 13'(zero_mean);
  assign period       = difference < 13'(32 * ONE) ? 12'(32 * ONE) :
                        difference > 13'(128 * ONE) ? 12'(128 * ONE) : 12'(difference);
  assign zero         = zero_mean;
  assign period_whole = 8'((period + 12'd8) >> 4);
  assign zero_whole   = 8'((zero_mean + 12'd8) >> 4);
  assign readings     = seen;
  assign zero_known   = zero_count != 5'd0;

  // Modulo-period helpers in half steps
  function automatic logic signed [9:0] around_zero(logic signed [9:0] x, logic [7:0] p);
    logic signed [10:0] cycle;
    cycle = 11'(p);
    if (2 * x >= cycle)
      return 10'(x - cycle);
    else if (2 * x < -cycle)
      return 10'(x + cycle);
    return x;
  endfunction

  function automatic logic signed [9:0] into_cycle(logic signed [9:0] x, logic [7:0] p);
    logic signed [10:0] cycle;
    cycle = 11'(p);
    if (x < 0)
      return 10'(x + cycle);
    else if (x >= cycle)
      return 10'(x - cycle);
    return x;
  endfunction

  // Span check, made while the normal conversion after the span is in hand.
  // The slip of the two normal conversions before the span places fref at
  // the span, and the conversion after it must agree. The first span has no
  // estimate to judge by, so it is judged by its own reading.
  logic signed [9:0]  candidate;
  logic [7:0]         judge;
  logic signed [10:0] judge_signed;
  logic signed [9:0]  slip, placed, disagree;
  logic               span_used;

  assign candidate    = back1 - 10'(zero_whole);
  assign judge        = seen != 9'd0 ? period_whole : candidate < 10'sd32 ? 8'd32 :
                        candidate > 10'sd128 ? 8'd128 : 8'(candidate);
  assign judge_signed = 11'(judge);
  assign slip         = around_zero(back2 - back3, judge);
  assign placed       = into_cycle(back2 - 10'(zero_whole) + slip, judge);
  assign disagree     = around_zero(around_zero(here - back2, judge) - 2 * slip, judge);
  assign span_used    = here_normal && back1_span && back2_normal && back3_normal &&
                        8 * (disagree < 0 ? -disagree : disagree) <= judge_signed &&
                        4 * placed >= judge_signed && 4 * placed <= 3 * judge_signed;

  // The preset readings are loaded on the first clock after reset, which
  // never carries a decoded conversion, so no reading is lost.
  logic primed;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      primed     <= 1'b0;
      span_mean  <= 12'(SEED_SPAN * ONE);
      span_sum   <= '0;
      span_count <= '0;
      zero_mean  <= '0;
      zero_sum   <= '0;
      zero_count <= '0;
      seen       <= '0;
    end else if (!primed) begin
      primed <= 1'b1;
      if (preset_en) begin
        span_mean  <= {preset_span, 4'd0};
        span_sum   <= 11'(preset_span);
        span_count <= 5'd1;
        zero_mean  <= {preset_zero, 4'd0};
        zero_sum   <= 11'(preset_zero);
        zero_count <= 5'd1;
        seen       <= 9'd1;
      end
    end else begin
      if (span_used) begin
        span_mean  <= mean_next(span_mean, span_sum, span_count, 7'(back1));
        span_sum   <= span_count == 5'd16 ? span_sum : span_sum + 11'(back1);
        span_count <= span_count == 5'd16 ? span_count : span_count + 5'd1;
        seen       <= seen == 9'd511 ? seen : seen + 9'd1;
      end
      if (here_zero) begin
        zero_mean  <= mean_next(zero_mean, zero_sum, zero_count, position);
        zero_sum   <= zero_count == 5'd16 ? zero_sum : zero_sum + 11'(position);
        zero_count <= zero_count == 5'd16 ? zero_count : zero_count + 5'd1;
      end
    end

  // Schedule. Nothing is launched in the first cycles after reset or a gap,
  // or while the search and the DCO gain estimate count phase.
  localparam int TICK_BITS = $clog2(EVERY);

  logic [2:0]           settle;
  logic [TICK_BITS-1:0] tick;
  logic                 span_due, zero_due;
  logic                 dense;

  assign dense = learn || seen == 9'd0 && !span_used;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      settle   <= '0;
      tick     <= '0;
      span_due <= 1'b1;
      zero_due <= 1'b1;
    end else if (gap) begin
      settle <= '0;
    end else if (advance) begin
      if (settle != 3'(SETTLE))
        settle <= settle + 3'd1;
      tick     <= tick + 1'b1;
      span_due <= span_due && !tdc_span || tick == '1 || dense;
      zero_due <= zero_due && !tdc_zero || tick == TICK_BITS'(EVERY / 2 - 1) ||
                  dense && span_used && zero_count <= span_count;
    end

  // Launch, decided on the conversion two cycles back and the one before it.
  // The seed cannot place fref, so the first span is launched blind.
  logic signed [9:0]  step_now, ahead;
  logic signed [10:0] period_signed;
  logic               quiet, launch_span, launch_zero;

  assign period_signed = 11'(period_whole);
  assign step_now      = around_zero(here - back1, period_whole);
  assign ahead         = into_cycle(here - 10'(zero_whole) + around_zero(2 * step_now, period_whole), period_whole);
  assign quiet         = settle == 3'(SETTLE) && allow && !gap && !tdc_span && !tdc_zero;
  assign launch_zero   = quiet && zero_due;
  assign launch_span   = quiet && !zero_due && span_due && here_normal && back1_normal &&
                         (seen == 9'd0 || 16 * ahead >= 5 * period_signed && 16 * ahead <= 11 * period_signed);

  // Mode outputs change on the falling edge, after the snapshot is captured
  always_ff @(negedge ckr or negedge rst_n)
    if (!rst_n) begin
      tdc_span <= 1'b0;
      tdc_zero <= 1'b0;
    end else begin
      tdc_span <= launch_span;
      tdc_zero <= launch_zero;
    end

endmodule
