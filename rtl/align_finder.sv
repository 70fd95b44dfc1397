// Bit alignment of the received PRBS7 stream against the lane's own transmit generator.
module align_finder (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [6:0] tx_state_i,
  input  logic [6:0] rx_state_i,
  input  logic       word_error_i,
  input  logic       clear_i,
  output logic [6:0] align_o,        // 0 to 126, or NoAlign
  output logic       align_stable_o
);

  localparam logic [6:0] NoAlign = 7'd127;

  // Position of each state in the sequence from the all-ones state. State 0 is never reached and reads NoAlign.
  function automatic logic [128*7-1:0] index_table();
    logic [128*7-1:0] positions;
    logic [6:0] state;
    positions = '0;
    positions[6:0] = NoAlign;
    state = 7'h7f;
    for (int step = 0; step < 127; step++) begin
      positions[7*state +: 7] = 7'(step);
      state = {state[5:0], state[6] ^ state[5]};
    end
    return positions;
  endfunction

  localparam logic [128*7-1:0] IndexTable = index_table();

  logic [6:0] tx_index_q, rx_index_q;
  logic [7:0] difference;
  logic [6:0] offset;
  logic [6:0] align_d, align_q;
  logic stable_d, stable_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_index_q <= NoAlign;
      rx_index_q <= NoAlign;
    end else begin
      tx_index_q <= IndexTable[7*tx_state_i +: 7];
      rx_index_q <= IndexTable[7*rx_state_i +: 7];
    end
  end

  // Difference modulo 127
  assign difference = {1'b0, tx_index_q} + 8'd127 - {1'b0, rx_index_q};
  assign offset     = 7'(difference >= 8'd127 ? difference - 8'd127 : difference);

  always_comb begin
    if (tx_index_q == NoAlign || rx_index_q == NoAlign) begin
      align_d = NoAlign;
    end else begin
      align_d = offset;
    end
  end

  always_comb begin
    stable_d = stable_q;
    if (clear_i) begin
      stable_d = 1'b1;
    end else if (word_error_i || align_d != align_q || align_d == NoAlign) begin
      stable_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      align_q  <= NoAlign;
      stable_q <= 1'b0;
    end else begin
      align_q  <= align_d;
      stable_q <= stable_d;
    end
  end

  assign align_o        = align_q;
  assign align_stable_o = stable_q;

endmodule
