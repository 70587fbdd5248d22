// ------------------------------------------------------------------
// idv_tfilt_s_1.v    short transient filter, logically a buffer
// ------------------------------------------------------------------

module idv_tfilt_s_1 (A, X);
  input  A;
  output X;

  assign X = A;
endmodule
