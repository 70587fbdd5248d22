// ------------------------------------------------------------------
// idv_tfilt_s_1.v    behaviour with path delays
// ------------------------------------------------------------------

// Written by identicalvoter.models.verilog from cells/idv_tfilt_s_1.v and build/lib/tt/identicalvoter_tt.lib.
// Each path delay is the default arc of corner tt, the slowest side state,
// at an input slew of 0.0186 ns and a load of 0.004 pF.

`timescale 1ns / 1ps

module idv_tfilt_s_1 (A, X);
  input  A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.512, 0.490);
  endspecify
endmodule
