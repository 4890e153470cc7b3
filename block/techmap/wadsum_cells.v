// -----------------------------------------------------------------------------
// wadsum_cells.v  adder slots onto wadsum cells
// -----------------------------------------------------------------------------

// Passed as ADDER_MAP_FILE, which the flow applies after extract_fa and after
// constants are folded.

// =============================================================================
// Adders found by extract_fa
// =============================================================================

(* techmap_celltype = "$fa" *)
module _70_extracted_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  parameter _TECHMAP_CONSTMSK_C_ = 0;

  (* force_downto *)
  input [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  // extract_fa also pairs inverted inputs into half adders, which then cost
  // two inverters, so its half adders are left to the gate mapper.
  wire _TECHMAP_FAIL_ = |_TECHMAP_CONSTMSK_C_;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      \$__wadsum_fa slot (.A(A[i]), .B(B[i]), .C(C[i]), .X(X[i]), .Y(Y[i]));
    end
  endgenerate
endmodule

// =============================================================================
// Adder slot
// =============================================================================

// A slot that folds leaves its outputs as plain connections, so a slot it
// feeds sees the constant on the next pass. Each slot is therefore mapped
// again, up to PASSES times, before it becomes a cell, which lets a chain of
// zero-fed slots in a multiplier's array fold all the way down.

(* techmap_celltype = "$__wadsum_fa" *)
module _70_wadsum_slot (A, B, C, X, Y);
  parameter PASS   = 0;
  parameter PASSES = 16;
  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTVAL_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTVAL_B_ = 0;
  parameter _TECHMAP_CONSTMSK_C_ = 0;
  parameter _TECHMAP_CONSTVAL_C_ = 0;

  input  A, B, C;
  output X, Y;

  localparam integer TIED = (_TECHMAP_CONSTMSK_A_ ? 1 : 0) + (_TECHMAP_CONSTMSK_B_ ? 1 : 0)
                          + (_TECHMAP_CONSTMSK_C_ ? 1 : 0);
  localparam integer ONES = (_TECHMAP_CONSTMSK_A_ && _TECHMAP_CONSTVAL_A_ === 1'b1 ? 1 : 0)
                          + (_TECHMAP_CONSTMSK_B_ && _TECHMAP_CONSTVAL_B_ === 1'b1 ? 1 : 0)
                          + (_TECHMAP_CONSTMSK_C_ && _TECHMAP_CONSTVAL_C_ === 1'b1 ? 1 : 0);

  wire first  = !_TECHMAP_CONSTMSK_A_ ? A : !_TECHMAP_CONSTMSK_B_ ? B : C;
  wire second = !_TECHMAP_CONSTMSK_A_ && !_TECHMAP_CONSTMSK_B_ ? B : C;

  generate
    if ((TIED == 0 || (TIED == 1 && ONES == 0)) && PASS < PASSES) begin : again
      \$__wadsum_fa #(.PASS(PASS + 1)) slot (.A(A), .B(B), .C(C), .X(X), .Y(Y));
    end else if (TIED == 0) begin : full
      fa_mirror_x1 adder (.A(A), .B(B), .CI(C), .S(Y), .CO(X));
    end else if (TIED == 1 && ONES == 0) begin : half
      ha_x1 adder (.A(first), .B(second), .S(Y), .CO(X));
    end else if (TIED == 1) begin : half_and_one
      assign Y = ~(first ^ second);
      assign X = first | second;
    end else if (TIED == 2) begin : one_free
      assign Y = ONES == 1 ? ~first : first;
      assign X = ONES == 0 ? 1'b0 : ONES == 2 ? 1'b1 : first;
    end else begin : constant
      assign Y = ONES % 2;
      assign X = ONES >= 2;
    end
  endgenerate
endmodule
