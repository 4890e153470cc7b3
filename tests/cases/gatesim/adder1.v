// -----------------------------------------------------------------------------
// adder1.v  registered one-bit full adder
// -----------------------------------------------------------------------------

module adder1 (
  input            clk,
  input            a,
  input            b,
  input            c,
  output reg [1:0] sum
);
  reg a_q, b_q, c_q;

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    c_q <= c;
    sum <= a_q + b_q + c_q;
  end
endmodule
