// Span of one code over a block of word clocks, for the settling rules.
module code_settle #(
  parameter int WIDTH = 6
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             restart,
  input  logic             block_end,
  input  logic [WIDTH-1:0] code,
  input  logic [3:0]       window,
  output logic             steady       // last block within the window and off both rails
);

  localparam logic [WIDTH-1:0] TOP = '1;

  logic [WIDTH-1:0] low;
  logic [WIDTH-1:0] high;
  logic [WIDTH-1:0] next_low;
  logic [WIDTH-1:0] next_high;

  assign next_low  = code < low  ? code : low;
  assign next_high = code > high ? code : high;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      low    <= '0;
      high   <= '0;
      steady <= 1'b0;
    end else if (restart) begin
      low    <= code;
      high   <= code;
      steady <= 1'b0;
    end else if (block_end) begin
      steady <= (next_high - next_low) <= {{(WIDTH-4){1'b0}}, window} && next_low != '0 && next_high != TOP;
      low    <= code;
      high   <= code;
    end else begin
      low  <= next_low;
      high <= next_high;
    end

endmodule
