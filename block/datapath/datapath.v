// -----------------------------------------------------------------------------
// datapath.v  registered adder, multiplier and comparator
// -----------------------------------------------------------------------------

module datapath (
  input            clk,
  input      [7:0] a,
  input      [7:0] b,
  output reg [8:0] sum,
  output reg [7:0] product,
  output reg       ge
);
  reg  [7:0] a_q, b_q;
  wire [8:0] sum_d;
  wire [7:0] product_d;
  wire       ge_d;

  adder8      adder      (.a(a_q), .b(b_q), .sum(sum_d));
  multiplier4 multiplier (.a(a_q[3:0]), .b(b_q[3:0]), .product(product_d));
  comparator8 comparator (.a(a_q), .b(b_q), .ge(ge_d));

  always @(posedge clk) begin
    a_q     <= a;
    b_q     <= b;
    sum     <= sum_d;
    product <= product_d;
    ge      <= ge_d;
  end
endmodule
