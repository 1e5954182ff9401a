// Sign-sign LMS on h1, hp, lp, the data level and ioff, with the monitor as error slicer.
module lms (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       run,
  input  logic       upper_phase,

  // MONITOR SAMPLES
  input  logic       sample_mon,
  input  logic [7:0] sample_data,
  input  logic [1:0] sample_kind,
  input  logic [5:0] zero,

  // STARTING CODES
  input  logic [5:0] h1_start,
  input  logic [5:0] hp_start,
  input  logic [5:0] lp_start,
  input  logic [5:0] dlev_start,
  input  logic [6:0] ioff_start,

  // SETTINGS
  input  logic [3:0] step_h1,          // each update moves a code by 2^-step
  input  logic [3:0] step_hp,
  input  logic [3:0] step_lp,
  input  logic [3:0] step_dlev,
  input  logic [3:0] step_ioff,
  input  logic       track_ioff,
  input  logic [15:0] hp_weights,      // regressor of each IIR gain: signed weights of d[n-1] to d[n-4]
  input  logic [15:0] lp_weights,
  input  logic [3:0] block_log2,
  input  logic [3:0] window,
  input  logic [7:0] blocks,

  // CODES AND MONITOR THRESHOLD
  output logic [5:0] h1,
  output logic [5:0] hp,
  output logic [5:0] lp,
  output logic [5:0] dlev,
  output logic [6:0] ioff,
  output logic       code_load,
  output logic       ioff_load,
  output logic [5:0] mon_off,
  output logic [2:0] tag,
  output logic       settled
);

  localparam logic [1:0] TAG_NONE  = 2'd0;
  localparam logic [1:0] TAG_UPPER = 2'd1;
  localparam logic [1:0] TAG_LOWER = 2'd2;

  localparam logic [1:0] HOLD = 2'b00;
  localparam logic [1:0] UP   = 2'b01;
  localparam logic [1:0] DOWN = 2'b10;

  // CODES WITH EIGHT FRACTION BITS
  localparam logic [14:0] TOP6 = 15'h3fff;
  localparam logic [14:0] TOP7 = 15'h7fff;

  logic [14:0] h1_sum;
  logic [14:0] hp_sum;
  logic [14:0] lp_sum;
  logic [14:0] dlev_sum;
  logic [14:0] ioff_sum;
  logic [6:0]  ioff_final;

  assign h1   = h1_sum[13:8];
  assign hp   = hp_sum[13:8];
  assign lp   = lp_sum[13:8];
  assign dlev = dlev_sum[13:8];
  assign ioff = settled ? ioff_final : ioff_sum[14:8];

  function automatic logic [14:0] stepped(input logic [14:0] sum, input logic [1:0] direction,
                                          input logic [3:0] step, input logic [14:0] top);
    logic [8:0]  delta;
    logic [15:0] raised;
    delta  = step > 4'd8 ? 9'd0 : 9'h100 >> step;
    raised = {1'b0, sum} + {7'd0, delta};
    case (direction)
      UP:      return raised > {1'b0, top} ? top : raised[14:0];
      DOWN:    return sum < {6'd0, delta} ? 15'd0 : sum - {6'd0, delta};
      default: return sum;
    endcase
  endfunction

  // REGRESSORS
  // An injection path reaches several cursors, so its regressor is the sign of the decided bits
  // weighted as the path's own cursors. A single bit fails where the path's cursor there has the
  // other sign from its net effect: at the fast corner the HP path lands mostly on d[n-1] and
  // lifts d[n-2], and an update on d[n-2] alone drove hp to its rail.
  function automatic logic [1:0] weighted(input logic [7:0] data, input logic [15:0] weights);
    logic signed [7:0] total;
    logic signed [7:0] weight;
    total = '0;
    for (int k = 1; k <= 4; k++) begin
      weight = {{4{weights[4 * k - 1]}}, weights[4 * (k - 1) +: 4]};
      total  = data[k] ? total + weight : total - weight;
    end
    return total > 0 ? UP : (total < 0 ? DOWN : HOLD);
  endfunction

  // The error is the sign of the monitor against its level, so an update follows the error
  // times the regressor.
  function automatic logic [1:0] direction(input logic error_high, input logic [1:0] regressor);
    if (regressor == HOLD) return HOLD;
    return (regressor == UP) == error_high ? UP : DOWN;
  endfunction

  logic       use_sample;
  logic [1:0] h1_direction;
  logic [1:0] hp_direction;
  logic [1:0] lp_direction;
  logic [1:0] dlev_direction;
  logic [1:0] ioff_direction;

  assign use_sample = run && ((sample_kind == TAG_UPPER &&  sample_data[0]) ||
                              (sample_kind == TAG_LOWER && !sample_data[0]));

  assign dlev_direction = direction(sample_mon, sample_data[0] ? UP : DOWN);
  assign h1_direction   = direction(sample_mon, sample_data[1] ? UP : DOWN);
  assign hp_direction   = direction(sample_mon, weighted(sample_data, hp_weights));
  assign lp_direction   = direction(sample_mon, weighted(sample_data, lp_weights));

  // A sample above its level on either side says the mean level sits high, and more ioff lowers it.
  assign ioff_direction = sample_mon ? UP : DOWN;

  // THRESHOLD AT THE DATA LEVEL
  logic [6:0] level_sum;
  logic [5:0] upper_threshold;
  logic [5:0] lower_threshold;

  assign level_sum       = {1'b0, zero} + {1'b0, dlev};
  assign upper_threshold = level_sum[6] ? 6'd63 : level_sum[5:0];
  assign lower_threshold = dlev > zero ? 6'd0 : zero - dlev;

  always_comb begin
    mon_off = zero;
    tag     = {1'b0, TAG_NONE};
    if (run) begin
      mon_off = upper_phase ? upper_threshold : lower_threshold;
      tag     = {1'b0, upper_phase ? TAG_UPPER : TAG_LOWER};
    end
  end

  assign code_load = run;
  assign ioff_load = run && track_ioff;

  // SETTLING
  // The codes are settled once each has dithered within the window, off the rails, for the set
  // number of blocks in a row.
  logic [15:0] words;
  logic        block_end;
  logic        block_checked;
  logic [7:0]  steady_blocks;
  logic [4:0]  steady;

  assign block_end = run && words == (16'd1 << block_log2) - 16'd1;

  code_settle h1_settle (
    .clock(clock), .reset_n(reset_n), .restart(start), .block_end(block_end),
    .code(h1), .window(window), .steady(steady[0])
  );

  code_settle hp_settle (
    .clock(clock), .reset_n(reset_n), .restart(start), .block_end(block_end),
    .code(hp), .window(window), .steady(steady[1])
  );

  code_settle lp_settle (
    .clock(clock), .reset_n(reset_n), .restart(start), .block_end(block_end),
    .code(lp), .window(window), .steady(steady[2])
  );

  code_settle dlev_settle (
    .clock(clock), .reset_n(reset_n), .restart(start), .block_end(block_end),
    .code(dlev), .window(window), .steady(steady[3])
  );

  code_settle #(.WIDTH(7)) ioff_settle (
    .clock(clock), .reset_n(reset_n), .restart(start), .block_end(block_end),
    .code(ioff), .window(window), .steady(steady[4])
  );

  // IOFF MEAN
  // ioff leaves ADAPT as its mean over the last block, rounded, so that its dither adds no error
  // to the centring.
  logic [23:0] ioff_block;
  logic [23:0] ioff_last;
  logic [23:0] ioff_rounded;

  assign ioff_rounded = (ioff_last + (24'd1 << (block_log2 + 4'd1))) >> (block_log2 + 4'd2);

  // UPDATES
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      h1_sum        <= '0;
      hp_sum        <= '0;
      lp_sum        <= '0;
      dlev_sum      <= '0;
      ioff_sum      <= '0;
      ioff_final    <= '0;
      ioff_block    <= '0;
      ioff_last     <= '0;
      words         <= '0;
      block_checked <= 1'b0;
      steady_blocks <= '0;
      settled       <= 1'b0;
    end else if (start) begin
      h1_sum        <= {1'b0, h1_start, 8'h80};
      hp_sum        <= {1'b0, hp_start, 8'h80};
      lp_sum        <= {1'b0, lp_start, 8'h80};
      dlev_sum      <= {1'b0, dlev_start, 8'h80};
      ioff_sum      <= {ioff_start, 8'h80};
      ioff_block    <= '0;
      words         <= '0;
      block_checked <= 1'b0;
      steady_blocks <= '0;
      settled       <= 1'b0;
    end else if (run) begin
      if (use_sample) begin
        h1_sum   <= stepped(h1_sum, h1_direction, step_h1, TOP6);
        hp_sum   <= stepped(hp_sum, hp_direction, step_hp, TOP6);
        lp_sum   <= stepped(lp_sum, lp_direction, step_lp, TOP6);
        dlev_sum <= stepped(dlev_sum, dlev_direction, step_dlev, TOP6);
        if (track_ioff) ioff_sum <= stepped(ioff_sum, ioff_direction, step_ioff, TOP7);
      end

      words         <= block_end ? 16'd0 : words + 16'd1;
      ioff_block    <= block_end ? 24'd0 : ioff_block + {15'd0, ioff_sum[14:6]};
      if (block_end) ioff_last <= ioff_block + {15'd0, ioff_sum[14:6]};
      block_checked <= block_end;
      if (block_checked && !settled) begin
        if (&steady) begin
          steady_blocks <= steady_blocks + 8'd1;
          if (steady_blocks + 8'd1 >= blocks) begin
            settled    <= 1'b1;
            ioff_final <= ioff_rounded[6:0];
          end
        end else begin
          steady_blocks <= '0;
        end
      end
    end

endmodule
