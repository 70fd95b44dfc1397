// One lane of the slice logic, from the serializer word to the received word on clk100.
module lane_datapath (
  input  logic        clk100_i,
  input  logic        clk200_i,
  input  logic        rst_ni,
  input  logic        lane_clock_i,
  input  logic [7:0]  lane_data_i,
  input  logic [15:0] tx_data_i,
  input  logic [1:0]  pattern_i,
  output logic [7:0]  serial_data_o,
  output logic [15:0] rx_data_o,
  output logic        rx_valid_o,
  input  logic        fifo_recentre_i,
  output logic        fifo_overflow_o,
  output logic        fifo_underflow_o,
  input  logic        check_clear_i,
  output logic [15:0] check_errors_o,
  output logic [6:0]  align_o,           // 127 with no alignment, 1 lower (mod 127) for sampling 1 UI later
  output logic        align_stable_o,
  input  logic        count_gate_i,
  output logic [15:0] ring_count_o,
  output logic        count_done_o
);

  localparam logic [1:0] PatternPrbs7  = 2'd1;
  localparam logic [1:0] PatternPrbs31 = 2'd2;

  // RESETS
  // Each domain leaves reset on an edge of its own clock, so the 8:16 pairing and the FIFO start cleanly
  logic rst100_n, rst200_n, lane_rst_n;

  sync_2ff u_reset_clk100 (
    .clk_i  (clk100_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst100_n)
  );

  sync_2ff u_reset_clk200 (
    .clk_i  (clk200_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst200_n)
  );

  sync_2ff u_reset_lane (
    .clk_i  (lane_clock_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (lane_rst_n)
  );

  // TRANSMIT
  // The PRBS31 generator and checker hold still unless selected, to save power. The PRBS7 pair always runs,
  // since align_o follows it.
  logic [15:0] prbs7_word, prbs31_word, tx_word_d, tx_word_q;
  logic [6:0] tx_prbs7_state;
  logic [30:0] tx_prbs31_state;
  logic prbs31_selected, tx_toggle_q;

  assign prbs31_selected = pattern_i == PatternPrbs31;

  prbs_generator #(.Order(7), .Tap(6)) u_tx_prbs7 (
    .clk_i    (clk100_i),
    .rst_ni   (rst100_n),
    .enable_i (1'b1),
    .data_o   (prbs7_word),
    .state_o  (tx_prbs7_state)
  );

  prbs_generator #(.Order(31), .Tap(28)) u_tx_prbs31 (
    .clk_i    (clk100_i),
    .rst_ni   (rst100_n),
    .enable_i (prbs31_selected),
    .data_o   (prbs31_word),
    .state_o  (tx_prbs31_state)
  );

  always_comb begin
    unique case (pattern_i)
      PatternPrbs7:  tx_word_d = prbs7_word;
      PatternPrbs31: tx_word_d = prbs31_word;
      default:       tx_word_d = tx_data_i;  // user data
    endcase
  end

  always_ff @(posedge clk100_i or negedge rst100_n) begin
    if (!rst100_n) begin
      tx_word_q   <= '0;
      tx_toggle_q <= 1'b0;
    end else begin
      tx_word_q   <= tx_word_d;
      tx_toggle_q <= ~tx_toggle_q;
    end
  end

  tx_gearbox u_tx_gearbox (
    .clk_i         (clk200_i),
    .rst_ni        (rst200_n),
    .word_i        (tx_word_q),
    .word_toggle_i (tx_toggle_q),
    .data_o        (serial_data_o)
  );

  // RECEIVE
  logic [15:0] lane_word;
  logic lane_word_valid;

  rx_gearbox u_rx_gearbox (
    .clk_i   (lane_clock_i),
    .rst_ni  (lane_rst_n),
    .data_i  (lane_data_i),
    .word_o  (lane_word),
    .valid_o (lane_word_valid)
  );

  lane_fifo u_fifo (
    .wr_clk_i    (lane_clock_i),
    .wr_rst_ni   (lane_rst_n),
    .wr_data_i   (lane_word),
    .wr_valid_i  (lane_word_valid),
    .rd_clk_i    (clk100_i),
    .rd_rst_ni   (rst100_n),
    .recentre_i  (fifo_recentre_i),
    .rd_data_o   (rx_data_o),
    .rd_valid_o  (rx_valid_o),
    .overflow_o  (fifo_overflow_o),
    .underflow_o (fifo_underflow_o)
  );

  // CHECKERS
  logic [6:0] rx_prbs7_state;
  logic [15:0] prbs31_data, prbs7_errors, prbs31_errors;
  logic [30:0] rx_prbs31_state;
  logic prbs7_word_error, prbs31_word_error;

  prbs_checker #(.Order(7), .Tap(6)) u_check_prbs7 (
    .clk_i        (clk100_i),
    .rst_ni       (rst100_n),
    .data_i       (rx_data_o),
    .valid_i      (rx_valid_o),
    .clear_i      (check_clear_i),
    .state_o      (rx_prbs7_state),
    .word_error_o (prbs7_word_error),
    .errors_o     (prbs7_errors)
  );

  assign prbs31_data = prbs31_selected ? rx_data_o : '0;

  prbs_checker #(.Order(31), .Tap(28)) u_check_prbs31 (
    .clk_i        (clk100_i),
    .rst_ni       (rst100_n),
    .data_i       (prbs31_data),
    .valid_i      (rx_valid_o && prbs31_selected),
    .clear_i      (check_clear_i),
    .state_o      (rx_prbs31_state),
    .word_error_o (prbs31_word_error),
    .errors_o     (prbs31_errors)
  );

  assign check_errors_o = prbs31_selected ? prbs31_errors : prbs7_errors;

  align_finder u_align (
    .clk_i          (clk100_i),
    .rst_ni         (rst100_n),
    .tx_state_i     (tx_prbs7_state),
    .rx_state_i     (rx_prbs7_state),
    .word_error_i   (prbs7_word_error),
    .clear_i        (check_clear_i),
    .align_o        (align_o),
    .align_stable_o (align_stable_o)
  );

  // RING COUNTER
  ring_counter u_ring_counter (
    .clk_i       (clk100_i),
    .rst_ni      (rst100_n),
    .lane_clk_i  (lane_clock_i),
    .lane_rst_ni (lane_rst_n),
    .gate_i      (count_gate_i),
    .count_o     (ring_count_o),
    .done_o      (count_done_o)
  );

  logic unused_prbs31;
  assign unused_prbs31 = ^{tx_prbs31_state, rx_prbs31_state, prbs31_word_error};

endmodule
