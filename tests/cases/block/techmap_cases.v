// -----------------------------------------------------------------------------
// techmap_cases.v  arithmetic for the adder techmap equivalence test
// -----------------------------------------------------------------------------

module sub8 (input clk, input [7:0] a, b, output [7:0] y);
  assign y = a - b;
endmodule
module sadd8 (input clk, input signed [7:0] a, b, output signed [8:0] y);
  assign y = a + b;
endmodule
module cmp8 (input clk, input [7:0] a, b, output lt, output le, output sge, output eq);
  assign lt  = a < b;
  assign le  = a <= b;
  assign sge = $signed(a) >= $signed(b);
  assign eq  = a == b;
endmodule
module addc8 (input clk, input [7:0] a, b, input cin, output [8:0] y);
  assign y = a + b + cin;
endmodule
module add3 (input clk, input [5:0] a, b, c, output [7:0] y);
  assign y = a + b - c;
endmodule
module smul4 (input clk, input signed [3:0] a, b, output signed [7:0] y);
  assign y = a * b;
endmodule
module addk8 (input clk, input [7:0] a, output [8:0] y, output [7:0] z);
  assign y = a + 8'd37;
  assign z = a - 8'd1;
endmodule
module trunc8 (input clk, input [7:0] a, b, output [7:0] y);
  assign y = a + b;
endmodule
module parity9 (input clk, input [8:0] a, output y);
  assign y = ^a;
endmodule
module mac4 (input clk, input [3:0] a, b, input [7:0] c, output [8:0] y);
  assign y = a * b + c;
endmodule
module addsub8 (input clk, input [7:0] a, b, input sub, output [7:0] y);
  assign y = sub ? a - b : a + b;
endmodule
module cnt_ge (input clk, input [7:0] a, b, output ge, output [8:0] s);
  assign ge = a >= b;
  assign s  = a + b;
endmodule
module add16 (input clk, input [15:0] a, b, output [16:0] y);
  assign y = a + b;
endmodule
module invfa (input clk, input [3:0] a, b, c, output [3:0] s, co, output [3:0] t, u);
  assign s  = ~(a ^ b ^ c);
  assign co = ~((a & b) | (a & c) | (b & c));
  assign t  = (~a) ^ b ^ c;
  assign u  = ((~a) & b) | ((~a) & ~c) | (b & ~c);
endmodule
module halfs (input clk, input [3:0] a, b, output [3:0] x, n, o);
  assign x = a ^ b;
  assign n = a & b;
  assign o = ~(a | b);
endmodule
module majonly (input clk, input [3:0] a, b, c, output [3:0] m);
  assign m = (a & b) | (a & c) | (b & c);
endmodule
module xor3only (input clk, input [3:0] a, b, c, output [3:0] x);
  assign x = a ^ b ^ c;
endmodule
