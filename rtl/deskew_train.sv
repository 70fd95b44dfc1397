// Deskew training: lockstep code visits for every lane, and centring in phase through the phase table.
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
  input  logic [9:0]          ui_span_i,  // 1/256 UI of table phase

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
    PHASE_SCAN,
    SPAN,
    CENTRE_SCAN,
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
  logic [Lanes-1:0]   searching, edge_settle, recentre, two_boundaries;
  logic [12:0]        boundary_distance [Lanes];
  logic [12:0]        ui_span_q, ui_span_d;
  logic               decide, timeout, centre, phase_scan, centre_scan;
  logic [5:0]         scan_code;
  logic signed [10:0] scan_phase;

  phase_table u_phase_table (
    .code_i  (scan_code),
    .phase_o (scan_phase)
  );

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    deskew_lane u_lane (
      .clk_i,
      .rst_ni,
      .start_i             (start_i && state_q == IDLE),
      .decide_i            (decide),
      .timeout_i           (timeout),
      .centre_i            (centre),
      .count_cycles_i      (count_i),
      .phase_scan_i        (phase_scan),
      .centre_scan_i       (centre_scan),
      .scan_code_i         (scan_code),
      .scan_phase_i        (scan_phase),
      .ui_span_i           (ui_span_q),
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

  // UI SPAN
  // The mean boundary distance of the lanes that found two, or the register's span when none did
  logic [16:0] distance_sum;
  logic [4:0]  two_count;
  always_comb begin
    distance_sum = 17'd0;
    two_count    = 5'd0;
    for (int unsigned lane = 0; lane < Lanes; lane++) begin
      if (two_boundaries[lane]) begin
        distance_sum = distance_sum + {4'd0, boundary_distance[lane]};
        two_count    = two_count + 5'd1;
      end
    end
  end

  logic [12:0] distance_mean;
  assign distance_mean = two_count == 5'd0 ? 13'd0
                         : 13'((distance_sum + {13'd0, two_count[4:1]}) / {12'd0, two_count});

  always_comb begin
    ui_span_d = ui_span_q;
    if (state_q == SPAN) begin
      ui_span_d = two_count == 5'd0 ? {2'd0, ui_span_i, 1'b0} : distance_mean;
    end
  end

  // SEQUENCER
  logic       visiting;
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

      // Every lane takes its boundaries' table phases in one pass of the table, then its nearest code in another
      PHASE_SCAN: begin
        if (timer_q == 8'd63) begin
          state_d = SPAN;
        end
      end

      SPAN: begin
        timer_d = 8'd0;
        state_d = CENTRE_SCAN;
      end

      CENTRE_SCAN: begin
        if (timer_q == 8'd63) begin
          state_d = CENTRE;
        end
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
    if (visiting) begin
      if (cycles_q >= timeout_i) begin
        state_d = PHASE_SCAN;
        timer_d = 8'd0;
      end else if (state_q == SETTLE && searching == '0) begin
        state_d = PHASE_SCAN;
        timer_d = 8'd0;
      end
    end
  end

  assign visiting    = state_q == SETTLE || state_q == PIPELINE || state_q == COUNT || state_q == COLLECT
                       || state_q == DECIDE;
  assign decide      = state_q == DECIDE;
  assign timeout     = visiting && cycles_q >= timeout_i;
  assign centre      = state_q == CENTRE;
  assign phase_scan  = state_q == PHASE_SCAN;
  assign centre_scan = state_q == CENTRE_SCAN;
  assign scan_code   = timer_q[5:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= IDLE;
      timer_q        <= 8'd0;
      cycles_q       <= 16'd0;
      done_q         <= 1'b0;
      train_cycles_q <= 16'd0;
      ui_span_q      <= 13'd0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      cycles_q       <= cycles_d;
      done_q         <= done_d;
      train_cycles_q <= train_cycles_d;
      ui_span_q      <= ui_span_d;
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
