// Reference-loss detector on the oscillator side
//
// ckr toggles a beat every second cycle, and a flop chain clocked by the
// counter's top bit (ckv / 32, near the reference rate) watches it. When the
// beat stops for QUIET_CYCLES of that clock the reference counts as lost. The
// loss flag reaches the ckr domain through a synchroniser that it sets
// asynchronously, so the logic sees the gap from the first ckr edge after it.
module reference_monitor #(
  parameter int QUIET_CYCLES = 4
) (
  input  logic ckr,
  input  logic ckv_div,
  input  logic rst_n,
  output logic ref_lost,
  output logic gap
);

  // Beat, ckr domain
  logic [1:0] beat_count;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      beat_count <= '0;
    else
      beat_count <= beat_count + 2'd1;

  // Reset release synchronised to ckv_div
  logic [1:0] div_reset_sync;
  logic       div_reset_n;

  always_ff @(posedge ckv_div or negedge rst_n)
    if (!rst_n)
      div_reset_sync <= '0;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_reset_n = div_reset_sync[1];

  // Watch, ckv_div domain
  logic [2:0] beat_sync;
  logic [2:0] quiet;

  always_ff @(posedge ckv_div or negedge div_reset_n)
    if (!div_reset_n) begin
      beat_sync <= '0;
      quiet     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat_count[1]};
      if (beat_sync[2] != beat_sync[1])
        quiet <= '0;
      else if (quiet != 3'(QUIET_CYCLES))
        quiet <= quiet + 3'd1;
      ref_lost <= quiet == 3'(QUIET_CYCLES) && beat_sync[2] == beat_sync[1];
    end

  // Back to ckr: set at once, released on ckr. No reset, because ref_lost is
  // low in reset and the two ckr edges that release reset also clear this.
  logic [1:0] gap_sync;

  always_ff @(posedge ckr or posedge ref_lost)
    if (ref_lost)
      gap_sync <= 2'b11;
    else
      gap_sync <= {gap_sync[0], 1'b0};

  assign gap = gap_sync[1];

endmodule
