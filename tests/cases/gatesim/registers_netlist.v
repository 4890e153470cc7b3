// -----------------------------------------------------------------------------
// registers_netlist.v  registers in kit cells, as synthesis maps them
// -----------------------------------------------------------------------------

// second's clock comes three buffers after first's, set_q is stored inverted
// in a reset-only cell, and falling is clocked through an inverter.

module registers (clk,
    rst_n,
    a,
    shifted,
    held_high,
    staged,
    falling);
 input clk;
 input rst_n;
 input [1:0] a;
 output shifted;
 output held_high;
 output [1:0] staged;
 output falling;

 wire high;
 wire first;
 wire clock_late_1;
 wire clock_late_2;
 wire clock_late_3;
 wire clock_n;
 wire set_d;
 wire set_d_n;
 wire set_q_n;
 wire a0_n;
 wire a1_n;

 sg13g2_tiehi tie (.L_HI(high));
 sg13g2_buf_1 late_1 (.A(clk),
    .X(clock_late_1));
 sg13g2_buf_1 late_2 (.A(clock_late_1),
    .X(clock_late_2));
 sg13g2_buf_1 late_3 (.A(clock_late_2),
    .X(clock_late_3));
 sg13g2_dfrbpq_1 \first$_DFF_P_  (.RESET_B(high),
    .D(a[0]),
    .Q(first),
    .CLK(clk));
 sg13g2_dfrbpq_1 \second$_DFF_P_  (.RESET_B(high),
    .D(first),
    .Q(shifted),
    .CLK(clock_late_3));
 sg13g2_xor2_1 set_xor (.A(a[0]),
    .B(a[1]),
    .X(set_d));
 sg13g2_inv_1 set_in (.A(set_d),
    .Y(set_d_n));
 sg13g2_dfrbpq_1 \set_q$_DFF_PN1_  (.RESET_B(rst_n),
    .D(set_d_n),
    .Q(set_q_n),
    .CLK(clk));
 sg13g2_inv_1 set_out (.A(set_q_n),
    .Y(held_high));
 sg13g2_inv_1 clock_invert (.A(clk),
    .Y(clock_n));
 sg13g2_dfrbpq_1 \falling$_DFF_N_  (.RESET_B(high),
    .D(shifted),
    .Q(falling),
    .CLK(clock_n));
 sg13g2_inv_1 stage_in_0 (.A(a[0]),
    .Y(a0_n));
 sg13g2_inv_1 stage_in_1 (.A(a[1]),
    .Y(a1_n));
 sg13g2_dfrbpq_1 \stage[0].r$_DFF_P_  (.RESET_B(high),
    .D(a0_n),
    .Q(staged[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \stage[1].r$_DFF_P_  (.RESET_B(high),
    .D(a1_n),
    .Q(staged[1]),
    .CLK(clk));
endmodule
