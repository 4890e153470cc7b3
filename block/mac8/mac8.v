// -----------------------------------------------------------------------------
// mac8.v  registered 8x8 signed multiply-accumulate
// -----------------------------------------------------------------------------

// Ports are declared unsigned because OpenSTA's netlist reader rejects a
// signed port in the synthesised netlist.

module mac8 (
  input             clk,
  input             clear,
  input      [7:0]  a,
  input      [7:0]  b,
  output reg [19:0] acc
);
  reg  [7:0]         a_q, b_q;
  reg                clear_q;
  wire signed [15:0] product = $signed(a_q) * $signed(b_q);

  always @(posedge clk) begin
    a_q     <= a;
    b_q     <= b;
    clear_q <= clear;
    acc     <= clear_q ? 20'd0 : acc + {{4{product[15]}}, product};
  end
endmodule
