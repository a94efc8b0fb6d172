// ckv period in TDC steps
//
// Only a snapshot with two rising edges gives a reading (their distance), so
// the duty cycle never enters. Readings are summed from reset and the estimate
// is refreshed whenever the count of valid readings reaches a power of two,
// which makes the first reading replace the seed at once and later ones
// average without a divider. In tracking the estimate moves by one step when
// the mean of 64 fresh readings lies a whole step or more away. The margin is
// needed because in lock the first edge dithers across one stage boundary
// while the second stands still, which biases the mean by up to half a step.
// Only reset clears the estimate.
module tdc_normalise #(
  parameter int SEED    = 64,
  parameter int REFRESH = 64
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       track,
  input  logic       reading_valid,
  input  logic [6:0] reading,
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

  // Refresh in tracking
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
    end else if (!track) begin
      refresh_sum   <= '0;
      refresh_count <= '0;
      if (reading_valid && readings != 9'd256) begin
        sum      <= sum_next;
        readings <= count_next;
        if (power_of_two)
          period <= average > 15'd64 ? 7'd64 : average < 15'd16 ? 7'd16 : 7'(average);
      end
    end else if (reading_valid) begin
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

endmodule
