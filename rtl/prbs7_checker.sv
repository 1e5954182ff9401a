// Self-synchronising PRBS7 checker, so any word alignment locks at once.
module prbs7_checker (
  input  logic         clock,
  input  logic         reset_n,
  input  logic         enable,
  input  logic         clear,
  input  logic [127:0] word,       // bit 0 is the earliest in time
  output logic [7:0]   word_errors,
  output logic [31:0]  error_count,
  output logic         locked
);

  // Each wrong bit is counted up to three times, once for itself and once for each bit it predicts.
  // A word of all zeros or all ones passes the recurrence, so it counts as 128 errors instead.
  logic [6:0]   tail;
  logic [134:0] bits;
  logic [127:0] wrong;

  always_comb begin
    bits = {word, tail};
    for (int k = 0; k < 128; k++)
      wrong[k] = bits[k + 7] ^ bits[k + 1] ^ bits[k];
  end

  // POPULATION COUNT
  // Eight counts of 16 in the first stage and their sum in the second.
  function automatic logic [4:0] count16(input logic [15:0] bits16);
    logic [15:0] pairs;
    logic [11:0] fours;
    logic [7:0]  eights;
    for (int i = 0; i < 8; i++) pairs[2*i +: 2] = {1'b0, bits16[2*i]} + {1'b0, bits16[2*i + 1]};
    for (int i = 0; i < 4; i++) fours[3*i +: 3] = {1'b0, pairs[4*i +: 2]} + {1'b0, pairs[4*i + 2 +: 2]};
    for (int i = 0; i < 2; i++) eights[4*i +: 4] = {1'b0, fours[6*i +: 3]} + {1'b0, fours[6*i + 3 +: 3]};
    return {1'b0, eights[3:0]} + {1'b0, eights[7:4]};
  endfunction

  logic [39:0] partial;
  logic        stuck;
  logic [7:0]  sum;

  always_comb begin
    sum = '0;
    for (int g = 0; g < 8; g++) sum = sum + {3'b000, partial[5*g +: 5]};
  end

  logic [5:0] clean_words;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      tail        <= '0;
      partial     <= '0;
      stuck       <= 1'b0;
      word_errors <= '0;
      error_count <= '0;
      clean_words <= '0;
      locked      <= 1'b0;
    end else begin
      tail <= word[127:121];
      for (int g = 0; g < 8; g++)
        partial[5*g +: 5] <= enable ? count16(wrong[16*g +: 16]) : 5'd0;
      stuck       <= enable && (word == '0 || word == '1);
      word_errors <= stuck ? 8'd128 : sum;

      if (clear)
        error_count <= '0;
      else if (error_count <= 32'hffff_ffff - {24'd0, word_errors})
        error_count <= error_count + {24'd0, word_errors};
      else
        error_count <= 32'hffff_ffff;

      if (word_errors != 8'd0) begin
        clean_words <= '0;
        locked      <= 1'b0;
      end else if (clean_words == 6'd63) begin
        locked <= 1'b1;
      end else begin
        clean_words <= clean_words + 6'd1;
      end
    end

endmodule
