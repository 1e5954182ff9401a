// Pairs each monitor decision with the data bits before it and the threshold it was taken at.
module monitor_sample (
  input  logic         clock,
  input  logic         reset_n,
  input  logic [127:0] word,
  input  logic         mon,
  input  logic [6:0]   mon_bit,
  input  logic [2:0]   mon_delay,
  input  logic [2:0]   tag,
  output logic         sample_mon,
  output logic [7:0]   sample_data,    // bit k is the data bit k places before the monitor's bit
  output logic [2:0]   sample_tag
);

  // THRESHOLD HISTORY
  logic [2:0] tags [8];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int k = 0; k < 8; k++) tags[k] <= '0;
    end else begin
      tags[0] <= tag;
      for (int k = 1; k < 8; k++) tags[k] <= tags[k - 1];
    end

  // DATA AROUND THE MONITOR BIT
  // The previous word's last eight bits sit below the word, so bit 0 still has its history.
  logic [7:0]   last_bits;
  logic [135:0] extended;
  logic [7:0]   picked;

  assign extended = {word, last_bits};

  always_comb
    for (int k = 0; k < 8; k++)
      picked[k] = extended[{1'b0, mon_bit} + 8'd8 - 8'(k)];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      last_bits   <= '0;
      sample_mon  <= 1'b0;
      sample_data <= '0;
      sample_tag  <= '0;
    end else begin
      last_bits   <= word[127:120];
      sample_mon  <= mon;
      sample_data <= picked;
      sample_tag  <= tags[mon_delay];
    end

endmodule
