// ckv period in TDC steps
//
// A snapshot with two rising edges gives a reading, their distance, so the
// duty cycle never enters. Readings are summed from reset and the estimate is
// refreshed whenever their count reaches a power of two, which averages
// without a divider. In tracking it moves a step at a time from 64 fresh
// readings, or from the high time where two rising edges never fit.

module tdc_normalise #(
  parameter int SEED    = 64,
  parameter int REFRESH = 64
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       track,
  input  logic       reading_valid,
  input  logic [6:0] reading,
  input  logic       high_valid,
  input  logic [6:0] high,
  output logic [6:0] period,
  output logic [8:0] readings
);

  logic [14:0] sum;
  logic [14:0] sum_next;
  logic [8:0]  count_next;
  logic        power_of_two;
  logic [3:0]  shift;
  logic [14:0] average;

  assign count_next   = readings + 9'd1;
  assign sum_next     = sum + 15'(reading);
  assign power_of_two = (count_next & (count_next - 9'd1)) == 9'd0;

  always_comb begin
    shift = 4'd0;
    for (int b = 0; b < 9; b++)
      if (count_next[b]) shift = 4'(b);
  end

  // Rounded mean of the readings so far
  assign average = (sum_next + 15'(count_next >> 1)) >> shift;

  // Duty-cycle correction, period minus twice the high time, 4 fractional bits
  logic signed [15:0] duty_sum;
  logic signed [15:0] duty_sum_next;
  logic [8:0]         duty_count;
  logic [8:0]         duty_count_next;
  logic [3:0]         duty_shift;
  logic signed [11:0] correction;
  logic               duty_valid;

  assign duty_valid      = reading_valid && high_valid;
  assign duty_count_next = duty_count + 9'd1;
  assign duty_sum_next   = duty_sum + 16'(reading) - 16'({high, 1'b0});

  always_comb begin
    duty_shift = 4'd0;
    for (int b = 0; b < 9; b++)
      if (duty_count_next[b]) duty_shift = 4'(b);
  end

  // High-time refresh in tracking, in sixteenths of a step times 64 readings.
  // Twice the rise-to-fall distance plus the duty correction learnt before
  // tracking stands in for the period. Its limit is a step and a half, because
  // it doubles the lock bias below.
  logic [12:0]        high_sum;
  logic [12:0]        high_next;
  logic [6:0]         high_count;
  logic               rise_seen;
  logic signed [20:0] high_total;
  logic signed [20:0] high_limit_up;
  logic signed [20:0] high_limit_down;

  assign high_next       = high_sum + 13'({high, 1'b0});
  assign high_total      = 21'(signed'({1'b0, high_next, 4'd0})) + 21'(correction) * 21'sd64;
  assign high_limit_up   = 21'(signed'({1'b0, period, 10'd0})) + 21'sd1536;
  assign high_limit_down = 21'(signed'({1'b0, period, 10'd0})) - 21'sd1536;

  // Refresh in tracking. It needs a whole step of margin, because in lock the
  // first edge dithers across one stage boundary while the second stands
  // still, which biases the mean by up to half a step.
  logic [12:0] refresh_sum;
  logic [6:0]  refresh_count;
  logic [12:0] refresh_next;
  logic [13:0] refresh_high;
  logic [13:0] refresh_low;

  assign refresh_next = refresh_sum + 13'(reading);
  assign refresh_high = 14'(REFRESH) * 14'(period + 7'd1);
  assign refresh_low  = 14'(REFRESH) * 14'(period - 7'd1);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      sum           <= '0;
      readings      <= '0;
      period        <= 7'(SEED);
      refresh_sum   <= '0;
      refresh_count <= '0;
      duty_sum      <= '0;
      duty_count    <= '0;
      correction    <= '0;
      high_sum      <= '0;
      high_count    <= '0;
      rise_seen     <= 1'b0;
    end else if (!track) begin
      refresh_sum   <= '0;
      refresh_count <= '0;
      high_sum      <= '0;
      high_count    <= '0;
      rise_seen     <= 1'b0;
      if (duty_valid && duty_count != 9'd256) begin
        duty_sum   <= duty_sum_next;
        duty_count <= duty_count_next;
        if ((duty_count_next & (duty_count_next - 9'd1)) == 9'd0)
          correction <= 12'((32'(duty_sum_next) <<< 4) >>> duty_shift);
      end
      if (reading_valid && readings != 9'd256) begin
        sum      <= sum_next;
        readings <= count_next;
        if (power_of_two)
          period <= average > 15'd64 ? 7'd64 : average < 15'd16 ? 7'd16 : 7'(average);
      end
    end else begin
      if (reading_valid) begin
        rise_seen <= 1'b1;
        if (refresh_count == 7'(REFRESH - 1)) begin
          refresh_sum   <= '0;
          refresh_count <= '0;
          if (14'(refresh_next) >= refresh_high && period != 7'd64)
            period <= period + 7'd1;
          else if (14'(refresh_next) <= refresh_low && period != 7'd16)
            period <= period - 7'd1;
        end else begin
          refresh_sum   <= refresh_next;
          refresh_count <= refresh_count + 7'd1;
        end
      end

      // Only where no two-edge reading came in the whole window
      if (high_valid) begin
        if (high_count == 7'(REFRESH - 1)) begin
          high_sum   <= '0;
          high_count <= '0;
          rise_seen  <= reading_valid;
          if (!rise_seen && !reading_valid && duty_count != 9'd0) begin
            if (high_total >= high_limit_up && period != 7'd64)
              period <= period + 7'd1;
            else if (high_total <= high_limit_down && period != 7'd16)
              period <= period - 7'd1;
          end
        end else begin
          high_sum   <= high_next;
          high_count <= high_count + 7'd1;
        end
      end
    end

endmodule
