// -----------------------------------------------------------------------------
// registers.v  registers that a plain name mapping gets wrong
// -----------------------------------------------------------------------------

module registers (
  input            clk,
  input            rst_n,
  input      [1:0] a,
  output           shifted,
  output           held_high,
  output     [1:0] staged,
  output reg       falling
);
  reg first, second, set_q;

  always @(posedge clk) begin
    first  <= a[0];
    second <= first;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) set_q <= 1'b1;
    else        set_q <= a[0] ^ a[1];

  always @(negedge clk) falling <= second;

  genvar i;
  generate
    for (i = 0; i < 2; i = i + 1) begin : stage
      reg r;
      always @(posedge clk) r <= ~a[i];
      assign staged[i] = r;
    end
  endgenerate

  assign shifted   = second;
  assign held_high = set_q;
endmodule
