// ------------------------------------------------------------------
// block_routed_swapped.v    routed block whose voter is a kit cell
// ------------------------------------------------------------------

module case_block (a, b, c, clk, y, q, x);
  input a, b, c, clk;
  output y, q, x;
  wire n1;

  (* src = "case.v:9" *)
  sg13g2_a21o_1 vote (.A1(a), .A2(b), .B1(c), .X(y));
  idv_dfftmr_1 \chain_stage[0].register  (.D(a), .CLK(clk), .Q(q));
  idv_tfilt_s_1 filter (.A(b), .X(n1));
  sg13g2_buf_1 _4_ (.A(n1), .X(x));
endmodule
