// ------------------------------------------------------------------
// idv_mai3_1.v    inverting majority of three
// ------------------------------------------------------------------

module idv_mai3_1 (A, B, C, Y);
  input  A, B, C;
  output Y;

  assign Y = ~((A & B) | (B & C) | (A & C));
endmodule
