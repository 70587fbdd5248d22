// ------------------------------------------------------------------
// idv_maj3_1.v    majority of three
// ------------------------------------------------------------------

module idv_maj3_1 (A, B, C, Y);
  input  A, B, C;
  output Y;

  assign Y = (A & B) | (B & C) | (A & C);
endmodule
