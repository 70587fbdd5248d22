// ------------------------------------------------------------------
// idv_maj3_1.v    behaviour with path delays
// ------------------------------------------------------------------

// Written by identicalvoter.models.verilog from cells/idv_maj3_1.v and build/lib/tt/identicalvoter_tt.lib.
// Each path delay is the default arc of corner tt, the slowest side state,
// at an input slew of 0.0186 ns and a load of 0.004 pF.

`timescale 1ns / 1ps

module idv_maj3_1 (A, B, C, Y);
  input  A, B, C;
  output Y;

  assign Y = (A & B) | (B & C) | (A & C);

  specify
    (A => Y) = (0.105, 0.129);
    (B => Y) = (0.105, 0.132);
    (C => Y) = (0.096, 0.112);
  endspecify
endmodule
