// Sequential restoring divider, one quotient bit per clock
module divider #(
  parameter int WIDTH = 32
) (
  input  logic             ckr,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic [WIDTH-1:0] quotient,
  output logic             done
);

  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] shifted;
  logic [WIDTH:0]   trial;
  logic [$clog2(WIDTH+1)-1:0] bits_left;
  logic [WIDTH-1:0] divisor;

  assign trial = {remainder, shifted[WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      shifted   <= '0;
      divisor   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      done      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      shifted   <= numerator;
      divisor   <= denominator;
      bits_left <= ($clog2(WIDTH+1))'(WIDTH);
      done      <= 1'b0;
    end else if (bits_left != 0) begin
      shifted   <= shifted << 1;
      if (!trial[WIDTH]) begin
        remainder <= trial[WIDTH-1:0];
        quotient  <= {quotient[WIDTH-2:0], 1'b1};
      end else begin
        remainder <= {remainder[WIDTH-2:0], shifted[WIDTH-1]};
        quotient  <= {quotient[WIDTH-2:0], 1'b0};
      end
      bits_left <= bits_left - 1'b1;
      done      <= bits_left == 1;
    end else
      done <= 1'b0;

endmodule
