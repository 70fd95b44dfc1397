// Register block of the slice, on clk100.
module registers (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Bus
  input  logic [5:0]  address_i,
  input  logic [15:0] write_data_i,
  input  logic        write_i,
  input  logic        read_i,
  output logic [15:0] read_data_o,

  // Control
  output logic        band_start_o,
  output logic        train_start_o,
  output logic        fifo_recentre_o,
  output logic        check_clear_o,
  output logic [1:0]  pattern_o,
  output logic [15:0] band_count_cycles_o,
  output logic [15:0] band_target_o,
  output logic [7:0]  settle_o,
  output logic [7:0]  settle_edge_o,
  output logic [7:0]  pipeline_o,
  output logic [7:0]  count_o,
  output logic [15:0] timeout_o,
  output logic [9:0]  ui_span_o,
  output logic [3:0]  lane_select_o,
  output logic        band_write_o,
  output logic        detune_write_o,
  output logic [6:0]  band_value_o,
  output logic [5:0]  detune_value_o,

  // Status
  input  logic        band_busy_i,
  input  logic        train_busy_i,
  input  logic        band_done_i,
  input  logic        train_done_i,
  input  logic [15:0] band_fail_i,
  input  logic [15:0] lane_fail_i,
  input  logic [15:0] fifo_error_i,
  input  logic [6:0]  lane_band_i,
  input  logic [5:0]  lane_detune_i,
  input  logic [15:0] lane_errors_i,
  input  logic [6:0]  lane_align_i,
  input  logic        lane_align_stable_i,
  input  logic [15:0] lane_count_i,
  input  logic [15:0] train_cycles_i
);

  // ADDRESS MAP
  localparam logic [5:0] AddrControl         = 6'h00;
  localparam logic [5:0] AddrStatus          = 6'h01;
  localparam logic [5:0] AddrLaneFail        = 6'h02;
  localparam logic [5:0] AddrBandFail        = 6'h03;
  localparam logic [5:0] AddrFifoError       = 6'h04;
  localparam logic [5:0] AddrBandCountCycles = 6'h05;
  localparam logic [5:0] AddrBandTarget      = 6'h06;
  localparam logic [5:0] AddrSettle          = 6'h07;
  localparam logic [5:0] AddrSettleEdge      = 6'h08;
  localparam logic [5:0] AddrPipeline        = 6'h09;
  localparam logic [5:0] AddrCount           = 6'h0a;
  localparam logic [5:0] AddrTimeout         = 6'h0b;
  localparam logic [5:0] AddrUiSpan          = 6'h0c;
  localparam logic [5:0] AddrLaneSelect      = 6'h0d;
  localparam logic [5:0] AddrLaneBand        = 6'h0e;
  localparam logic [5:0] AddrLaneDetune      = 6'h0f;
  localparam logic [5:0] AddrLaneErrors      = 6'h10;
  localparam logic [5:0] AddrLaneAlign       = 6'h11;
  localparam logic [5:0] AddrLaneCount       = 6'h12;
  localparam logic [5:0] AddrTrainCycles     = 6'h13;

  logic [1:0]  pattern_q;
  logic [15:0] band_count_cycles_q, band_target_q, timeout_q;
  logic [7:0]  settle_q, settle_edge_q, pipeline_q, count_q;
  logic [9:0]  ui_span_q;
  logic [3:0]  lane_select_q;
  logic [15:0] read_data_q;

  // WRITES
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pattern_q           <= 2'd0;
      band_count_cycles_q <= 16'd256;
      band_target_q       <= 16'd512;
      settle_q            <= 8'd8;
      settle_edge_q       <= 8'd12;
      pipeline_q          <= 8'd10;
      count_q             <= 8'd16;
      timeout_q           <= 16'd2000;
      ui_span_q           <= 10'd256;
      lane_select_q       <= 4'd0;
    end else if (write_i) begin
      unique case (address_i)
        AddrControl:         pattern_q           <= write_data_i[5:4];
        AddrBandCountCycles: band_count_cycles_q <= write_data_i;
        AddrBandTarget:      band_target_q       <= write_data_i;
        AddrSettle:          settle_q            <= write_data_i[7:0];
        AddrSettleEdge:      settle_edge_q       <= write_data_i[7:0];
        AddrPipeline:        pipeline_q          <= write_data_i[7:0];
        AddrCount:           count_q             <= write_data_i[7:0];
        AddrTimeout:         timeout_q           <= write_data_i;
        AddrUiSpan:          ui_span_q           <= write_data_i[9:0];
        AddrLaneSelect:      lane_select_q       <= write_data_i[3:0];
        default: ;
      endcase
    end
  end

  // Command bits of CONTROL are single-cycle strobes and read back as zero
  assign band_start_o    = write_i && address_i == AddrControl && write_data_i[0];
  assign train_start_o   = write_i && address_i == AddrControl && write_data_i[1];
  assign fifo_recentre_o = write_i && address_i == AddrControl && write_data_i[2];
  assign check_clear_o   = write_i && address_i == AddrControl && write_data_i[3];
  assign band_write_o    = write_i && address_i == AddrLaneBand;
  assign detune_write_o  = write_i && address_i == AddrLaneDetune;
  assign band_value_o    = write_data_i[6:0];
  assign detune_value_o  = write_data_i[5:0];

  assign pattern_o           = pattern_q;
  assign band_count_cycles_o = band_count_cycles_q;
  assign band_target_o       = band_target_q;
  assign settle_o            = settle_q;
  assign settle_edge_o       = settle_edge_q;
  assign pipeline_o          = pipeline_q;
  assign count_o             = count_q;
  assign timeout_o           = timeout_q;
  assign ui_span_o           = ui_span_q;
  assign lane_select_o       = lane_select_q;

  // READS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      read_data_q <= 16'd0;
    end else if (read_i) begin
      unique case (address_i)
        AddrControl:         read_data_q <= {10'd0, pattern_q, 4'd0};
        AddrStatus:          read_data_q <= {12'd0, train_done_i, band_done_i, train_busy_i, band_busy_i};
        AddrLaneFail:        read_data_q <= lane_fail_i;
        AddrBandFail:        read_data_q <= band_fail_i;
        AddrFifoError:       read_data_q <= fifo_error_i;
        AddrBandCountCycles: read_data_q <= band_count_cycles_q;
        AddrBandTarget:      read_data_q <= band_target_q;
        AddrSettle:          read_data_q <= {8'd0, settle_q};
        AddrSettleEdge:      read_data_q <= {8'd0, settle_edge_q};
        AddrPipeline:        read_data_q <= {8'd0, pipeline_q};
        AddrCount:           read_data_q <= {8'd0, count_q};
        AddrTimeout:         read_data_q <= timeout_q;
        AddrUiSpan:          read_data_q <= {6'd0, ui_span_q};
        AddrLaneSelect:      read_data_q <= {12'd0, lane_select_q};
        AddrLaneBand:        read_data_q <= {9'd0, lane_band_i};
        AddrLaneDetune:      read_data_q <= {10'd0, lane_detune_i};
        AddrLaneErrors:      read_data_q <= lane_errors_i;
        AddrLaneAlign:       read_data_q <= {8'd0, lane_align_stable_i, lane_align_i};
        AddrLaneCount:       read_data_q <= lane_count_i;
        AddrTrainCycles:     read_data_q <= train_cycles_i;
        default:             read_data_q <= 16'd0;
      endcase
    end
  end

  assign read_data_o = read_data_q;

endmodule
