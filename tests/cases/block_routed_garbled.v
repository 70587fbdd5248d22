// ------------------------------------------------------------------
// block_routed_garbled.v    routed block with a statement cut short
// ------------------------------------------------------------------

module case_block (a, b, c, clk, y, q, x);
  input a, b, c, clk;
  output y, q, x;
  wire n1;

  (* src = "case.v:9" *)
  idv_maj3_1 vote .A(a);
  idv_dfftmr_1 \chain_stage[0].register  (.D(a), .CLK(clk), .Q(q));
  idv_tfilt_s_1 filter (.A(b), .X(n1));
  sg13g2_buf_1 _4_ (.A(n1), .X(x));
endmodule
