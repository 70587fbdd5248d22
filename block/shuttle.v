// ------------------------------------------------------------------
// shuttle.v    shuttle test block of the row cells
// ------------------------------------------------------------------

module shuttle (ring_enable, ring_out, chain_clk, chain_d, chain_q, vote_a, vote_b, vote_c, vote_y,
                filter_a, filter_x);
  input  ring_enable, chain_clk, chain_d, vote_a, vote_b, vote_c, filter_a;
  output ring_out, chain_q, vote_y, filter_x;

  localparam STAGES = 11;
  localparam LENGTH = 32;

  // Ring. The first stage takes B from the enable, so that with the enable low the
  // ring rests in alternating levels. Every other stage inverts A with B high, C low.
  wire [STAGES-1:0] ring;

  idv_mai3_1 ring_0 (.A(ring[STAGES-1]), .B(ring_enable), .C(1'b0), .Y(ring[0]));

  genvar stage;
  generate
    for (stage = 1; stage < STAGES; stage = stage + 1) begin : ring_stage
      idv_mai3_1 inverter (.A(ring[stage-1]), .B(1'b1), .C(1'b0), .Y(ring[stage]));
    end
  endgenerate

  sg13g2_buf_1 ring_buffer (.A(ring[STAGES-1]), .X(ring_out));

  // Register chain
  wire [LENGTH:0] chain;

  assign chain[0] = chain_d;

  genvar position;
  generate
    for (position = 0; position < LENGTH; position = position + 1) begin : chain_stage
      idv_dfftmr_1 register (.D(chain[position]), .CLK(chain_clk), .Q(chain[position+1]));
    end
  endgenerate

  assign chain_q = chain[LENGTH];

  // Other row cells
  idv_maj3_1    vote   (.A(vote_a), .B(vote_b), .C(vote_c), .Y(vote_y));
  idv_tfilt_s_1 filter (.A(filter_a), .X(filter_x));
endmodule
