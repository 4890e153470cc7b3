// -----------------------------------------------------------------------------
// multiplier4.v  4x4 unsigned multiplier
// -----------------------------------------------------------------------------

module multiplier4 (
  input  [3:0] a,
  input  [3:0] b,
  output [7:0] product
);
  assign product = a * b;
endmodule
