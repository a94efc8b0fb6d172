// Lock and loss-of-lock detection in tracking
//
// Lock is declared after LOCK_CYCLES consecutive samples with PHE inside three
// TDC steps, and loss after LOSS_CYCLES consecutive samples beyond a quarter
// cycle. A reference gap clears lock and the counts, so lock rises again only
// after a fresh run of samples, and it stops the loss timer for
// SUSPEND_CYCLES samples because a gap may end far from the lock point.
module lock_detect #(
  parameter int LOCK_CYCLES    = 64,
  parameter int LOSS_CYCLES    = 16,
  parameter int SUSPEND_CYCLES = 150,
  parameter int QUARTER        = 64
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               advance,
  input  logic               track,
  input  logic               gap,
  input  logic [15:0]        recip,
  input  logic signed [12:0] phe,
  output logic               lock,
  output logic               loss
);

  // Three TDC steps (six half steps) in 1/256 cycle
  logic [23:0] window;

  assign window = (24'(recip) * 24'd96 + 24'd32768) >> 16;

  logic [12:0] magnitude;
  logic        near;
  logic        beyond;
  logic [6:0]  lock_count;
  logic [4:0]  loss_count;
  logic [7:0]  suspend;

  assign magnitude = phe[12] ? 13'(-phe) : 13'(phe);
  assign near      = magnitude <= 13'(window);
  assign beyond    = magnitude > 13'(QUARTER);

  // loss is a one-sample pulse
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      lock       <= 1'b0;
      loss       <= 1'b0;
      lock_count <= '0;
      loss_count <= '0;
      suspend    <= '0;
    end else if (gap) begin
      lock       <= 1'b0;
      loss       <= 1'b0;
      lock_count <= '0;
      loss_count <= '0;
      suspend    <= 8'(SUSPEND_CYCLES);
    end else if (advance) begin
      loss <= 1'b0;
      if (!track) begin
        lock       <= 1'b0;
        lock_count <= '0;
        loss_count <= '0;
      end else begin
        if (!near)
          lock_count <= '0;
        else if (lock_count != 7'(LOCK_CYCLES))
          lock_count <= lock_count + 7'd1;
        if (near && lock_count == 7'(LOCK_CYCLES - 1))
          lock <= 1'b1;

        if (suspend != 8'd0)
          suspend <= suspend - 8'd1;

        if (!beyond || suspend != 8'd0)
          loss_count <= '0;
        else if (loss_count == 5'(LOSS_CYCLES - 1)) begin
          loss_count <= '0;
          lock_count <= '0;
          lock       <= 1'b0;
          loss       <= 1'b1;
        end else
          loss_count <= loss_count + 5'd1;
      end
    end

endmodule
