// Edge of the single-edge vernier snapshot
//
// Stage i reads 1 when the stop edge reached it before the start edge, so a
// conversion is a thermometer whose first 1 sits at stage k when the edge lies
// between stages k-1 and k. A three-tap majority vote removes a lone bubble,
// and a priority tree finds the first 1 in six levels. The edge is reported in
// half steps as 2k-1. All ones (below the first stage) reads 0 with below set,
// and all zeros (beyond the last stage) is not found.
module tdc_decode #(
  parameter int STAGES = 56
) (
  input  logic [STAGES-1:0] tdc_q,
  output logic              found,
  output logic              below,
  output logic [6:0]        position
);

  localparam int LEVELS = $clog2(STAGES);
  localparam int LEAVES = 2**LEVELS;

  // Bubble suppression. Beyond the last stage the line would read 1.
  logic [STAGES-1:0] smooth;

  assign smooth[0]        = tdc_q[0] & tdc_q[1];
  assign smooth[STAGES-1] = tdc_q[STAGES-2] | tdc_q[STAGES-1];

  for (genvar i = 1; i < STAGES - 1; i++) begin : g_vote
    assign smooth[i] = (tdc_q[i-1] & tdc_q[i]) | (tdc_q[i] & tdc_q[i+1]) | (tdc_q[i-1] & tdc_q[i+1]);
  end

  // Priority tree: each node keeps the lower half's answer when it has one.
  // The arrays are split for Verilator, which otherwise takes the levels of
  // one array for a combinational loop.
  logic [LEAVES-1:0] any [LEVELS+1] /* verilator split_var */;
  logic [LEVELS-1:0] first [LEVELS+1][LEAVES] /* verilator split_var */;

  for (genvar i = 0; i < LEAVES; i++) begin : g_leaf
    assign any[0][i]   = i < STAGES ? smooth[i < STAGES ? i : 0] : 1'b0;
    assign first[0][i] = '0;
  end

  for (genvar level = 1; level <= LEVELS; level++) begin : g_level
    for (genvar node = 0; node < LEAVES >> level; node++) begin : g_node
      logic low_any, high_any;
      assign low_any  = any[level-1][2*node];
      assign high_any = any[level-1][2*node+1];
      assign any[level][node] = low_any | high_any;
      assign first[level][node] = low_any ? first[level-1][2*node]
                                          : first[level-1][2*node+1] | LEVELS'(1 << (level - 1));
    end
    for (genvar node = LEAVES >> level; node < LEAVES; node++) begin : g_unused
      assign any[level][node]   = 1'b0;
      assign first[level][node] = '0;
    end
  end

  logic [LEVELS-1:0] k;

  assign k        = first[LEVELS][0];
  assign found    = any[LEVELS][0];
  assign below    = found && k == '0;
  assign position = !found ? 7'(2 * STAGES - 1) : below ? 7'd0 : 7'({k, 1'b0} - 1);

endmodule
