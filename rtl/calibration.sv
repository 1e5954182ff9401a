// Signal proof, photocurrent-offset balance and monitor trim.
module calibration (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        run,
  input  logic [1:0]  mode,              // 1 signal, 2 offset, 3 trim
  input  logic        upper_phase,
  input  logic [1:0]  dither,

  // MONITOR SAMPLES AND DATA ERRORS
  input  logic        sample_mon,
  input  logic        sample_d0,
  input  logic [1:0]  sample_kind,
  input  logic [7:0]  word_errors,

  // STARTING CODES
  input  logic [6:0]  ioff_start,
  input  logic [7:0]  zero_start,        // mon_off code of the data threshold, two fraction bits
  input  logic [5:0]  dlev_start,

  // SETTINGS
  input  logic [5:0]  signal_level,
  input  logic [7:0]  signal_min,
  input  logic [2:0]  decimation_log2,
  input  logic [3:0]  deadband,
  input  logic [3:0]  edge_window_log2,
  input  logic [7:0]  edge_errors,
  input  logic [7:0]  settle_words,
  input  logic [3:0]  block_log2,
  input  logic [3:0]  window,
  input  logic [7:0]  blocks,

  // CODES AND MONITOR THRESHOLD
  output logic [6:0]  ioff_value,
  output logic        ioff_load,
  output logic [7:0]  zero_value,
  output logic        zero_load,
  output logic [5:0]  dlev_value,
  output logic        dlev_load,
  output logic        signal_proof,      // ioff and the feedback taps held at 0
  output logic [5:0]  mon_off,
  output logic [2:0]  tag,
  output logic        done,

  // RESULTS
  output logic [7:0]  edge_low,
  output logic [7:0]  edge_high
);

  localparam logic [1:0] MODE_SIGNAL = 2'd1;
  localparam logic [1:0] MODE_OFFSET = 2'd2;
  localparam logic [1:0] MODE_TRIM   = 2'd3;

  localparam logic [1:0] TAG_NONE  = 2'd0;
  localparam logic [1:0] TAG_UPPER = 2'd1;
  localparam logic [1:0] TAG_LOWER = 2'd2;
  localparam logic [1:0] TAG_ANY   = 2'd3;

  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] SIGNAL      = 3'd1;
  localparam logic [2:0] LEVELS      = 3'd2;
  localparam logic [2:0] EDGE_SETTLE = 3'd3;
  localparam logic [2:0] EDGE_COUNT  = 3'd4;
  localparam logic [2:0] FINISHED    = 3'd5;
  localparam logic [2:0] STALLED     = 3'd6;

  logic [2:0]        phase;
  logic              adjust_zero;        // the level balance moves the zero, not ioff
  logic [8:0]        ioff_work;          // two fraction bits, dithered like the zero
  logic [7:0]        zero_work;
  logic [4:0]        half;               // half the distance between the data levels, in mon_off codes
  logic signed [8:0] votes;
  logic signed [8:0] spread_votes;
  logic [7:0]        vote_count;
  logic [15:0]       words;
  logic [8:0]        ones;
  logic [19:0]       errors;
  logic              search_upper;
  logic signed [9:0] good;               // edge search in half codes
  logic signed [9:0] bad;
  logic signed [9:0] test;
  logic [7:0]        steady_blocks;
  logic              block_checked;
  logic [23:0]       block_sum;
  logic [23:0]       block_sums [4];     // the last four blocks, newest first
  logic              half_railed;        // the level tracker met a rail in this block
  logic              last_railed;
  logic              fine;               // zero steps of a quarter code after two reversals
  logic [1:0]        reversals;
  logic              last_up;

  // SAMPLES
  logic valid_upper;
  logic valid_lower;
  logic level_sample;

  assign valid_upper  = sample_kind == TAG_UPPER &&  sample_d0;
  assign valid_lower  = sample_kind == TAG_LOWER && !sample_d0;
  assign level_sample = valid_upper || valid_lower;

  // THRESHOLD
  // The zero's fraction is dithered over four word-clock pairs, so that the balance can rest
  // between two mon_off codes.
  logic [6:0] zero_sum;
  logic [5:0] zero_code;
  logic [7:0] ioff_sum;
  logic [6:0] ioff_code;
  logic [6:0] signal_sum;
  logic [6:0] upper_sum;
  logic [5:0] signal_threshold;
  logic [5:0] upper_threshold;
  logic [5:0] lower_threshold;

  assign zero_sum         = {1'b0, zero_work[7:2]} + {6'd0, zero_work[1:0] > dither};
  assign zero_code        = zero_sum[6] ? 6'd63 : zero_sum[5:0];
  assign ioff_sum         = {1'b0, ioff_work[8:2]} + {7'd0, ioff_work[1:0] > dither};
  assign ioff_code        = ioff_sum[7] ? 7'd127 : ioff_sum[6:0];
  assign signal_sum       = {1'b0, zero_code} + {1'b0, signal_level};
  assign upper_sum        = {1'b0, zero_code} + {2'b00, half};
  assign signal_threshold = signal_sum[6] ? 6'd63 : signal_sum[5:0];
  assign upper_threshold  = upper_sum[6] ? 6'd63 : upper_sum[5:0];
  assign lower_threshold  = {1'b0, half} > zero_code ? 6'd0 : zero_code - {1'b0, half};

  always_comb begin
    mon_off = zero_code;
    tag     = {1'b0, TAG_NONE};
    if (run && phase == SIGNAL) begin
      mon_off = signal_threshold;
      tag     = {1'b0, TAG_ANY};
    end else if (run && phase == LEVELS) begin
      mon_off = upper_phase ? upper_threshold : lower_threshold;
      tag     = {1'b0, upper_phase ? TAG_UPPER : TAG_LOWER};
    end
  end

  // CODE OUTPUTS
  assign ioff_value   = ioff_code;
  assign ioff_load    = run && (mode == MODE_OFFSET || mode == MODE_TRIM) && phase != IDLE;
  assign signal_proof = run && mode == MODE_SIGNAL;
  assign zero_value   = zero_work;
  assign zero_load    = run && mode == MODE_TRIM && phase != IDLE;
  assign dlev_value   = {1'b0, half};
  assign dlev_load    = run && phase == LEVELS;
  assign done         = phase == FINISHED;

  // VOTES
  // A sample above its threshold says the signal sits high, on either level. A sample outside its
  // threshold, above the upper or below the lower, says the levels lie further apart than twice half.
  logic signed [8:0] votes_next;
  logic signed [8:0] spread_next;
  logic [7:0]        vote_last;
  logic              vote_up;
  logic              vote_down;
  logic              spread_up;
  logic              spread_down;

  assign votes_next  = votes + (sample_mon ? 9'sd1 : -9'sd1);
  assign spread_next = spread_votes + (valid_upper == sample_mon ? 9'sd1 : -9'sd1);
  assign vote_last   = (8'd1 << decimation_log2) - 8'd1;
  assign vote_up     = votes_next >  $signed({5'd0, deadband});
  assign vote_down   = votes_next < -$signed({5'd0, deadband});
  assign spread_up   = spread_next >  $signed({5'd0, deadband});
  assign spread_down = spread_next < -$signed({5'd0, deadband});

  // SETTLING OF THE BALANCED CODE
  // The balanced code ends as its mean over the last four blocks, rounded, rather than where its
  // dither happened to stop, so the blocks setting must be four or more. The zero's blocks are
  // twice as long, since its trim sets where every later balance rests.
  logic        block_end;
  logic        ioff_steady;
  logic        zero_steady;
  logic        settle_restart;
  logic [3:0]  level_block_log2;
  logic [7:0]  balanced;
  logic [25:0] four_blocks;
  logic [25:0] rounded_mean;

  assign level_block_log2 = block_log2 + {3'd0, adjust_zero};
  assign block_end        = phase == LEVELS && words == (16'd1 << level_block_log2) - 16'd1;
  assign settle_restart   = phase != LEVELS;
  assign balanced         = adjust_zero ? zero_work : {1'b0, ioff_work[8:2]};
  assign four_blocks      = {2'b00, block_sums[0]} + {2'b00, block_sums[1]} +
                            {2'b00, block_sums[2]} + {2'b00, block_sums[3]};
  assign rounded_mean     = (four_blocks + (26'd1 << (level_block_log2 + 4'd1))) >>
                            (level_block_log2 + 4'd2);

  code_settle #(.WIDTH(7)) ioff_settle (
    .clock(clock), .reset_n(reset_n), .restart(settle_restart), .block_end(block_end),
    .code(ioff_work[8:2]), .window(window), .steady(ioff_steady)
  );

  code_settle #(.WIDTH(6)) zero_settle (
    .clock(clock), .reset_n(reset_n), .restart(settle_restart), .block_end(block_end),
    .code(zero_work[7:2]), .window(window), .steady(zero_steady)
  );

  // ZERO STEP
  logic [8:0] zero_up;
  logic [7:0] zero_step;

  assign zero_step = fine ? 8'd1 : 8'd4;
  assign zero_up   = {1'b0, zero_work} + {1'b0, zero_step};

  // EDGE SEARCH
  // The search runs in half codes, an odd one dithering ioff between its two neighbours. The
  // centre is then known to a quarter code and is set with the same dither while the zero is
  // trimmed. An edge that ioff cannot reach leaves the search stalled until TRIM times out.
  logic              test_failed;
  logic signed [9:0] gap;              // width of the search interval after this test
  logic signed [9:0] next_test;
  logic signed [9:0] found_edge;
  logic signed [9:0] centre;

  assign test_failed = errors >= {12'd0, edge_errors};
  assign gap         = test_failed ? test - good : bad - test;
  assign next_test   = test_failed ? (good + test) >>> 1 : (test + bad) >>> 1;
  assign found_edge  = test_failed ? test : bad;
  assign centre      = found_edge + $signed({2'b00, edge_high});

  function automatic logic [8:0] quarters(input logic signed [9:0] half_codes);
    if (half_codes < 0)        return 9'd0;
    if (half_codes > 10'sd254) return 9'd508;
    return {half_codes[7:0], 1'b0};
  endfunction

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase         <= IDLE;
      adjust_zero   <= 1'b0;
      ioff_work     <= '0;
      zero_work     <= '0;
      half          <= '0;
      votes         <= '0;
      spread_votes  <= '0;
      vote_count    <= '0;
      words         <= '0;
      ones          <= '0;
      errors        <= '0;
      search_upper  <= 1'b0;
      good          <= '0;
      bad           <= '0;
      test          <= '0;
      steady_blocks <= '0;
      block_checked <= 1'b0;
      block_sum     <= '0;
      for (int k = 0; k < 4; k++) block_sums[k] <= '0;
      half_railed   <= 1'b0;
      last_railed   <= 1'b0;
      fine          <= 1'b0;
      reversals     <= '0;
      last_up       <= 1'b0;
      edge_low      <= '0;
      edge_high     <= '0;
    end else if (!run) begin
      phase <= IDLE;
    end else if (start) begin
      ioff_work     <= {ioff_start, 2'b00};
      zero_work     <= zero_start;
      half          <= dlev_start[5] ? 5'd31 : dlev_start[4:0];
      votes         <= '0;
      spread_votes  <= '0;
      vote_count    <= '0;
      words         <= '0;
      ones          <= '0;
      errors        <= '0;
      steady_blocks <= '0;
      block_checked <= 1'b0;
      block_sum     <= '0;
      half_railed   <= 1'b0;
      adjust_zero   <= 1'b0;
      fine          <= 1'b0;
      reversals     <= '0;
      case (mode)
        MODE_SIGNAL: phase <= SIGNAL;
        MODE_OFFSET: phase <= LEVELS;
        MODE_TRIM: begin
          search_upper <= 1'b1;
          good         <= {2'b00, ioff_start, 1'b0};
          bad          <= 10'sd256;
          test         <= ({2'b00, ioff_start, 1'b0} + 10'sd256) >>> 1;
          ioff_work    <= quarters(({2'b00, ioff_start, 1'b0} + 10'sd256) >>> 1);
          phase        <= EDGE_SETTLE;
        end
        default: phase <= IDLE;
      endcase
    end else begin
      case (phase)

        // SIGNAL PROOF
        SIGNAL: begin
          words <= words + 16'd1;
          if (sample_kind == TAG_ANY && sample_mon && ones != 9'h1ff) ones <= ones + 9'd1;
          if (words[7:0] == 8'hff) begin
            ones <= '0;
            if (ones >= {1'b0, signal_min}) phase <= FINISHED;
          end
        end

        // LEVEL BALANCE
        LEVELS: begin
          words     <= block_end ? 16'd0 : words + 16'd1;
          block_sum <= block_end ? 24'd0 : block_sum + {16'd0, balanced};
          if (block_end) begin
            block_sums[0] <= block_sum + {16'd0, balanced};
            for (int k = 1; k < 4; k++) block_sums[k] <= block_sums[k - 1];
          end

          // A level beyond the monitor's reach leaves the balance meaningless, so a block in which
          // the level tracker met a rail is never steady.
          half_railed <= block_end ? 1'b0 : half_railed || half == 5'd0 || half == 5'd31;
          if (block_end) last_railed <= half_railed || half == 5'd0 || half == 5'd31;

          if (level_sample) begin
            if (vote_count == vote_last) begin
              votes        <= '0;
              spread_votes <= '0;
              vote_count   <= '0;
              if (spread_up && half != 5'd31)  half <= half + 5'd1;
              if (spread_down && half != 5'd0) half <= half - 5'd1;
              if (adjust_zero) begin
                if (vote_up)   zero_work <= zero_up[8] ? 8'd255 : zero_up[7:0];
                if (vote_down) zero_work <= zero_work < zero_step ? 8'd0 : zero_work - zero_step;
                if (vote_up || vote_down) begin
                  last_up <= vote_up;
                  if (vote_up != last_up && !fine) begin
                    reversals <= reversals + 2'd1;
                    if (reversals == 2'd1) fine <= 1'b1;
                  end
                end
              end else begin
                if (vote_up && ioff_work < 9'd508) ioff_work <= ioff_work + 9'd4;
                if (vote_down && ioff_work > 9'd3) ioff_work <= ioff_work - 9'd4;
              end
            end else begin
              votes        <= votes_next;
              spread_votes <= spread_next;
              vote_count   <= vote_count + 8'd1;
            end
          end

          block_checked <= block_end;
          if (block_checked) begin
            if ((adjust_zero ? zero_steady : ioff_steady) && !last_railed) begin
              steady_blocks <= steady_blocks + 8'd1;
              if (steady_blocks + 8'd1 >= blocks) begin
                if (adjust_zero) begin
                  zero_work <= rounded_mean[7:0];
                  ioff_work <= (ioff_work + 9'd2) & 9'h1fc;
                end else begin
                  ioff_work <= {rounded_mean[6:0], 2'b00};
                end
                phase <= FINISHED;
              end
            end else begin
              steady_blocks <= '0;
            end
          end
        end

        // DATA SLICER EDGES
        // ioff walks the eye across the data slicer from the balanced code, once upwards and once
        // downwards, until the PRBS checker sees errors. The eye centre lies halfway between the edges.
        EDGE_SETTLE: begin
          words <= words + 16'd1;
          if (words[7:0] == settle_words) begin
            words  <= '0;
            errors <= '0;
            phase  <= EDGE_COUNT;
          end
        end

        EDGE_COUNT: begin
          words  <= words + 16'd1;
          errors <= errors + {12'd0, word_errors};
          if (words == (16'd1 << edge_window_log2) - 16'd1) begin
            words <= '0;
            if (test_failed) bad  <= test;
            else             good <= test;

            if (gap == 10'sd1 || gap == -10'sd1) begin
              if (search_upper) begin
                edge_high    <= found_edge[7:0];
                search_upper <= 1'b0;
                if (found_edge == 10'sd256) begin
                  phase <= STALLED;
                end else begin
                  good      <= {2'b00, ioff_start, 1'b0};
                  bad       <= -10'sd2;
                  test      <= ({2'b00, ioff_start, 1'b0} - 10'sd2) >>> 1;
                  ioff_work <= quarters(({2'b00, ioff_start, 1'b0} - 10'sd2) >>> 1);
                  phase     <= EDGE_SETTLE;
                end
              end else begin
                edge_low <= found_edge < 0 ? 8'd0 : found_edge[7:0];
                if (found_edge == -10'sd2) begin
                  phase <= STALLED;
                end else begin
                  ioff_work   <= centre[8:0];
                  adjust_zero <= 1'b1;
                  phase       <= LEVELS;
                end
              end
            end else begin
              test      <= next_test;
              ioff_work <= quarters(next_test);
              phase     <= EDGE_SETTLE;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
