// ------------------------------------------------------------------
// models_reg.v    a model with a register, which the reader refuses
// ------------------------------------------------------------------

module case_reg (D, CLK, Q);
  input  D, CLK;
  output Q;
  reg    Q;

  always @(posedge CLK) Q <= D;
endmodule
