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
  output logic [6:0]  align_o,
  output logic        align_stable_o,
  input  logic        count_gate_i,
  output logic [15:0] ring_count_o,
  output logic        count_done_o
);

  assign serial_data_o    = 8'd0;
  assign rx_data_o        = 16'd0;
  assign rx_valid_o       = 1'b0;
  assign fifo_overflow_o  = 1'b0;
  assign fifo_underflow_o = 1'b0;
  assign check_errors_o   = 16'd0;
  assign align_o          = 7'd0;
  assign align_stable_o   = 1'b0;
  assign ring_count_o     = 16'd0;
  assign count_done_o     = 1'b0;

  logic unused;
  assign unused = ^{clk100_i, clk200_i, rst_ni, lane_clock_i, lane_data_i, tx_data_i, pattern_i,
                    fifo_recentre_i, check_clear_i, count_gate_i};

endmodule
