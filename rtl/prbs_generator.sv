// PRBS generator giving Width bits a cycle, bit 0 first in sequence.
module prbs_generator #(
  parameter int unsigned Order = 7,   // x^Order + x^Tap + 1
  parameter int unsigned Tap   = 6,
  parameter int unsigned Width = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             enable_i,
  output logic [Width-1:0] data_o,
  output logic [Order-1:0] state_o  // last Order bits sent, bit 0 newest
);

  // The last Order bits and the new word side by side, in the order sent
  logic [Order-1:0] history_q;
  logic [Order+Width-1:0] line;
  logic [Width-1:0] data_q;

  assign line[Order-1:0] = history_q;

  for (genvar i = 0; i < Width; i++) begin : gen_bit
    assign line[Order+i] = line[i] ^ line[i+Order-Tap];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '1;
      data_q    <= '0;
    end else if (enable_i) begin
      history_q <= line[Order+Width-1:Width];
      data_q    <= line[Order+Width-1:Order];
    end
  end

  for (genvar j = 0; j < Order; j++) begin : gen_state
    assign state_o[j] = history_q[Order-1-j];
  end

  assign data_o = data_q;

endmodule
