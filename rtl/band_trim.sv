// Band trim: a binary search of every lane's ring band against a target count, all lanes at once.
module band_trim #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk_i,
  input  logic                rst_ni,

  input  logic                start_i,
  input  logic [15:0]         count_cycles_i,
  input  logic [15:0]         target_i,
  input  logic [7:0]          settle_i,

  input  logic [Lanes*16-1:0] ring_count_i,
  input  logic [Lanes-1:0]    count_done_i,
  output logic                count_gate_o,

  input  logic                override_i,
  input  logic [3:0]          override_lane_i,
  input  logic [6:0]          override_band_i,

  output logic [Lanes*7-1:0]  band_o,
  output logic                inject_enable_o,
  output logic                busy_o,
  output logic                done_o,
  output logic [Lanes-1:0]    fail_o
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    COLLECT,
    DECIDE
  } state_e;

  // Steps 0 to 6 try one bit each, step 7 counts the result c and step 8 counts c + 1
  localparam logic [3:0] LastBitStep = 4'd6;
  localparam logic [3:0] NearStep    = 4'd7;
  localparam logic [3:0] AboveStep   = 4'd8;
  localparam logic [7:0] CollectMin  = 8'd8;
  localparam logic [7:0] CollectMax  = 8'd64;

  state_e      state_q, state_d;
  logic [3:0]  step_q, step_d;
  logic [15:0] timer_q, timer_d;
  logic        done_q, done_d;

  logic [6:0]  result_q [Lanes];
  logic [6:0]  trial    [Lanes];
  logic [15:0] near_count_q [Lanes];
  logic [Lanes-1:0] fail_q;

  logic [15:0] count [Lanes];
  logic [15:0] near_distance [Lanes];
  logic [15:0] above_distance [Lanes];
  logic [Lanes-1:0] keep_above;
  logic [Lanes-1:0] lane_fail;

  logic all_done;
  assign all_done = &count_done_i;

  // SEQUENCER
  always_comb begin
    state_d = state_q;
    step_d  = step_q;
    timer_d = timer_q + 16'd1;
    done_d  = done_q;

    unique case (state_q)
      IDLE: begin
        timer_d = 16'd0;
        if (start_i) begin
          state_d = SETTLE;
          step_d  = 4'd0;
          done_d  = 1'b0;
        end
      end

      SETTLE: begin
        if (timer_q + 16'd1 >= {8'd0, settle_i}) begin
          state_d = COUNT;
          timer_d = 16'd0;
        end
      end

      COUNT: begin
        if (timer_q + 16'd1 >= count_cycles_i) begin
          state_d = COLLECT;
          timer_d = 16'd0;
        end
      end

      // A lane whose counter never answers is read as a count of zero after CollectMax cycles
      COLLECT: begin
        if ((timer_q >= {8'd0, CollectMin} && all_done) || timer_q >= {8'd0, CollectMax}) begin
          state_d = DECIDE;
        end
      end

      DECIDE: begin
        timer_d = 16'd0;
        if (step_q == AboveStep) begin
          state_d = IDLE;
          done_d  = 1'b1;
        end else begin
          state_d = SETTLE;
          step_d  = step_q + 4'd1;
        end
      end

      default: state_d = IDLE;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= IDLE;
      step_q  <= 4'd0;
      timer_q <= 16'd0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      step_q  <= step_d;
      timer_q <= timer_d;
      done_q  <= done_d;
    end
  end

  // PER-LANE SEARCH
  always_comb begin
    for (int unsigned lane = 0; lane < Lanes; lane++) begin
      count[lane] = count_done_i[lane] ? ring_count_i[lane*16 +: 16] : 16'd0;

      if (step_q <= LastBitStep) begin
        trial[lane] = result_q[lane] | (7'd1 << (3'd6 - step_q[2:0]));
      end else if (step_q == AboveStep && result_q[lane] != 7'd127) begin
        trial[lane] = result_q[lane] + 7'd1;
      end else begin
        trial[lane] = result_q[lane];
      end

      near_distance[lane]  = near_count_q[lane] > target_i ? near_count_q[lane] - target_i
                                                           : target_i - near_count_q[lane];
      above_distance[lane] = count[lane] > target_i ? count[lane] - target_i : target_i - count[lane];
      keep_above[lane]     = result_q[lane] != 7'd127 && above_distance[lane] < near_distance[lane];
      if (keep_above[lane]) begin
        lane_fail[lane] = count[lane] == 16'd0 || above_distance[lane] > {2'd0, target_i[15:2]};
      end else begin
        lane_fail[lane] = near_count_q[lane] == 16'd0 || near_distance[lane] > {2'd0, target_i[15:2]};
      end
    end
  end

  // Higher band is a faster ring, so a bit is kept while the count stays at or below the target
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int unsigned lane = 0; lane < Lanes; lane++) begin
        result_q[lane]     <= 7'd64;
        near_count_q[lane] <= 16'd0;
      end
      fail_q <= '0;
    end else if (state_q == IDLE && start_i) begin
      for (int unsigned lane = 0; lane < Lanes; lane++) begin
        result_q[lane] <= 7'd0;
      end
      fail_q <= '0;
    end else if (state_q == DECIDE) begin
      for (int unsigned lane = 0; lane < Lanes; lane++) begin
        if (step_q <= LastBitStep) begin
          if (count[lane] <= target_i) begin
            result_q[lane] <= trial[lane];
          end
        end else if (step_q == NearStep) begin
          near_count_q[lane] <= count[lane];
        end else begin
          if (keep_above[lane]) begin
            result_q[lane] <= result_q[lane] + 7'd1;
          end
          fail_q[lane] <= lane_fail[lane];
        end
      end
    end else if (state_q == IDLE && override_i) begin
      result_q[override_lane_i] <= override_band_i;
    end
  end

  // OUTPUTS
  always_comb begin
    for (int unsigned lane = 0; lane < Lanes; lane++) begin
      band_o[lane*7 +: 7] = state_q == IDLE ? result_q[lane] : trial[lane];
    end
  end

  assign count_gate_o    = state_q == COUNT;
  assign inject_enable_o = state_q == IDLE;
  assign busy_o          = state_q != IDLE;
  assign done_o          = done_q;
  assign fail_o          = fail_q;

endmodule
