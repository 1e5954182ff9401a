// Two 64-bit tree beats at 250 MHz into one 128-bit word at 125 MHz.
module gearbox (
  input  logic         ck250,
  input  logic         ck125,
  input  logic         reset250_n,
  input  logic         reset125_n,
  input  logic [63:0]  d250,
  output logic [127:0] word,       // bit 0 is the earliest in time
  output logic         aligned
);

  // BEAT IN TIME ORDER
  // Tree i carries demux line i with q0 to q3 in time, so d250[4i+j] is bit 16j+i of the beat.
  function automatic logic [63:0] in_time_order(input logic [63:0] beat);
    logic [63:0] ordered;
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 4; j++)
        ordered[16*j + i] = beat[4*i + j];
    return ordered;
  endfunction

  // WORD CLOCK PHASE
  // The ck125 toggle is sampled on the falling edge of ck250, half a period away from both rising
  // edges, so the beat pairing does not depend on which tree edge arrives first.
  logic toggle;
  logic toggle_fall;
  logic toggle_rise;
  logic second_beat;

  always_ff @(posedge ck125 or negedge reset125_n)
    if (!reset125_n) toggle <= 1'b0;
    else             toggle <= ~toggle;

  always_ff @(negedge ck250 or negedge reset250_n)
    if (!reset250_n) toggle_fall <= 1'b0;
    else             toggle_fall <= toggle;

  always_ff @(posedge ck250 or negedge reset250_n)
    if (!reset250_n) toggle_rise <= 1'b0;
    else             toggle_rise <= toggle_fall;

  assign second_beat = toggle_fall != toggle_rise;

  // WORD ASSEMBLY
  // word250 changes only on the ck250 edge between two ck125 edges.
  logic [63:0]  first_beat;
  logic [127:0] word250;

  always_ff @(posedge ck250 or negedge reset250_n)
    if (!reset250_n) begin
      first_beat <= '0;
      word250    <= '0;
    end else begin
      first_beat <= in_time_order(d250);
      if (second_beat) word250 <= {in_time_order(d250), first_beat};
    end

  // PHASE CHECK
  logic       last_second;
  logic [2:0] good_beats;
  logic       aligned250;

  always_ff @(posedge ck250 or negedge reset250_n)
    if (!reset250_n) begin
      last_second <= 1'b0;
      good_beats  <= '0;
      aligned250  <= 1'b0;
    end else begin
      last_second <= second_beat;
      if (second_beat == last_second) begin
        good_beats <= '0;
        aligned250 <= 1'b0;
      end else begin
        if (good_beats != 3'd7) good_beats <= good_beats + 3'd1;
        if (second_beat) aligned250 <= good_beats == 3'd7;
      end
    end

  // WORD CLOCK SIDE
  always_ff @(posedge ck125 or negedge reset125_n)
    if (!reset125_n) begin
      word    <= '0;
      aligned <= 1'b0;
    end else begin
      word    <= word250;
      aligned <= aligned250;
    end

endmodule
