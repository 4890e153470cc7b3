// -----------------------------------------------------------------------------
// ripple8.v  registered 8-bit adder
// -----------------------------------------------------------------------------

module ripple8 (
  input            clk,
  input      [7:0] a,
  input      [7:0] b,
  output reg [8:0] sum
);
  reg  [7:0] a_q, b_q;
  wire [8:0] sum_d;

  adder8 adder (.a(a_q), .b(b_q), .sum(sum_d));

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    sum <= sum_d;
  end
endmodule
