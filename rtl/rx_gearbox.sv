// 8:16 stage pairing two lane words into one word on the lane clock, the first as bits 7:0.
module rx_gearbox (
  input  logic        clk_i,    // lane clock
  input  logic        rst_ni,
  input  logic [7:0]  data_i,
  output logic [15:0] word_o,
  output logic        valid_o
);

  logic second_q;
  logic [7:0] first_q;
  logic [15:0] word_q;
  logic valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      second_q <= 1'b0;
      first_q  <= '0;
      word_q   <= '0;
      valid_q  <= 1'b0;
    end else begin
      second_q <= ~second_q;
      valid_q  <= second_q;
      if (second_q) begin
        word_q <= {data_i, first_q};
      end else begin
        first_q <= data_i;
      end
    end
  end

  assign word_o  = word_q;
  assign valid_o = valid_q;

endmodule
