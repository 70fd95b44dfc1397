// Eight-word asynchronous FIFO from the lane clock into clk100, with Gray pointers and a re-centre.
module lane_fifo #(
  parameter int unsigned Width      = 16,
  parameter logic [3:0]  StartLevel = 4'd2  // read side's view of the occupancy when reading starts
) (
  input  logic             wr_clk_i,
  input  logic             wr_rst_ni,
  input  logic [Width-1:0] wr_data_i,
  input  logic             wr_valid_i,

  input  logic             rd_clk_i,
  input  logic             rd_rst_ni,
  input  logic             recentre_i,
  output logic [Width-1:0] rd_data_o,
  output logic             rd_valid_o,
  output logic             overflow_o,
  output logic             underflow_o
);

  typedef enum logic [1:0] {
    FLUSH, // wait for the write side to empty
    RELEASE, // wait for the write side to resume
    FILL,
    RUN
  } read_state_e;

  function automatic logic [3:0] gray_to_binary(logic [3:0] gray);
    return {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], gray[3] ^ gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  logic [Width-1:0] memory_q [8];
  logic [3:0] wr_ptr_q, wr_gray_q, wr_gray_sync;
  logic [3:0] rd_ptr_q, rd_gray_q, rd_gray_sync;
  logic flush_q, flush_sync, flush_ack_q, flush_ack_sync;
  logic overflow_q, overflow_sync;

  // WRITE SIDE
  logic [3:0] wr_ptr_d, rd_ptr_seen;
  logic wr_enable, full;

  sync_2ff #(.Width(4)) u_sync_rd_gray (
    .clk_i  (wr_clk_i),
    .rst_ni (wr_rst_ni),
    .d_i    (rd_gray_q),
    .q_o    (rd_gray_sync)
  );

  sync_2ff u_sync_flush (
    .clk_i  (wr_clk_i),
    .rst_ni (wr_rst_ni),
    .d_i    (flush_q),
    .q_o    (flush_sync)
  );

  assign rd_ptr_seen = gray_to_binary(rd_gray_sync);
  assign full        = (wr_ptr_q ^ rd_ptr_seen) == 4'b1000;

  // Writing resumes one cycle after the flush request falls, so the read pointer's jump to zero has settled
  assign wr_enable = wr_valid_i && !flush_sync && !flush_ack_q;
  assign wr_ptr_d  = wr_ptr_q + 4'd1;

  always_ff @(posedge wr_clk_i or negedge wr_rst_ni) begin
    if (!wr_rst_ni) begin
      wr_ptr_q    <= '0;
      wr_gray_q   <= '0;
      flush_ack_q <= 1'b0;
      overflow_q  <= 1'b0;
    end else begin
      flush_ack_q <= flush_sync;
      if (flush_sync) begin
        wr_ptr_q   <= '0;
        wr_gray_q  <= '0;
        overflow_q <= 1'b0;
      end else if (wr_enable && full) begin
        overflow_q <= 1'b1;
      end else if (wr_enable) begin
        wr_ptr_q  <= wr_ptr_d;
        wr_gray_q <= wr_ptr_d ^ (wr_ptr_d >> 1);
      end
    end
  end

  always_ff @(posedge wr_clk_i) begin
    if (wr_enable && !full) begin
      memory_q[wr_ptr_q[2:0]] <= wr_data_i;
    end
  end

  // READ SIDE
  read_state_e state_d, state_q;
  logic [3:0] rd_ptr_d, wr_ptr_seen, occupancy;
  logic rd_enable, underflow_d, underflow_q;
  logic [Width-1:0] rd_data_q;
  logic rd_valid_q;

  sync_2ff #(.Width(4)) u_sync_wr_gray (
    .clk_i  (rd_clk_i),
    .rst_ni (rd_rst_ni),
    .d_i    (wr_gray_q),
    .q_o    (wr_gray_sync)
  );

  sync_2ff u_sync_flush_ack (
    .clk_i  (rd_clk_i),
    .rst_ni (rd_rst_ni),
    .d_i    (flush_ack_q),
    .q_o    (flush_ack_sync)
  );

  sync_2ff u_sync_overflow (
    .clk_i  (rd_clk_i),
    .rst_ni (rd_rst_ni),
    .d_i    (overflow_q),
    .q_o    (overflow_sync)
  );

  assign wr_ptr_seen = gray_to_binary(wr_gray_sync);
  assign occupancy   = wr_ptr_seen - rd_ptr_q;
  assign rd_enable   = state_q == RUN && occupancy != 4'd0;

  always_comb begin
    state_d     = state_q;
    rd_ptr_d    = rd_ptr_q;
    underflow_d = underflow_q;
    unique case (state_q)
      FLUSH: begin
        if (flush_ack_sync) begin
          state_d  = RELEASE;
          rd_ptr_d = '0;
        end
      end
      RELEASE: begin
        if (!flush_ack_sync) begin
          state_d = FILL;
        end
      end
      FILL: begin
        if (occupancy >= StartLevel) begin
          state_d = RUN;
        end
      end
      RUN: begin
        if (rd_enable) begin
          rd_ptr_d = rd_ptr_q + 4'd1;
        end else begin
          underflow_d = 1'b1;
        end
      end
      default: state_d = FLUSH;
    endcase
    if (recentre_i) begin
      state_d     = FLUSH;
      underflow_d = 1'b0;
    end
  end

  always_ff @(posedge rd_clk_i or negedge rd_rst_ni) begin
    if (!rd_rst_ni) begin
      state_q     <= FILL;
      rd_ptr_q    <= '0;
      rd_gray_q   <= '0;
      underflow_q <= 1'b0;
      flush_q     <= 1'b0;
      rd_data_q   <= '0;
      rd_valid_q  <= 1'b0;
    end else begin
      state_q     <= state_d;
      rd_ptr_q    <= rd_ptr_d;
      rd_gray_q   <= rd_ptr_d ^ (rd_ptr_d >> 1);
      underflow_q <= underflow_d;
      flush_q     <= state_d == FLUSH;
      rd_valid_q  <= rd_enable;
      if (rd_enable) begin
        rd_data_q <= memory_q[rd_ptr_q[2:0]];
      end
    end
  end

  assign rd_data_o   = rd_data_q;
  assign rd_valid_o  = rd_valid_q;
  assign overflow_o  = overflow_sync && (state_q == FILL || state_q == RUN);
  assign underflow_o = underflow_q;

endmodule
