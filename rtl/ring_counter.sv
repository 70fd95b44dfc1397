// Counter of lane clock rising edges over a gate set on clk100, with the count handed back to clk100.
module ring_counter #(
  parameter int unsigned AckTimeout = 32  // clk100 cycles after the gate falls
) (
  input  logic        clk_i,         // clk100
  input  logic        rst_ni,
  input  logic        lane_clk_i,
  input  logic        lane_rst_ni,
  input  logic        gate_i,        // clk100 domain
  output logic [15:0] count_o,
  output logic        done_o
);

  // LANE CLOCK SIDE
  logic gate_sync, gate_q;
  logic [15:0] lane_count_q;
  logic ack_q;

  sync_2ff u_sync_gate (
    .clk_i  (lane_clk_i),
    .rst_ni (lane_rst_ni),
    .d_i    (gate_i),
    .q_o    (gate_sync)
  );

  // The count holds from the gate's fall until the next gate is seen, which is while clk100 reads it
  always_ff @(posedge lane_clk_i or negedge lane_rst_ni) begin
    if (!lane_rst_ni) begin
      gate_q       <= 1'b0;
      lane_count_q <= '0;
      ack_q        <= 1'b0;
    end else begin
      gate_q <= gate_sync;
      if (gate_sync && !gate_q) begin
        lane_count_q <= 16'd1;
      end else if (gate_sync && lane_count_q != 16'hffff) begin
        lane_count_q <= lane_count_q + 16'd1;
      end
      if (!gate_sync && gate_q) begin
        ack_q <= ~ack_q;
      end
    end
  end

  // CLK100 SIDE
  typedef enum logic [1:0] {
    IDLE,
    GATE,
    WAIT_ACK,
    DONE
  } count_state_e;

  count_state_e state_d, state_q;
  logic ack_sync, ack_start_d, ack_start_q, gate_previous_q;
  logic [5:0] wait_d, wait_q;
  logic [15:0] count_d, count_q;

  sync_2ff u_sync_ack (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_sync)
  );

  always_comb begin
    state_d     = state_q;
    ack_start_d = ack_start_q;
    wait_d      = wait_q;
    count_d     = count_q;
    unique case (state_q)
      IDLE, DONE: begin
        if (gate_i && !gate_previous_q) begin
          state_d     = GATE;
          ack_start_d = ack_sync;
          count_d     = '0;
        end
      end
      GATE: begin
        if (!gate_i) begin
          state_d = WAIT_ACK;
          wait_d  = '0;
        end
      end
      WAIT_ACK: begin
        // A lane clock that has stopped gives no acknowledge, so the count is left at zero
        if (ack_sync != ack_start_q) begin
          state_d = DONE;
          count_d = lane_count_q;
        end else if (wait_q == 6'(AckTimeout - 1)) begin
          state_d = DONE;
        end else begin
          wait_d = wait_q + 6'd1;
        end
      end
      default: state_d = IDLE;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= IDLE;
      ack_start_q     <= 1'b0;
      gate_previous_q <= 1'b0;
      wait_q          <= '0;
      count_q         <= '0;
    end else begin
      state_q         <= state_d;
      ack_start_q     <= ack_start_d;
      gate_previous_q <= gate_i;
      wait_q          <= wait_d;
      count_q         <= count_d;
    end
  end

  assign count_o = count_q;
  assign done_o  = state_q == DONE;

endmodule
