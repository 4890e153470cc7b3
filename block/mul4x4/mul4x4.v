// -----------------------------------------------------------------------------
// mul4x4.v  registered 4x4 multiplier
// -----------------------------------------------------------------------------

module mul4x4 (
  input            clk,
  input      [3:0] a,
  input      [3:0] b,
  output reg [7:0] product
);
  reg  [3:0] a_q, b_q;
  wire [7:0] product_d;

  multiplier4 multiplier (.a(a_q), .b(b_q), .product(product_d));

  always @(posedge clk) begin
    a_q     <= a;
    b_q     <= b;
    product <= product_d;
  end
endmodule
