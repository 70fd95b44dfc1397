// Training decisions of one lane: reference, boundary search on each side, and centring.
module deskew_lane (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Sequencer
  input  logic        start_i,
  input  logic        decide_i,
  input  logic        timeout_i,
  input  logic        centre_i,
  input  logic [7:0]  count_cycles_i,

  // Phase table scans at the end of the search
  input  logic               phase_scan_i,
  input  logic               centre_scan_i,
  input  logic [5:0]         scan_code_i,
  input  logic signed [11:0] scan_phase_i,  // scaled table phase of scan_code_i, 1/256 UI
  input  logic [12:0]        ui_span_i,     // table phase of one UI, 1/512 UI

  // Measurement of the code just visited
  input  logic [6:0]  align_i,
  input  logic        align_stable_i,
  input  logic [15:0] check_errors_i,
  input  logic [15:0] ring_count_i,
  input  logic        count_done_i,

  input  logic        override_i,
  input  logic [5:0]  override_code_i,

  output logic [5:0]  code_o,
  output logic        searching_o,
  output logic        edge_settle_o,
  output logic        recentre_o,
  output logic        fail_o,
  output logic        two_boundaries_o,
  output logic signed [12:0] early_phase_o,  // boundary phases, 1/512 UI
  output logic signed [12:0] late_phase_o
);

  typedef enum logic [2:0] {
    IDLE,
    REFERENCE,
    SEARCH,
    REREAD,
    WAIT_CENTRE,
    FAIL
  } state_e;

  localparam logic [5:0] MidCode        = 6'd32;
  localparam logic [5:0] EdgeDistance   = 6'd20;
  localparam logic [2:0] ReferenceTries = 3'd7;
  localparam logic [2:0] ClosureCodes   = 3'd6;
  localparam logic [1:0] RereadTries    = 2'd3;
  localparam logic [6:0] AlignSteps     = 7'd127;

  state_e      state_q, state_d;
  logic [5:0]  code_q, code_d;
  logic [2:0]  tries_q, tries_d;
  logic [5:0]  reference_code_q, reference_code_d;
  logic [6:0]  reference_align_q, reference_align_d;
  logic        late_q, late_d;                  // side searched: early (codes falling) or late
  logic        coarse_q, coarse_d;
  logic [5:0]  last_good_q, last_good_d;
  logic [2:0]  closure_q, closure_d;
  logic [1:0]  rereads_q, rereads_d;
  logic        found_early_q, found_early_d;
  logic        found_late_q, found_late_d;
  logic [6:0]  early_halves_q, early_halves_d;  // boundary position in half codes
  logic [6:0]  late_halves_q, late_halves_d;
  logic        first_q, first_d;
  logic        recentre_q, recentre_d;

  // MEASUREMENT
  logic [15:0] expected_count;
  logic        on_frequency, aligned;
  logic [6:0]  align_move;
  logic        same_align, bit_move;

  assign expected_count = {7'd0, count_cycles_i, 1'b0};
  assign on_frequency   = count_done_i && ring_count_i + 16'd1 >= expected_count
                          && ring_count_i <= expected_count + 16'd1;
  assign aligned        = align_stable_i && check_errors_i == 16'd0;
  assign align_move     = align_i >= reference_align_q ? align_i - reference_align_q
                                                       : align_i + AlignSteps - reference_align_q;
  assign same_align     = align_move == 7'd0;
  assign bit_move       = align_move == 7'd1 || align_move == AlignSteps - 7'd1;

  // CODE ARITHMETIC
  logic       at_end;
  logic [5:0] coarse_next, single_next, beside_last_good, late_start;

  assign at_end           = late_q ? code_q == 6'd63 : code_q == 6'd0;
  assign single_next      = late_q ? code_q + 6'd1 : code_q - 6'd1;
  assign beside_last_good = late_q ? last_good_q + 6'd1 : last_good_q - 6'd1;
  assign late_start       = reference_code_q + 6'd4;  // the reference is one of codes 29 to 35
  always_comb begin
    if (late_q) begin
      coarse_next = code_q > 6'd59 ? 6'd63 : code_q + 6'd4;
    end else begin
      coarse_next = code_q < 6'd4 ? 6'd0 : code_q - 6'd4;
    end
  end

  logic [2:0] next_tries;
  logic [5:0] reference_candidate;
  assign next_tries = tries_q + 3'd1;
  always_comb begin
    unique case (next_tries)
      3'd1:    reference_candidate = 6'd31;
      3'd2:    reference_candidate = 6'd33;
      3'd3:    reference_candidate = 6'd30;
      3'd4:    reference_candidate = 6'd34;
      3'd5:    reference_candidate = 6'd29;
      3'd6:    reference_candidate = 6'd35;
      default: reference_candidate = MidCode;
    endcase
  end

  // BOUNDARY PHASES
  // A boundary at half code h lies midway between the table phases of codes floor(h/2) and ceil(h/2), so the
  // sum of the two, in 1/512 UI, is taken as each pass of the table reaches them.
  logic signed [12:0] early_phase_q, early_phase_d;
  logic signed [12:0] late_phase_q, late_phase_d;
  logic signed [12:0] scan_phase_wide;
  logic [5:0]         early_low, early_high, late_low, late_high;

  assign scan_phase_wide = {scan_phase_i[11], scan_phase_i};
  assign early_low       = early_halves_q[6:1];
  assign early_high      = early_halves_q[6:1] + {5'd0, early_halves_q[0]};
  assign late_low        = late_halves_q[6:1];
  assign late_high       = late_halves_q[6:1] + {5'd0, late_halves_q[0]};

  always_comb begin
    early_phase_d = early_phase_q;
    late_phase_d  = late_phase_q;
    if (start_i || (phase_scan_i && scan_code_i == 6'd0)) begin
      early_phase_d = 13'sd0;
      late_phase_d  = 13'sd0;
    end
    if (phase_scan_i) begin
      if (scan_code_i == early_low) early_phase_d = early_phase_d + scan_phase_wide;
      if (scan_code_i == early_high) early_phase_d = early_phase_d + scan_phase_wide;
      if (scan_code_i == late_low) late_phase_d = late_phase_d + scan_phase_wide;
      if (scan_code_i == late_high) late_phase_d = late_phase_d + scan_phase_wide;
    end
  end

  // CENTRING
  // Target phase in 1/1024 UI: midway between two boundaries, or half a UI of the slice from a single one (the
  // phase falls with code, so the late side lies below an early boundary)
  logic signed [15:0] target, candidate, miss;
  logic [15:0]        miss_size, best_miss_q, best_miss_d;
  logic [5:0]         best_code_q, best_code_d;

  always_comb begin
    if (found_early_q && found_late_q) begin
      target = 16'(early_phase_q) + 16'(late_phase_q);
    end else if (found_early_q) begin
      target = 16'(early_phase_q) * 16'sd2 - $signed({3'd0, ui_span_i});
    end else begin
      target = 16'(late_phase_q) * 16'sd2 + $signed({3'd0, ui_span_i});
    end
  end

  assign candidate = 16'(scan_phase_i) * 16'sd4;
  assign miss      = candidate - target;
  assign miss_size = miss < 16'sd0 ? 16'(-miss) : 16'(miss);

  always_comb begin
    best_code_d = best_code_q;
    best_miss_d = best_miss_q;
    if (centre_scan_i && (scan_code_i == 6'd0 || miss_size < best_miss_q)) begin
      best_code_d = scan_code_i;
      best_miss_d = miss_size;
    end
  end

  // DECISIONS
  always_comb begin
    state_d           = state_q;
    code_d            = code_q;
    tries_d           = tries_q;
    reference_code_d  = reference_code_q;
    reference_align_d = reference_align_q;
    late_d            = late_q;
    coarse_d          = coarse_q;
    last_good_d       = last_good_q;
    closure_d         = closure_q;
    rereads_d         = rereads_q;
    found_early_d     = found_early_q;
    found_late_d      = found_late_q;
    early_halves_d    = early_halves_q;
    late_halves_d     = late_halves_q;
    first_d           = first_q;
    recentre_d        = recentre_q;

    if (start_i) begin
      state_d        = REFERENCE;
      code_d         = MidCode;
      tries_d        = 3'd0;
      found_early_d  = 1'b0;
      found_late_d   = 1'b0;
      early_halves_d = 7'd0;
      late_halves_d  = 7'd0;
      rereads_d      = 2'd0;
      first_d        = 1'b1;
      recentre_d     = 1'b1;
    end else if (timeout_i) begin
      if (state_q == REFERENCE || state_q == SEARCH || state_q == REREAD) begin
        state_d = FAIL;
        code_d  = MidCode;
      end
    end else if (centre_i) begin
      if (state_q == WAIT_CENTRE) begin
        state_d = IDLE;
        code_d  = best_code_q;
      end
    end else if (decide_i) begin
      first_d    = 1'b0;
      recentre_d = 1'b0;

      unique case (state_q)
        // Reference: the first candidate code with a clean alignment on frequency
        REFERENCE: begin
          if (aligned && on_frequency) begin
            state_d           = SEARCH;
            reference_code_d  = code_q;
            reference_align_d = align_i;
            last_good_d       = code_q;
            late_d            = 1'b0;
            coarse_d          = 1'b1;
            closure_d         = 3'd0;
            code_d            = code_q - 6'd4;
          end else if (next_tries >= ReferenceTries) begin
            state_d = FAIL;
            code_d  = MidCode;
          end else begin
            tries_d = next_tries;
            code_d  = reference_candidate;
            first_d = 1'b1;
          end
        end

        SEARCH: begin
          if (!on_frequency || (aligned && !same_align && !bit_move)
              || (!aligned && (!coarse_q || code_q == beside_last_good) && closure_q + 3'd1 >= ClosureCodes)) begin
            // Past the lock edge, a slip, or a closure too wide: back to the last good code
            state_d    = REREAD;
            code_d     = last_good_q;
            recentre_d = 1'b1;
            rereads_d  = 2'd0;
          end else if (aligned && same_align) begin
            last_good_d = code_q;
            closure_d   = 3'd0;
            if (at_end) begin
              if (late_q) begin
                state_d = WAIT_CENTRE;
              end else begin
                late_d      = 1'b1;
                coarse_d    = 1'b1;
                last_good_d = reference_code_q;
                code_d      = late_start;
              end
            end else begin
              code_d = coarse_q ? coarse_next : single_next;
            end
          end else if (coarse_q && code_q != beside_last_good) begin
            // A coarse code that differs: single codes outward from the last equal one
            coarse_d  = 1'b0;
            closure_d = 3'd0;
            code_d    = beside_last_good;
          end else if (aligned) begin
            // One bit of move: a boundary midway between this code and the last equal one
            if (late_q) begin
              found_late_d  = 1'b1;
              late_halves_d = {1'b0, code_q} + {1'b0, last_good_q};
              state_d       = WAIT_CENTRE;
            end else begin
              found_early_d  = 1'b1;
              early_halves_d = {1'b0, code_q} + {1'b0, last_good_q};
              late_d         = 1'b1;
              coarse_d       = 1'b1;
              closure_d      = 3'd0;
              last_good_d    = reference_code_q;
              code_d         = late_start;
            end
          end else begin
            // Inside the closure: keep walking
            coarse_d  = 1'b0;
            closure_d = closure_q + 3'd1;
            if (at_end) begin
              state_d    = REREAD;
              code_d     = last_good_q;
              recentre_d = 1'b1;
              rereads_d  = 2'd0;
            end else begin
              code_d = single_next;
            end
          end
        end

        // After a re-centre the FIFO has moved the alignment, so the reference is read again
        REREAD: begin
          if (aligned && on_frequency) begin
            reference_align_d = align_i;
            if (late_q) begin
              state_d = WAIT_CENTRE;
            end else begin
              state_d     = SEARCH;
              late_d      = 1'b1;
              coarse_d    = 1'b1;
              closure_d   = 3'd0;
              last_good_d = reference_code_q;
              code_d      = late_start;
            end
          end else if (rereads_q + 2'd1 >= RereadTries) begin
            state_d = WAIT_CENTRE;
          end else begin
            rereads_d  = rereads_q + 2'd1;
            recentre_d = 1'b1;
          end
        end

        default: ;
      endcase
    end else if (override_i && state_q != REFERENCE && state_q != SEARCH && state_q != REREAD) begin
      code_d = override_code_i;
    end

    // A search that ends without a boundary fails the lane
    if (state_d == WAIT_CENTRE && !found_early_d && !found_late_d) begin
      state_d = FAIL;
      code_d  = MidCode;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= IDLE;
      code_q            <= MidCode;
      tries_q           <= 3'd0;
      reference_code_q  <= MidCode;
      reference_align_q <= 7'd0;
      late_q            <= 1'b0;
      coarse_q          <= 1'b1;
      last_good_q       <= MidCode;
      closure_q         <= 3'd0;
      rereads_q         <= 2'd0;
      found_early_q     <= 1'b0;
      found_late_q      <= 1'b0;
      early_halves_q    <= 7'd0;
      late_halves_q     <= 7'd0;
      first_q           <= 1'b0;
      recentre_q        <= 1'b0;
      early_phase_q     <= 13'sd0;
      late_phase_q      <= 13'sd0;
      best_code_q       <= MidCode;
      best_miss_q       <= 16'd0;
    end else begin
      state_q           <= state_d;
      code_q            <= code_d;
      tries_q           <= tries_d;
      reference_code_q  <= reference_code_d;
      reference_align_q <= reference_align_d;
      late_q            <= late_d;
      coarse_q          <= coarse_d;
      last_good_q       <= last_good_d;
      closure_q         <= closure_d;
      rereads_q         <= rereads_d;
      found_early_q     <= found_early_d;
      found_late_q      <= found_late_d;
      early_halves_q    <= early_halves_d;
      late_halves_q     <= late_halves_d;
      first_q           <= first_d;
      recentre_q        <= recentre_d;
      early_phase_q     <= early_phase_d;
      late_phase_q      <= late_phase_d;
      best_code_q       <= best_code_d;
      best_miss_q       <= best_miss_d;
    end
  end

  // OUTPUTS
  logic [5:0] distance_from_mid;
  assign distance_from_mid = code_q > MidCode ? code_q - MidCode : MidCode - code_q;

  assign code_o              = code_q;
  assign searching_o         = state_q == REFERENCE || state_q == SEARCH || state_q == REREAD;
  assign edge_settle_o       = searching_o && (first_q || state_q == REREAD || distance_from_mid > EdgeDistance);
  assign recentre_o          = searching_o && recentre_q;
  assign fail_o              = state_q == FAIL;
  assign two_boundaries_o    = found_early_q && found_late_q;
  assign early_phase_o       = early_phase_q;
  assign late_phase_o        = late_phase_q;

endmodule
