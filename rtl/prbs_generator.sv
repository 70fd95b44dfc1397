// PRBS generator giving Width bits a cycle, bit 0 first in sequence.
module prbs_generator #(
  parameter int unsigned Order = 7,   // x^Order + x^Tap + 1
  parameter int unsigned Tap   = 6,
  parameter int unsigned Width = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] data_o,
  output logic [Order-1:0] state_o  // last Order bits sent, bit 0 newest
);

  logic [Order-1:0] state_d, state_q;
  logic [Width-1:0] data_d, data_q;

  always_comb begin
    state_d = state_q;
    data_d  = '0;
    for (int unsigned i = 0; i < Width; i++) begin
      data_d[i] = state_d[Order-1] ^ state_d[Tap-1];
      state_d   = {state_d[Order-2:0], data_d[i]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '1;
      data_q  <= '0;
    end else begin
      state_q <= state_d;
      data_q  <= data_d;
    end
  end

  assign data_o  = data_q;
  assign state_o = state_q;

endmodule
