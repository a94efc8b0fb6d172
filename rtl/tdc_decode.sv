// Rising ckv edges in the vernier snapshot
//
// Each tdc_q[i] is the ckv level seen i steps after fref, so a rising ckv
// edge shows as a 0 followed by a 1. A three-tap majority vote removes single
// arbiter bubbles first. The edge position is the index of the first stage
// that sees ckv high again, so it runs from 1 to 63, and 64 stands for no edge.
// The falling edge after the first rising one is reported the same way, as
// the first stage that sees ckv low again.
module tdc_decode (
  input  logic [63:0] tdc_q,
  output logic        first_found,
  output logic [6:0]  first_edge,
  output logic        second_found,
  output logic [6:0]  second_edge,
  output logic        fall_found,
  output logic [6:0]  fall_edge
);

  logic [63:0] smooth;
  logic [63:1] rising;
  logic [63:1] falling;

  // Bubble suppression
  assign smooth[0]  = tdc_q[0];
  assign smooth[63] = tdc_q[63];

  for (genvar i = 1; i < 63; i++) begin : g_vote
    assign smooth[i] = (tdc_q[i-1] & tdc_q[i]) | (tdc_q[i] & tdc_q[i+1]) | (tdc_q[i-1] & tdc_q[i+1]);
  end

  assign rising  = ~smooth[62:0] & smooth[63:1];
  assign falling = smooth[62:0] & ~smooth[63:1];

  // First and second rising edge
  always_comb begin
    first_found  = 1'b0;
    second_found = 1'b0;
    first_edge   = 7'd64;
    second_edge  = 7'd64;
    fall_found   = 1'b0;
    fall_edge    = 7'd64;
    for (int i = 1; i < 64; i++) begin
      if (falling[i] && first_found && !fall_found) begin
        fall_found = 1'b1;
        fall_edge  = 7'(i);
      end
      if (rising[i] && first_found && !second_found) begin
        second_found = 1'b1;
        second_edge  = 7'(i);
      end
      if (rising[i] && !first_found) begin
        first_found = 1'b1;
        first_edge  = 7'(i);
      end
    end
  end

endmodule
