// One fa_mirror_x1 between the ports, for OpenSTA in the tests
module top (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;
  fa_mirror_x1 adder (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));
endmodule
