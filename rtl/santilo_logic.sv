// Logic of the Santilo slice: sixteen lane datapaths, band trim, deskew training and registers.
module santilo_logic #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk100_i,
  input  logic                clk200_i,
  input  logic                rst_ni,

  // Lanes
  output logic [Lanes*8-1:0]  serial_data_o,
  input  logic [Lanes*8-1:0]  lane_data_i,
  input  logic [Lanes-1:0]    lane_clock_i,
  output logic [Lanes*7-1:0]  band_o,
  output logic [Lanes*6-1:0]  detune_o,
  output logic [Lanes-1:0]    inject_enable_o,
  input  logic [Lanes*16-1:0] tx_data_i,
  output logic [Lanes*16-1:0] rx_data_o,

  // Registers
  input  logic [5:0]          address_i,
  input  logic [15:0]         write_data_i,
  input  logic                write_i,
  input  logic                read_i,
  output logic [15:0]         read_data_o
);

  localparam logic [1:0] PatternPrbs7 = 2'd1;
  localparam logic [5:0] MidCode      = 6'd32;

  // RESET
  // The control's own reset is released on clk100; each lane datapath synchronises its own domains
  logic rst_control_n;

  sync_2ff u_reset_sync (
    .clk_i  (clk100_i),
    .rst_ni,
    .d_i    (1'b1),
    .q_o    (rst_control_n)
  );

  // REGISTERS
  logic        band_start, train_start, user_recentre, user_check_clear;
  logic [1:0]  user_pattern;
  logic [15:0] band_count_cycles, band_target, timeout;
  logic [7:0]  settle, settle_edge, pipeline, count_cycles;
  logic [9:0]  ui_span;
  logic [3:0]  lane_select;
  logic        band_write, detune_write;
  logic [6:0]  band_value;
  logic [5:0]  detune_value;

  logic        band_busy, band_done, train_busy, train_done;
  logic [Lanes-1:0] band_fail, lane_fail, fifo_error;
  logic [15:0] train_cycles;

  logic [Lanes*7-1:0]  align;
  logic [Lanes-1:0]    align_stable;
  logic [Lanes*16-1:0] check_errors, ring_count;
  logic [Lanes-1:0]    count_done, fifo_overflow, fifo_underflow, rx_valid;
  logic [Lanes*7-1:0]  band;
  logic [Lanes*6-1:0]  train_detune;

  registers u_registers (
    .clk_i               (clk100_i),
    .rst_ni              (rst_control_n),
    .address_i,
    .write_data_i,
    .write_i,
    .read_i,
    .read_data_o,
    .band_start_o        (band_start),
    .train_start_o       (train_start),
    .fifo_recentre_o     (user_recentre),
    .check_clear_o       (user_check_clear),
    .pattern_o           (user_pattern),
    .band_count_cycles_o (band_count_cycles),
    .band_target_o       (band_target),
    .settle_o            (settle),
    .settle_edge_o       (settle_edge),
    .pipeline_o          (pipeline),
    .count_o             (count_cycles),
    .timeout_o           (timeout),
    .ui_span_o           (ui_span),
    .lane_select_o       (lane_select),
    .band_write_o        (band_write),
    .detune_write_o      (detune_write),
    .band_value_o        (band_value),
    .detune_value_o      (detune_value),
    .band_busy_i         (band_busy),
    .train_busy_i        (train_busy),
    .band_done_i         (band_done),
    .train_done_i        (train_done),
    .band_fail_i         (band_fail),
    .lane_fail_i         (lane_fail),
    .fifo_error_i        (fifo_error),
    .lane_band_i         (band[lane_select*7 +: 7]),
    .lane_detune_i       (detune_o[lane_select*6 +: 6]),
    .lane_errors_i       (check_errors[lane_select*16 +: 16]),
    .lane_align_i        (align[lane_select*7 +: 7]),
    .lane_align_stable_i (align_stable[lane_select]),
    .lane_count_i        (ring_count[lane_select*16 +: 16]),
    .train_cycles_i      (train_cycles)
  );

  // BAND TRIM
  logic band_gate, band_inject;

  band_trim #(
    .Lanes (Lanes)
  ) u_band_trim (
    .clk_i           (clk100_i),
    .rst_ni          (rst_control_n),
    .start_i         (band_start && !train_busy),
    .count_cycles_i  (band_count_cycles),
    .target_i        (band_target),
    .settle_i        (settle_edge),
    .ring_count_i    (ring_count),
    .count_done_i    (count_done),
    .count_gate_o    (band_gate),
    .override_i      (band_write),
    .override_lane_i (lane_select),
    .override_band_i (band_value),
    .band_o          (band),
    .inject_enable_o (band_inject),
    .busy_o          (band_busy),
    .done_o          (band_done),
    .fail_o          (band_fail)
  );

  // DESKEW TRAINING
  logic             train_gate, train_check_clear;
  logic [Lanes-1:0] train_recentre;

  deskew_train #(
    .Lanes (Lanes)
  ) u_deskew_train (
    .clk_i           (clk100_i),
    .rst_ni          (rst_control_n),
    .start_i         (train_start && !band_busy),
    .settle_i        (settle),
    .settle_edge_i   (settle_edge),
    .pipeline_i      (pipeline),
    .count_i         (count_cycles),
    .timeout_i       (timeout),
    .ui_span_i       (ui_span),
    .align_i         (align),
    .align_stable_i  (align_stable),
    .check_errors_i  (check_errors),
    .ring_count_i    (ring_count),
    .count_done_i    (count_done),
    .count_gate_o    (train_gate),
    .check_clear_o   (train_check_clear),
    .fifo_recentre_o (train_recentre),
    .override_i      (detune_write),
    .override_lane_i (lane_select),
    .override_code_i (detune_value),
    .detune_o        (train_detune),
    .busy_o          (train_busy),
    .done_o          (train_done),
    .fail_o          (lane_fail),
    .train_cycles_o  (train_cycles)
  );

  // LANES
  logic [1:0] pattern;
  logic       count_gate;
  assign pattern    = train_busy ? PatternPrbs7 : user_pattern;
  assign count_gate = band_gate || train_gate;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    lane_datapath u_lane (
      .clk100_i,
      .clk200_i,
      .rst_ni,
      .lane_clock_i     (lane_clock_i[lane]),
      .lane_data_i      (lane_data_i[lane*8 +: 8]),
      .tx_data_i        (tx_data_i[lane*16 +: 16]),
      .pattern_i        (pattern),
      .serial_data_o    (serial_data_o[lane*8 +: 8]),
      .rx_data_o        (rx_data_o[lane*16 +: 16]),
      .rx_valid_o       (rx_valid[lane]),
      .fifo_recentre_i  (train_recentre[lane] || user_recentre),
      .fifo_overflow_o  (fifo_overflow[lane]),
      .fifo_underflow_o (fifo_underflow[lane]),
      .check_clear_i    (train_check_clear || user_check_clear),
      .check_errors_o   (check_errors[lane*16 +: 16]),
      .align_o          (align[lane*7 +: 7]),
      .align_stable_o   (align_stable[lane]),
      .count_gate_i     (count_gate),
      .ring_count_o     (ring_count[lane*16 +: 16]),
      .count_done_o     (count_done[lane])
    );

    // Band trim counts every ring at the mid detune code with its injection off
    assign band_o[lane*7 +: 7]   = band[lane*7 +: 7];
    assign detune_o[lane*6 +: 6] = band_busy ? MidCode : train_detune[lane*6 +: 6];
    assign inject_enable_o[lane] = band_inject;
    assign fifo_error[lane]      = fifo_overflow[lane] || fifo_underflow[lane];
  end

  // The link layer takes rx_data_o on every clk100 cycle, so the valid flag stays inside
  logic unused_rx_valid;
  assign unused_rx_valid = ^rx_valid;

endmodule
