// -----------------------------------------------------------------------------
// mul6.v  registered 6x6 multiplier for the fragment tests
// -----------------------------------------------------------------------------

module mul6 (
  input             clk,
  input      [5:0]  a,
  input      [5:0]  b,
  output reg [11:0] product
);
  reg [5:0] a_q, b_q;

  always @(posedge clk) begin
    a_q     <= a;
    b_q     <= b;
    product <= a_q * b_q;
  end
endmodule
