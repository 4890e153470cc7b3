/* Yosys-style flat netlist holding each wadsum row cell */

module datapath(clk, a, b, s);
  input clk;
  wire clk;
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  wire [1:0] b;
  output [2:0] s;
  wire [2:0] s;
  wire _0_;
  wire _1_;
  fa_mirror_x1 \adder.slice[1].slot.full.adder  (
    .A(a[1]),
    .B(b[1]),
    .CI(_0_),
    .CO(s[2]),
    .S(s[1])
  );
  fa_mirror_x1 spare (
    .A(a[0]),
    .B(b[0]),
    .CI(_1_),
    .CO(),
    .S()
  );
  ha_x1 \adder.slice[0].slot.half_ab.adder  (
    .A(a[0]),
    .B(b[0]),
    .CO(_0_),
    .S(s[0])
  );
  maj3_x1 \comparator.slice[0].stage  (
    .A(a[0]),
    .B(b[0]),
    .C(_0_),
    .X(_1_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_1_),
    .Q(),
    .RESET_B(1'h1)
  );
endmodule
