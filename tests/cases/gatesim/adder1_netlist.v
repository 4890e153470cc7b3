// -----------------------------------------------------------------------------
// adder1_netlist.v  adder1 in kit flip-flops and fa_mirror_x1
// -----------------------------------------------------------------------------

module adder1 (clk,
    a,
    b,
    c,
    sum);
 input clk;
 input a;
 input b;
 input c;
 output [1:0] sum;

 wire high;
 wire a_q;
 wire b_q;
 wire c_q;
 wire carry;
 wire total;

 sg13g2_tiehi tie (.L_HI(high));
 sg13g2_dfrbpq_1 \a_q$_DFF_P_  (.RESET_B(high),
    .D(a),
    .Q(a_q),
    .CLK(clk));
 sg13g2_dfrbpq_1 \b_q$_DFF_P_  (.RESET_B(high),
    .D(b),
    .Q(b_q),
    .CLK(clk));
 sg13g2_dfrbpq_1 \c_q$_DFF_P_  (.RESET_B(high),
    .D(c),
    .Q(c_q),
    .CLK(clk));
 fa_mirror_x1 adder (.A(a_q),
    .B(b_q),
    .CI(c_q),
    .CO(carry),
    .S(total));
 sg13g2_dfrbpq_1 \sum[0]$_DFF_P_  (.RESET_B(high),
    .D(total),
    .Q(sum[0]),
    .CLK(clk));
 sg13g2_dfrbpq_2 \sum[1]$_DFF_P_  (.RESET_B(high),
    .D(carry),
    .Q(sum[1]),
    .CLK(clk));
endmodule
