// -----------------------------------------------------------------------------
// wadsum_cells.v  adder slots onto wadsum cells
// -----------------------------------------------------------------------------

// Passed as ADDER_MAP_FILE, which the flow applies after extract_fa and after
// constants are folded. The $fa map turns the adders that extract_fa finds
// into slots, so they take the same choice below.

`include "wadsum_map.v"

// =============================================================================
// Adder slot
// =============================================================================

(* techmap_celltype = "$__wadsum_fa" *)
module _70_wadsum_slot (A, B, C, X, Y);
  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTVAL_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTVAL_B_ = 0;
  parameter _TECHMAP_CONSTMSK_C_ = 0;
  parameter _TECHMAP_CONSTVAL_C_ = 0;

  input  A, B, C;
  output X, Y;

  // One input tied low leaves a half adder of the other two. Any other
  // constant input is left as gates for the optimiser to fold.
  localparam FREE_A = !_TECHMAP_CONSTMSK_A_;
  localparam FREE_B = !_TECHMAP_CONSTMSK_B_;
  localparam FREE_C = !_TECHMAP_CONSTMSK_C_;
  localparam ZERO_A = _TECHMAP_CONSTMSK_A_ && !_TECHMAP_CONSTVAL_A_;
  localparam ZERO_B = _TECHMAP_CONSTMSK_B_ && !_TECHMAP_CONSTVAL_B_;
  localparam ZERO_C = _TECHMAP_CONSTMSK_C_ && !_TECHMAP_CONSTVAL_C_;

  generate
    if (FREE_A && FREE_B && FREE_C) begin : full
      fa_mirror_x1 adder (.A(A), .B(B), .CI(C), .S(Y), .CO(X));
    end else if (ZERO_C && FREE_A && FREE_B) begin : half_ab
      ha_x1 adder (.A(A), .B(B), .S(Y), .CO(X));
    end else if (ZERO_B && FREE_A && FREE_C) begin : half_ac
      ha_x1 adder (.A(A), .B(C), .S(Y), .CO(X));
    end else if (ZERO_A && FREE_B && FREE_C) begin : half_bc
      ha_x1 adder (.A(B), .B(C), .S(Y), .CO(X));
    end else begin : folded
      assign Y = A ^ B ^ C;
      assign X = (A & B) | (A & C) | (B & C);
    end
  endgenerate
endmodule
