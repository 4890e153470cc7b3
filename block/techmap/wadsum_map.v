// -----------------------------------------------------------------------------
// wadsum_map.v  adders onto per-bit wadsum adder slots
// -----------------------------------------------------------------------------

// Passed to synth with -extra-map. The _70_ prefix sorts these ahead of
// Yosys's own _90_ maps. Every adder bit becomes a $__wadsum_fa slot, which
// wadsum_cells.v turns into a cell once the flow has folded constants: maccmap
// pads its rows with zeros that are not yet visible as constants here.
//
// A comparison in RTL is an $alu whose sums go unused, so it becomes full
// adders with S left open. Comparators are built from maj3_x1 by name instead.

// =============================================================================
// Full adder array
// =============================================================================

(* techmap_celltype = "$fa" *)
module _70_wadsum_fa (A, B, C, X, Y);
  parameter WIDTH = 1;

  (* force_downto *)
  input [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      \$__wadsum_fa slot (.A(A[i]), .B(B[i]), .C(C[i]), .X(X[i]), .Y(Y[i]));
    end
  endgenerate
endmodule

// =============================================================================
// Ripple-carry ALU
// =============================================================================

(* techmap_celltype = "$alu" *)
module _70_wadsum_alu (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH  = 1;
  parameter B_WIDTH  = 1;
  parameter Y_WIDTH  = 1;

  (* force_downto *)
  input [A_WIDTH-1:0] A;
  (* force_downto *)
  input [B_WIDTH-1:0] B;
  input CI, BI;
  (* force_downto *)
  output [Y_WIDTH-1:0] X, Y, CO;

  (* force_downto *)
  wire [Y_WIDTH-1:0] A_buf, B_buf;
  \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) A_conv (.A(A), .Y(A_buf));
  \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) B_conv (.A(B), .Y(B_buf));

  (* force_downto *)
  wire [Y_WIDTH-1:0] AA = A_buf;
  (* force_downto *)
  wire [Y_WIDTH-1:0] BB = BI ? ~B_buf : B_buf;
  (* force_downto *)
  wire [Y_WIDTH:0] carry;

  assign carry[0] = CI;
  assign CO = carry[Y_WIDTH:1];
  assign X = AA ^ BB;

  genvar i;
  generate
    for (i = 0; i < Y_WIDTH; i = i + 1) begin : slice
      \$__wadsum_fa slot (.A(AA[i]), .B(BB[i]), .C(carry[i]), .X(carry[i+1]), .Y(Y[i]));
    end
  endgenerate
endmodule
