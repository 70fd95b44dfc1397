// Self-synchronising PRBS checker that predicts each bit from the bits received before it.
module prbs_checker #(
  parameter int unsigned Order = 7,   // x^Order + x^Tap + 1
  parameter int unsigned Tap   = 6,
  parameter int unsigned Width = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] data_i,
  input  logic             valid_i,
  input  logic             clear_i,
  output logic [Order-1:0] state_o,        // last Order bits received, bit 0 newest
  output logic             word_error_o,   // pulse: the word of the last cycle had an error
  output logic [15:0]      errors_o        // saturating count since clear_i
);

  // The last Order bits and the new word side by side, in the order received
  logic [Order-1:0] history_q;
  logic [Order+Width-1:0] line;
  logic [Width-1:0] mismatch;
  logic [$clog2(Width+1)-1:0] word_errors;
  logic [16:0] sum;
  logic [15:0] saturated, errors_d, errors_q;
  logic word_error_q;

  assign line        = {data_i, history_q};
  assign mismatch    = data_i ^ line[Width-1:0] ^ line[Order-Tap +: Width];
  assign word_errors = ($clog2(Width+1))'($countones(mismatch));

  // Saturating count
  assign sum       = {1'b0, errors_q} + {{(17-$clog2(Width+1)){1'b0}}, word_errors};
  assign saturated = sum[16] ? 16'hffff : sum[15:0];

  always_comb begin
    errors_d = errors_q;
    if (clear_i) begin
      errors_d = '0;
    end else if (valid_i) begin
      errors_d = saturated;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q    <= '0;
      errors_q     <= '0;
      word_error_q <= 1'b0;
    end else begin
      errors_q     <= errors_d;
      word_error_q <= valid_i && (|mismatch);
      if (valid_i) begin
        history_q <= line[Order+Width-1:Width];
      end
    end
  end

  for (genvar j = 0; j < Order; j++) begin : gen_state
    assign state_o[j] = history_q[Order-1-j];
  end

  assign word_error_o = word_error_q;
  assign errors_o     = errors_q;

endmodule
