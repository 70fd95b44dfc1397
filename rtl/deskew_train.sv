// Deskew training: lockstep code visits for every lane, and centring in phase through the scaled phase table.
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
    SUMS,
    PRODUCTS,
    DIVIDE,
    SCALES,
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
  logic signed [12:0] early_phase [Lanes];
  logic signed [12:0] late_phase [Lanes];
  logic [12:0]        ui_span_q, ui_span_d;
  logic               decide, timeout, centre, phase_scan, centre_scan;
  logic [5:0]         scan_code;
  logic signed [10:0] table_phase;
  logic signed [11:0] scan_phase;
  logic [9:0]         scale_early_q, scale_early_d, scale_late_q, scale_late_d;  // 1/256
  logic               scaled_q, scaled_d;

  phase_table u_phase_table (
    .code_i  (scan_code),
    .phase_o (table_phase)
  );

  // KNEE
  // Within a quarter UI of code 32 the ring follows the typical table to 0.025 UI at every corner, while beyond
  // it the curve bends with the corner's lock range (at ff code 0 lies at half the table's phase). The table is
  // therefore kept as it is inside the knee and scaled only beyond it, early and late on their own scales.
  localparam logic signed [10:0] Knee = 11'sd64;  // 1/256 UI

  logic signed [10:0] inner_phase, outer_phase;
  always_comb begin
    if (table_phase > Knee) begin
      inner_phase = Knee;
      outer_phase = table_phase - Knee;
    end else if (table_phase < -Knee) begin
      inner_phase = -Knee;
      outer_phase = table_phase + Knee;
    end else begin
      inner_phase = table_phase;
      outer_phase = 11'sd0;
    end
  end

  logic signed [21:0] scaled_outer;
  assign scaled_outer = 22'(outer_phase) * $signed({12'd0, outer_phase < 11'sd0 ? scale_late_q : scale_early_q})
                        + 22'sd128;
  assign scan_phase   = 12'(inner_phase) + 12'(scaled_outer >>> 8);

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
      .early_phase_o       (early_phase[lane]),
      .late_phase_o        (late_phase[lane])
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
        distance_sum = distance_sum + 17'(early_phase[lane] - late_phase[lane]);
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
      if (scaled_q) begin
        ui_span_d = 13'd512;
      end else begin
        ui_span_d = two_count == 5'd0 ? {2'd0, ui_span_i, 1'b0} : distance_mean;
      end
    end
  end

  // TWO SCALES
  // Each lane with two boundaries gives scale_early * a + scale_late * b = r, where a and b are the parts of its
  // boundary distance beyond the knee on the early and late side and r is what the knee leaves of one UI (1/128
  // UI each). The least-squares scales apply when at least two lanes give a well-conditioned fit. Otherwise one
  // scale for both sides is fitted to every such lane, so that a single lane with two boundaries still scales
  // the table. Either is used only with its scales between 0.25 and 2.
  localparam logic signed [12:0] KneeSum = 13'sd128;  // the knee in the lanes' 1/512 UI

  logic [3:0]  fit_lane;
  logic [10:0] part_early, part_late;
  logic [7:0]  residual;
  logic [21:0] sum_aa_q, sum_bb_q, sum_ab_q, sum_ar_q, sum_br_q;
  logic [43:0] product;
  logic [43:0] product_q [6];
  logic        second_pass_q, second_pass_d, usable_q, common_q, overflow_q;
  logic [21:0] factor_x, factor_y;

  assign fit_lane = timer_q[3:0];

  logic signed [12:0] early, late, early_inner, late_inner, early_beyond, late_beyond, early_below, late_below;
  always_comb begin
    early        = early_phase[fit_lane];
    late         = late_phase[fit_lane];
    early_inner  = early > KneeSum ? KneeSum : (early < -KneeSum ? -KneeSum : early);
    late_inner   = late > KneeSum ? KneeSum : (late < -KneeSum ? -KneeSum : late);
    early_beyond = early > KneeSum ? early - KneeSum : 13'sd0;
    late_beyond  = late > KneeSum ? late - KneeSum : 13'sd0;
    early_below  = early < -KneeSum ? -KneeSum - early : 13'sd0;
    late_below   = late < -KneeSum ? -KneeSum - late : 13'sd0;
    part_early   = 11'((early_beyond - late_beyond) >>> 2);
    part_late    = 11'((late_below - early_below) >>> 2);
    residual     = 8'((13'sd514 - early_inner + late_inner) >>> 2);
  end

  always_comb begin
    unique case (timer_q[2:0])
      3'd0:    begin factor_x = sum_aa_q; factor_y = sum_bb_q; end
      3'd1:    begin factor_x = sum_ab_q; factor_y = sum_ab_q; end
      3'd2:    begin factor_x = sum_ar_q; factor_y = sum_bb_q; end
      3'd3:    begin factor_x = sum_ab_q; factor_y = sum_br_q; end
      3'd4:    begin factor_x = sum_aa_q; factor_y = sum_br_q; end
      default: begin factor_x = sum_ab_q; factor_y = sum_ar_q; end
    endcase
  end
  assign product = {22'd0, factor_x} * {22'd0, factor_y};

  // Determinant and numerators; the two-scale fit is usable when the determinant is at least 1/16 of aa * bb
  logic [43:0] determinant, numerator_early, numerator_late, numerator_common, denominator_common;
  logic        fit_usable, common_usable;
  assign determinant        = product_q[0] - product_q[1];
  assign numerator_early    = product_q[2] - product_q[3];
  assign numerator_late     = product_q[4] - product_q[5];
  assign numerator_common   = {22'd0, sum_ar_q} + {22'd0, sum_br_q};
  assign denominator_common = {22'd0, sum_aa_q} + {22'd0, sum_bb_q} + {21'd0, sum_ab_q, 1'b0};
  assign fit_usable         = two_count >= 5'd2 && {determinant, 4'd0} >= {4'd0, product_q[0]}
                              && product_q[2] > product_q[3] && product_q[4] > product_q[5];
  assign common_usable      = two_count >= 5'd1 && denominator_common != 44'd0 && numerator_common != 44'd0;

  // Restoring division of numerator * 2^8 by the denominator, ten quotient bits a cycle down from bit 9
  logic [53:0] remainder_early_q, remainder_late_q, remainder_early_d, remainder_late_d;
  logic [9:0]  quotient_early_q, quotient_late_q, quotient_early_d, quotient_late_d;
  logic [43:0] denominator_q;
  logic [53:0] divisor;
  assign divisor = {10'd0, denominator_q} << (4'd9 - timer_q[3:0]);

  always_comb begin
    remainder_early_d = remainder_early_q;
    remainder_late_d  = remainder_late_q;
    quotient_early_d  = quotient_early_q;
    quotient_late_d   = quotient_late_q;
    if (state_q == PRODUCTS && timer_q == 8'd6) begin
      remainder_early_d = {2'd0, fit_usable ? numerator_early : numerator_common, 8'd0};
      remainder_late_d  = {2'd0, fit_usable ? numerator_late : numerator_common, 8'd0};
      quotient_early_d  = 10'd0;
      quotient_late_d   = 10'd0;
    end else if (state_q == DIVIDE) begin
      if (remainder_early_q >= divisor) begin
        remainder_early_d = remainder_early_q - divisor;
        quotient_early_d  = quotient_early_q | (10'd1 << (4'd9 - timer_q[3:0]));
      end
      if (remainder_late_q >= divisor) begin
        remainder_late_d = remainder_late_q - divisor;
        quotient_late_d  = quotient_late_q | (10'd1 << (4'd9 - timer_q[3:0]));
      end
    end
  end

  // A numerator of 4 denominators or more would overflow the quotient
  logic overflow;
  assign overflow = fit_usable ? {2'd0, numerator_early} >= {determinant, 2'd0}
                                 || {2'd0, numerator_late} >= {determinant, 2'd0}
                               : {2'd0, numerator_common} >= {denominator_common, 2'd0};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_aa_q          <= 22'd0;
      sum_bb_q          <= 22'd0;
      sum_ab_q          <= 22'd0;
      sum_ar_q          <= 22'd0;
      sum_br_q          <= 22'd0;
      for (int unsigned index = 0; index < 6; index++) begin
        product_q[index] <= 44'd0;
      end
      usable_q          <= 1'b0;
      common_q          <= 1'b0;
      overflow_q        <= 1'b0;
      denominator_q     <= 44'd0;
      remainder_early_q <= 54'd0;
      remainder_late_q  <= 54'd0;
      quotient_early_q  <= 10'd0;
      quotient_late_q   <= 10'd0;
    end else begin
      if (state_q == PHASE_SCAN) begin
        sum_aa_q <= 22'd0;
        sum_bb_q <= 22'd0;
        sum_ab_q <= 22'd0;
        sum_ar_q <= 22'd0;
        sum_br_q <= 22'd0;
      end else if (state_q == SUMS && two_boundaries[fit_lane]) begin
        sum_aa_q <= sum_aa_q + 22'({11'd0, part_early} * {11'd0, part_early});
        sum_bb_q <= sum_bb_q + 22'({11'd0, part_late} * {11'd0, part_late});
        sum_ab_q <= sum_ab_q + 22'({11'd0, part_early} * {11'd0, part_late});
        sum_ar_q <= sum_ar_q + 22'({11'd0, part_early} * {14'd0, residual});
        sum_br_q <= sum_br_q + 22'({11'd0, part_late} * {14'd0, residual});
      end
      if (state_q == PRODUCTS && timer_q < 8'd6) begin
        product_q[timer_q[2:0]] <= product;
      end
      if (state_q == PRODUCTS && timer_q == 8'd6) begin
        usable_q      <= fit_usable;
        common_q      <= !fit_usable && common_usable;
        overflow_q    <= overflow;
        denominator_q <= fit_usable ? determinant : denominator_common;
      end
      remainder_early_q <= remainder_early_d;
      remainder_late_q  <= remainder_late_d;
      quotient_early_q  <= quotient_early_d;
      quotient_late_q   <= quotient_late_d;
    end
  end

  always_comb begin
    scale_early_d = scale_early_q;
    scale_late_d  = scale_late_q;
    scaled_d      = scaled_q;
    second_pass_d = second_pass_q;
    if (state_q == IDLE && start_i) begin
      scale_early_d = 10'd256;
      scale_late_d  = 10'd256;
      scaled_d      = 1'b0;
      second_pass_d = 1'b0;
    end
    if (state_q == SCALES) begin
      second_pass_d = 1'b1;
    end
    if (state_q == SCALES && (usable_q || common_q) && !overflow_q
                 && quotient_early_q >= 10'd64 && quotient_early_q < 10'd512
                 && quotient_late_q >= 10'd64 && quotient_late_q < 10'd512) begin
      scale_early_d = quotient_early_q;
      scale_late_d  = quotient_late_q;
      scaled_d      = 1'b1;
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

      // Every lane takes its boundaries' table phases in a pass of the table, once as tabled and once scaled by
      // the slice's fit, then its nearest code in a third pass
      PHASE_SCAN: begin
        if (timer_q == 8'd63) begin
          timer_d = 8'd0;
          if (second_pass_q) begin
            state_d = SPAN;
          end else begin
            state_d = SUMS;
          end
        end
      end

      SUMS: begin
        if (timer_q == 8'(Lanes - 1)) begin
          timer_d = 8'd0;
          state_d = PRODUCTS;
        end
      end

      PRODUCTS: begin
        if (timer_q == 8'd6) begin
          timer_d = 8'd0;
          state_d = DIVIDE;
        end
      end

      DIVIDE: begin
        if (timer_q == 8'd9) begin
          state_d = SCALES;
        end
      end

      SCALES: begin
        timer_d = 8'd0;
        state_d = PHASE_SCAN;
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
      scale_early_q  <= 10'd256;
      scale_late_q   <= 10'd256;
      scaled_q       <= 1'b0;
      second_pass_q  <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      cycles_q       <= cycles_d;
      done_q         <= done_d;
      train_cycles_q <= train_cycles_d;
      ui_span_q      <= ui_span_d;
      scale_early_q  <= scale_early_d;
      scale_late_q   <= scale_late_d;
      scaled_q       <= scaled_d;
      second_pass_q  <= second_pass_d;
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
