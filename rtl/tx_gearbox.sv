// 16:8 stage sending each clk100 word as two clk200 words, bits 7:0 first.
module tx_gearbox (
  input  logic        clk_i,          // clk200
  input  logic        rst_ni,
  input  logic [15:0] word_i,         // clk100 domain
  input  logic        word_toggle_i,  // clk100 domain, flips with every new word
  output logic [7:0]  data_o
);

  // The clk100 word and its toggle are taken at every clk200 edge. Whether the edge shared with clk100 sees the
  // old or the new word, each word is held for exactly two clk200 edges and the toggle's change marks the first.
  logic [16:0] capture_q;
  logic toggle_q;
  logic [7:0] data_d, data_q;

  assign data_d = (capture_q[16] != toggle_q) ? capture_q[7:0] : capture_q[15:8];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      capture_q <= '0;
      toggle_q  <= 1'b0;
      data_q    <= '0;
    end else begin
      capture_q <= {word_toggle_i, word_i};
      toggle_q  <= capture_q[16];
      data_q    <= data_d;
    end
  end

  assign data_o = data_q;

endmodule
