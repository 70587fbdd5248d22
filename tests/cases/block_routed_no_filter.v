// ------------------------------------------------------------------
// block_routed_no_filter.v    routed block whose filter was removed
// ------------------------------------------------------------------

module case_block (a, b, c, clk, y, q, x);
  input a, b, c, clk;
  output y, q, x;
  wire n1;

  (* src = "case.v:9" *)
  idv_maj3_1 vote (.A(a), .B(b), .C(c), .Y(y));
  idv_dfftmr_1 \chain_stage[0].register  (.D(a), .CLK(clk), .Q(q));
  assign n1 = b;
  sg13g2_buf_1 _4_ (.A(n1), .X(x));
endmodule
