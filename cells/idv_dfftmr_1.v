// ------------------------------------------------------------------
// idv_dfftmr_1.v    triplicated D flip-flop, rising edge
// ------------------------------------------------------------------

module idv_dfftmr_1 (D, CLK, Q);
  input  D, CLK;
  output Q;

  reg copy1, copy2, copy3;

  always @(posedge CLK) begin
    copy1 <= D;
    copy2 <= D;
    copy3 <= D;
  end

  assign Q = (copy1 & copy2) | (copy2 & copy3) | (copy1 & copy3);
endmodule
