// Eye scan over a grid of monitor offset and delay codes, kept apart by the previous data bit.
module eye_scan (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic        start,
  input  logic        ack,

  // MONITOR SAMPLES
  input  logic        sample_mon,
  input  logic [1:0]  sample_data,
  input  logic [2:0]  sample_tag,

  // GRID
  input  logic [5:0]  off_start,
  input  logic [5:0]  off_stop,
  input  logic [5:0]  off_step,
  input  logic [5:0]  dly_start,
  input  logic [5:0]  dly_stop,
  input  logic [5:0]  dly_step,
  input  logic [3:0]  points_log2,      // word clocks counted at each point
  input  logic [7:0]  settle_words,

  // MONITOR CODES
  output logic        busy,
  output logic [5:0]  mon_off,
  output logic [5:0]  mon_dly,
  output logic [2:0]  tag,

  // RESULT OF ONE POINT
  output logic        result_valid,
  output logic        finished,
  output logic [5:0]  point_off,
  output logic [5:0]  point_dly,
  output logic [15:0] errors_after_zero,
  output logic [15:0] errors_after_one,
  output logic [15:0] samples_after_zero,
  output logic [15:0] samples_after_one
);

  localparam logic [1:0] TAG_ANY = 2'd3;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;
  localparam logic [1:0] HOLD   = 2'd3;

  logic [1:0]  phase;
  logic        epoch;
  logic [15:0] words;

  assign busy         = phase != IDLE;
  assign result_valid = phase == HOLD;
  assign mon_off      = point_off;
  assign mon_dly      = point_dly;
  assign tag          = busy ? {epoch, TAG_ANY} : 3'd0;

  // NEXT POINT
  // Offset is the inner loop. A zero step counts as one.
  logic [6:0] next_off;
  logic [6:0] next_dly;
  logic       row_over;
  logic       scan_over;

  assign next_off  = {1'b0, point_off} + {1'b0, off_step == 6'd0 ? 6'd1 : off_step};
  assign next_dly  = {1'b0, point_dly} + {1'b0, dly_step == 6'd0 ? 6'd1 : dly_step};
  assign row_over  = next_off > {1'b0, off_stop};
  assign scan_over = row_over && next_dly > {1'b0, dly_stop};

  logic counted;
  logic disagree;

  assign counted  = sample_tag == {epoch, TAG_ANY};
  assign disagree = sample_mon != sample_data[0];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase              <= IDLE;
      epoch              <= 1'b0;
      words              <= '0;
      finished           <= 1'b0;
      point_off          <= '0;
      point_dly          <= '0;
      errors_after_zero  <= '0;
      errors_after_one   <= '0;
      samples_after_zero <= '0;
      samples_after_one  <= '0;
    end else if (!run) begin
      phase <= IDLE;
    end else if (start) begin
      phase     <= SETTLE;
      epoch     <= ~epoch;
      words     <= '0;
      finished  <= 1'b0;
      point_off <= off_start;
      point_dly <= dly_start;
    end else begin
      case (phase)
        SETTLE: begin
          words <= words + 16'd1;
          if (words[7:0] == settle_words) begin
            words              <= '0;
            errors_after_zero  <= '0;
            errors_after_one   <= '0;
            samples_after_zero <= '0;
            samples_after_one  <= '0;
            phase              <= COUNT;
          end
        end

        COUNT: begin
          words <= words + 16'd1;
          if (counted) begin
            if (sample_data[1]) begin
              samples_after_one <= samples_after_one + 16'd1;
              if (disagree) errors_after_one <= errors_after_one + 16'd1;
            end else begin
              samples_after_zero <= samples_after_zero + 16'd1;
              if (disagree) errors_after_zero <= errors_after_zero + 16'd1;
            end
          end
          if (words == (16'd1 << (points_log2 == 4'd15 ? 4'd14 : points_log2)) - 16'd1) phase <= HOLD;
        end

        HOLD:
          if (ack) begin
            words <= '0;
            epoch <= ~epoch;
            if (scan_over) begin
              finished <= 1'b1;
              phase    <= IDLE;
            end else begin
              point_off <= row_over ? off_start : next_off[5:0];
              if (row_over) point_dly <= next_dly[5:0];
              phase <= SETTLE;
            end
          end

        default: ;
      endcase
    end

endmodule
