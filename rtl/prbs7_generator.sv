// PRBS7 (x^7 + x^6 + 1) source, 128 bits a word clock.
module prbs7_generator (
  input  logic         clock,
  input  logic         reset_n,
  input  logic         enable,
  output logic [127:0] word        // bit 0 is the earliest in time
);

  logic [6:0]   history;           // last seven bits, bit 0 the oldest
  logic [134:0] bits;

  assign bits[6:0] = history;

  for (genvar k = 0; k < 128; k++) begin : recurrence
    assign bits[k + 7] = bits[k + 1] ^ bits[k];
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history <= 7'h7f;
      word    <= '0;
    end else if (enable) begin
      history <= bits[134:128];
      word    <= bits[134:7];
    end

endmodule
