// -----------------------------------------------------------------------------
// comparator8.v  a >= b as a majority carry chain
// -----------------------------------------------------------------------------

// The chain is the carry of a + ~b + 1, so only the carry stage is needed.
// Its cells are placed by name because ABC maps majority to kit gates.

module comparator8 (
  input  [7:0] a,
  input  [7:0] b,
  output       ge
);
  wire [8:0] carry;
  assign carry[0] = 1'b1;
  assign ge = carry[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      (* keep *)
      maj3_x1 stage (.A(a[i]), .B(~b[i]), .C(carry[i]), .X(carry[i+1]));
    end
  endgenerate
endmodule
