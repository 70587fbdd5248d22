// ------------------------------------------------------------------
// idv_dfftmr_1.v    behaviour with path delays and timing checks
// ------------------------------------------------------------------

// Written by identicalvoter.models.verilog from cells/idv_dfftmr_1.v and build/lib/tt/identicalvoter_tt.lib.
// The path delay is the CLK to Q arc of corner tt at a clock slew of
// 0.0186 ns and a load of 0.004 pF. The timing checks are taken at data and clock
// slews of 0.0186 ns.

`timescale 1ns / 1ps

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

  specify
    (posedge CLK => (Q +: D)) = (0.184, 0.192);
    $setuphold(posedge CLK, posedge D, 0.206, -0.151);
    $setuphold(posedge CLK, negedge D, 0.186, -0.106);
    $width(posedge CLK, 0.094);
    $width(negedge CLK, 0.201);
  endspecify
endmodule
