// Training sequence of the lane, with a time-out in every state that waits on the lane.
module sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        aligned,
  input  logic        calibration_done,
  input  logic        adapt_done,
  input  logic [7:0]  word_errors,

  // SETTINGS
  input  logic [7:0]  timeout_divider,     // each in units of 128 word clocks
  input  logic [7:0]  timeout_signal,
  input  logic [7:0]  timeout_offset,
  input  logic [7:0]  timeout_trim,
  input  logic [7:0]  timeout_adapt,
  input  logic [7:0]  timeout_lock,
  input  logic [3:0]  lock_window_log2,

  // STATE
  output logic [3:0]  state,
  output logic [3:0]  fail_cause,
  output logic        trimmed,
  output logic        ready,
  output logic        fail,
  output logic [15:0] settle_count,

  // LANE AND ENGINES
  output logic        rst_div,
  output logic        calibration_run,
  output logic        calibration_start,
  output logic [1:0]  calibration_mode,
  output logic        adapt_run,
  output logic        adapt_start
);

  localparam logic [3:0] RESET   = 4'd0;
  localparam logic [3:0] DIVIDER = 4'd1;
  localparam logic [3:0] SIGNAL  = 4'd2;
  localparam logic [3:0] OFFSET  = 4'd3;
  localparam logic [3:0] TRIM    = 4'd4;
  localparam logic [3:0] ADAPT   = 4'd5;
  localparam logic [3:0] LOCK    = 4'd6;
  localparam logic [3:0] READY   = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  // The divider's self-timed pulse stops the word clock for a few cycles after the request, so
  // the sequencer waits this many word clocks before it asks for an aligned gearbox.
  localparam logic [14:0] DIVIDER_WAIT = 15'd16;

  logic [3:0]  last_state;
  logic        entered;
  logic [14:0] elapsed;
  logic [7:0]  limit;
  logic        timed_out;
  logic [15:0] clean_words;

  assign entered = state != last_state;
  assign ready   = state == READY;
  assign fail    = state == FAIL;

  // TIME-OUT
  always_comb
    case (state)
      DIVIDER: limit = timeout_divider;
      SIGNAL:  limit = timeout_signal;
      OFFSET:  limit = timeout_offset;
      TRIM:    limit = timeout_trim;
      ADAPT:   limit = timeout_adapt;
      LOCK:    limit = timeout_lock;
      default: limit = 8'd0;
    endcase

  assign timed_out = !entered && elapsed >= {limit, 7'd0} &&
                     state != RESET && state != READY && state != FAIL;

  // ENGINES
  assign calibration_run   = state == SIGNAL || state == OFFSET || state == TRIM;
  assign calibration_start = entered && calibration_run;
  assign calibration_mode  = state == SIGNAL ? 2'd1 : (state == OFFSET ? 2'd2 : 2'd3);
  assign adapt_run         = state == ADAPT;
  assign adapt_start       = entered && adapt_run;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= RESET;
      last_state   <= RESET;
      fail_cause   <= 4'd0;
      trimmed      <= 1'b0;
      elapsed      <= '0;
      clean_words  <= '0;
      settle_count <= '0;
      rst_div      <= 1'b0;
    end else begin
      last_state <= state;
      rst_div    <= 1'b0;
      elapsed    <= entered ? 15'd1 : (elapsed == 15'h7fff ? elapsed : elapsed + 15'd1);

      if (state == ADAPT || state == LOCK)
        settle_count <= settle_count == 16'hffff ? settle_count : settle_count + 16'd1;

      if (!enable) begin
        state <= RESET;
      end else if (timed_out) begin
        fail_cause <= state;
        state      <= FAIL;
      end else begin
        case (state)
          RESET: begin
            fail_cause   <= 4'd0;
            trimmed      <= 1'b0;
            settle_count <= '0;
            state        <= DIVIDER;
            rst_div      <= 1'b1;
          end

          DIVIDER:
            if (elapsed >= DIVIDER_WAIT && aligned) state <= SIGNAL;

          SIGNAL:
            if (!entered && calibration_done) state <= OFFSET;

          OFFSET:
            if (!entered && calibration_done) state <= trimmed ? ADAPT : TRIM;

          TRIM:
            if (!entered && calibration_done) begin
              trimmed <= 1'b1;
              state   <= OFFSET;
            end

          ADAPT:
            if (!entered && adapt_done) begin
              clean_words <= '0;
              state       <= LOCK;
            end

          // LOCK
          // Any PRBS error restarts the window.
          LOCK:
            if (word_errors != 8'd0)
              clean_words <= '0;
            else if (clean_words == (16'd1 << lock_window_log2) - 16'd1)
              state <= READY;
            else
              clean_words <= clean_words + 16'd1;

          default: ;
        endcase
      end
    end

endmodule
