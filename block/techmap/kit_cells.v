// -----------------------------------------------------------------------------
// kit_cells.v  adder slots onto kit gates
// -----------------------------------------------------------------------------

// ADDER_MAP_FILE of the kit-only runs. The slots of wadsum_map.v become plain
// gates for ABC, so a kit-only run keeps the wadsum run's adder structure and
// only the cells differ.

(* techmap_celltype = "$__wadsum_fa" *)
module _70_kit_slot (A, B, C, X, Y);
  input  A, B, C;
  output X, Y;

  assign Y = A ^ B ^ C;
  assign X = (A & B) | (A & C) | (B & C);
endmodule
