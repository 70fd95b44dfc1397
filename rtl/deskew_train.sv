// Deskew training: lockstep code visits for every lane and the slice's codes-per-UI scale.
module deskew_train #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk_i,
  input  logic                rst_ni,

  input  logic                start_i,
  input  logic [7:0]          settle_i,
  input  logic [7:0]          settle_edge_i,
  input  logic [7:0]          pipeline_i,
  input  logic [7:0]          count_i,
  input  logic [15:0]         timeout_i,
  input  logic [6:0]          codes_per_ui_i,

  // Lane datapaths
  input  logic [Lanes*7-1:0]  align_i,
  input  logic [Lanes-1:0]    align_stable_i,
  input  logic [Lanes*16-1:0] check_errors_i,
  input  logic [Lanes*16-1:0] ring_count_i,
  input  logic [Lanes-1:0]    count_done_i,
  output logic                count_gate_o,
  output logic                check_clear_o,
  output logic [Lanes-1:0]    fifo_recentre_o,

  input  logic                override_i,
  input  logic [3:0]          override_lane_i,
  input  logic [5:0]          override_code_i,

  output logic [Lanes*6-1:0]  detune_o,
  output logic                busy_o,
  output logic                done_o,
  output logic [Lanes-1:0]    fail_o,
  output logic [15:0]         train_cycles_o
);

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    PIPELINE,
    COUNT,
    COLLECT,
    DECIDE,
    CENTRE,
    FINAL_SETTLE,
    FINAL_PIPELINE
  } state_e;

  localparam logic [7:0] CollectMin = 8'd2;
  localparam logic [7:0] CollectMax = 8'd32;

  state_e      state_q, state_d;
  logic [7:0]  timer_q, timer_d;
  logic [15:0] cycles_q, cycles_d;
  logic        done_q, done_d;
  logic [15:0] train_cycles_q, train_cycles_d;

  // LANES
  logic [Lanes-1:0] searching, edge_settle, recentre, two_boundaries;
  logic [7:0]       boundary_distance [Lanes];
  logic [7:0]       ui_halves;
  logic             decide, timeout, centre;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    deskew_lane u_lane (
      .clk_i,
      .rst_ni,
      .start_i             (start_i && state_q == IDLE),
      .decide_i            (decide),
      .timeout_i           (timeout),
      .centre_i            (centre),
      .ui_halves_i         (ui_halves),
      .count_cycles_i      (count_i),
      .align_i             (align_i[lane*7 +: 7]),
      .align_stable_i      (align_stable_i[lane]),
      .check_errors_i      (check_errors_i[lane*16 +: 16]),
      .ring_count_i        (ring_count_i[lane*16 +: 16]),
      .count_done_i        (count_done_i[lane]),
      .override_i          (override_i && override_lane_i == lane[3:0]),
      .override_code_i,
      .code_o              (detune_o[lane*6 +: 6]),
      .searching_o         (searching[lane]),
      .edge_settle_o       (edge_settle[lane]),
      .recentre_o          (recentre[lane]),
      .fail_o              (fail_o[lane]),
      .two_boundaries_o    (two_boundaries[lane]),
      .boundary_distance_o (boundary_distance[lane])
    );
  end

  // CODES PER UI
  // The mean boundary distance of the lanes that found two, or the register's scale when none did
  logic [11:0] distance_sum;
  logic [4:0]  two_count;
  always_comb begin
    distance_sum = 12'd0;
    two_count    = 5'd0;
    for (int unsigned lane = 0; lane < Lanes; lane++) begin
      if (two_boundaries[lane]) begin
        distance_sum = distance_sum + {4'd0, boundary_distance[lane]};
        two_count    = two_count + 5'd1;
      end
    end
  end

  logic [7:0] distance_mean;
  assign distance_mean = two_count == 5'd0 ? 8'd0
                         : 8'((distance_sum + {8'd0, two_count[4:1]}) / {7'd0, two_count});
  assign ui_halves     = two_count == 5'd0 ? {codes_per_ui_i, 1'b0} : distance_mean;

  // SEQUENCER
  logic [7:0] settle_length;
  assign settle_length = |edge_settle ? settle_edge_i : settle_i;

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q + 8'd1;
    cycles_d       = cycles_q == 16'hffff ? cycles_q : cycles_q + 16'd1;
    done_d         = done_q;
    train_cycles_d = train_cycles_q;

    unique case (state_q)
      IDLE: begin
        timer_d  = 8'd0;
        cycles_d = 16'd0;
        if (start_i) begin
          state_d  = SETTLE;
          done_d   = 1'b0;
          cycles_d = 16'd1;
        end
      end

      SETTLE: begin
        if (timer_q + 8'd1 >= settle_length) begin
          state_d = PIPELINE;
          timer_d = 8'd0;
        end
      end

      PIPELINE: begin
        if (timer_q + 8'd1 >= pipeline_i) begin
          state_d = COUNT;
          timer_d = 8'd0;
        end
      end

      COUNT: begin
        if (timer_q + 8'd1 >= count_i) begin
          state_d = COLLECT;
          timer_d = 8'd0;
        end
      end

      COLLECT: begin
        if ((timer_q >= CollectMin && &count_done_i) || timer_q >= CollectMax) begin
          state_d = DECIDE;
        end
      end

      DECIDE: begin
        timer_d = 8'd0;
        state_d = SETTLE;
      end

      CENTRE: begin
        timer_d = 8'd0;
        state_d = FINAL_SETTLE;
      end

      // Every lane's FIFO is re-centred on its trained code once it has settled
      FINAL_SETTLE: begin
        if (timer_q + 8'd1 >= settle_edge_i) begin
          state_d = FINAL_PIPELINE;
          timer_d = 8'd0;
        end
      end

      FINAL_PIPELINE: begin
        if (timer_q + 8'd1 >= pipeline_i) begin
          state_d        = IDLE;
          done_d         = 1'b1;
          train_cycles_d = cycles_q + 16'd1;
        end
      end

      default: state_d = IDLE;
    endcase

    // Nothing waits beyond the time-out
    if (state_q != IDLE && state_q != CENTRE && state_q != FINAL_SETTLE && state_q != FINAL_PIPELINE) begin
      if (cycles_q >= timeout_i) begin
        state_d = CENTRE;
        timer_d = 8'd0;
      end else if (state_q == SETTLE && searching == '0) begin
        state_d = CENTRE;
        timer_d = 8'd0;
      end
    end
  end

  assign decide  = state_q == DECIDE;
  assign timeout = state_q != IDLE && state_q != CENTRE && state_q != FINAL_SETTLE && state_q != FINAL_PIPELINE
                   && cycles_q >= timeout_i;
  assign centre  = state_q == CENTRE;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= IDLE;
      timer_q        <= 8'd0;
      cycles_q       <= 16'd0;
      done_q         <= 1'b0;
      train_cycles_q <= 16'd0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      cycles_q       <= cycles_d;
      done_q         <= done_d;
      train_cycles_q <= train_cycles_d;
    end
  end

  // OUTPUTS
  // A lane's FIFO is re-centred as its code steps, so the flush and refill are over before the count
  logic entering_settle, entering_count, final_recentre;
  assign entering_settle = state_q == SETTLE && timer_q == 8'd0;
  assign entering_count  = state_q == PIPELINE && state_d == COUNT;
  assign final_recentre  = state_q == FINAL_SETTLE && state_d == FINAL_PIPELINE;

  assign count_gate_o    = state_q == COUNT;
  assign check_clear_o   = entering_count;
  assign fifo_recentre_o = final_recentre ? {Lanes{1'b1}} : (entering_settle ? recentre : '0);
  assign busy_o          = state_q != IDLE;
  assign done_o          = done_q;
  assign train_cycles_o  = train_cycles_q;

endmodule
