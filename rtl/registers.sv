// APB register block of the lane logic.
module registers (
  input  logic        clock,
  input  logic        reset_n,

  // APB
  input  logic [7:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CONTROL
  output logic        enable,
  output logic        scan_start,
  output logic        scan_ack,
  output logic        error_clear,
  output logic        prbs_loopback,

  // CODES
  output logic [5:0]  h1,
  output logic [5:0]  hp,
  output logic [5:0]  lp,
  output logic [6:0]  ioff,
  output logic [7:0]  mon_zero,         // two fraction bits
  output logic [5:0]  dlev,
  output logic [5:0]  mon_dly,
  input  logic        adapt_load,
  input  logic [5:0]  h1_adapted,
  input  logic [5:0]  hp_adapted,
  input  logic [5:0]  lp_adapted,
  input  logic [5:0]  dlev_adapted,
  input  logic        adapt_ioff_load,
  input  logic [6:0]  ioff_adapted,
  input  logic        ioff_load,
  input  logic [6:0]  ioff_calibrated,
  input  logic        zero_load,
  input  logic [7:0]  zero_calibrated,
  input  logic        dlev_load,
  input  logic [5:0]  dlev_calibrated,

  // SETTINGS
  output logic [6:0]  mon_bit,
  output logic [2:0]  mon_delay,
  output logic [1:0]  dwell_log2,
  output logic [3:0]  step_h1,
  output logic [3:0]  step_hp,
  output logic [3:0]  step_lp,
  output logic [3:0]  step_dlev,
  output logic [3:0]  step_ioff,
  output logic        track_ioff,
  output logic [15:0] hp_weights,
  output logic [15:0] lp_weights,
  output logic [3:0]  adapt_block_log2,
  output logic [3:0]  adapt_window,
  output logic [7:0]  adapt_blocks,
  output logic [3:0]  lock_window_log2,
  output logic [5:0]  signal_level,
  output logic [7:0]  signal_min,
  output logic [2:0]  decimation_log2,
  output logic [3:0]  deadband,
  output logic [3:0]  calibration_block_log2,
  output logic [3:0]  calibration_window,
  output logic [7:0]  calibration_blocks,
  output logic [7:0]  settle_words,
  output logic [3:0]  edge_window_log2,
  output logic [7:0]  edge_errors,
  output logic [7:0]  timeout_divider,
  output logic [7:0]  timeout_signal,
  output logic [7:0]  timeout_offset,
  output logic [7:0]  timeout_trim,
  output logic [7:0]  timeout_adapt,
  output logic [7:0]  timeout_lock,
  output logic [5:0]  scan_off_start,
  output logic [5:0]  scan_off_stop,
  output logic [5:0]  scan_off_step,
  output logic [3:0]  scan_points_log2,
  output logic [5:0]  scan_dly_start,
  output logic [5:0]  scan_dly_stop,
  output logic [5:0]  scan_dly_step,

  // STATUS AND RESULTS
  input  logic [3:0]  state,
  input  logic [3:0]  fail_cause,
  input  logic        ready,
  input  logic        fail,
  input  logic        aligned,
  input  logic        prbs_locked,
  input  logic        trimmed,
  input  logic        scan_busy,
  input  logic        scan_valid,
  input  logic        scan_finished,
  input  logic [5:0]  scan_point_off,
  input  logic [5:0]  scan_point_dly,
  input  logic [15:0] scan_errors_after_zero,
  input  logic [15:0] scan_errors_after_one,
  input  logic [15:0] scan_samples_after_zero,
  input  logic [15:0] scan_samples_after_one,
  input  logic [31:0] prbs_errors,
  input  logic [15:0] settle_count,
  input  logic [7:0]  edge_low,
  input  logic [7:0]  edge_high
);

  // ADDRESS MAP
  localparam logic [7:0] CONTROL       = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] CODES         = 8'h08;
  localparam logic [7:0] MONITOR       = 8'h0c;
  localparam logic [7:0] SAMPLE        = 8'h10;
  localparam logic [7:0] STEP          = 8'h14;
  localparam logic [7:0] SETTLE        = 8'h18;
  localparam logic [7:0] SIGNAL_OFFSET = 8'h1c;
  localparam logic [7:0] CAL_SETTLE    = 8'h20;
  localparam logic [7:0] EDGE          = 8'h24;
  localparam logic [7:0] TIMEOUT0      = 8'h28;
  localparam logic [7:0] TIMEOUT1      = 8'h2c;
  localparam logic [7:0] SCAN_OFFSET   = 8'h30;
  localparam logic [7:0] SCAN_DELAY    = 8'h34;
  localparam logic [7:0] SCAN_POINT    = 8'h38;
  localparam logic [7:0] SCAN_ERRORS   = 8'h3c;
  localparam logic [7:0] SCAN_SAMPLES  = 8'h40;
  localparam logic [7:0] PRBS_ERRORS   = 8'h44;
  localparam logic [7:0] SETTLE_COUNT  = 8'h48;
  localparam logic [7:0] EDGES         = 8'h4c;
  localparam logic [7:0] ADAPT_OFFSET  = 8'h50;
  localparam logic [7:0] REGRESSOR     = 8'h54;

  logic write;
  logic known;

  assign write   = psel && penable && pwrite;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !known;

  // WRITABLE REGISTERS
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable                 <= 1'b0;
      scan_start             <= 1'b0;
      scan_ack               <= 1'b0;
      error_clear            <= 1'b0;
      prbs_loopback          <= 1'b0;
      h1                     <= 6'd24;
      hp                     <= 6'd16;
      lp                     <= 6'd16;
      ioff                   <= 7'd64;
      mon_zero               <= 8'd128;
      dlev                   <= 6'd16;
      mon_dly                <= 6'd32;
      mon_bit                <= 7'd64;
      mon_delay              <= 3'd1;
      dwell_log2             <= 2'd0;
      step_h1                <= 4'd4;
      step_hp                <= 4'd4;
      step_lp                <= 4'd4;
      step_dlev              <= 4'd4;
      step_ioff              <= 4'd5;
      track_ioff             <= 1'b1;
      hp_weights             <= 16'heb07;  // 7, 0, -5, -2 on d[n-1] to d[n-4]
      lp_weights             <= 16'h2670;  // 0, 7, 6, 2
      adapt_block_log2       <= 4'd9;
      adapt_window           <= 4'd3;
      adapt_blocks           <= 8'd4;
      lock_window_log2       <= 4'd8;
      signal_level           <= 6'd8;
      signal_min             <= 8'd64;
      decimation_log2        <= 3'd4;
      deadband               <= 4'd0;
      calibration_block_log2 <= 4'd8;
      calibration_window     <= 4'd3;
      calibration_blocks     <= 8'd4;
      settle_words           <= 8'd16;
      edge_window_log2       <= 4'd6;
      edge_errors            <= 8'd16;
      timeout_divider        <= 8'd2;
      timeout_signal         <= 8'd8;
      timeout_offset         <= 8'd32;
      timeout_trim           <= 8'd48;
      timeout_adapt          <= 8'd156;
      timeout_lock           <= 8'd8;
      scan_off_start         <= 6'd0;
      scan_off_stop          <= 6'd63;
      scan_off_step          <= 6'd1;
      scan_points_log2       <= 4'd7;
      scan_dly_start         <= 6'd32;
      scan_dly_stop          <= 6'd32;
      scan_dly_step          <= 6'd1;
    end else begin
      scan_start  <= 1'b0;
      scan_ack    <= 1'b0;
      error_clear <= 1'b0;

      if (write)
        case (paddr)
          CONTROL: begin
            enable        <= pwdata[0];
            scan_start    <= pwdata[1];
            scan_ack      <= pwdata[2];
            error_clear   <= pwdata[3];
            prbs_loopback <= pwdata[4];
          end
          CODES: begin
            h1   <= pwdata[5:0];
            hp   <= pwdata[13:8];
            lp   <= pwdata[21:16];
            ioff <= pwdata[30:24];
          end
          MONITOR: begin
            mon_zero <= pwdata[7:0];
            dlev     <= pwdata[13:8];
            mon_dly  <= pwdata[21:16];
          end
          SAMPLE: begin
            mon_bit    <= pwdata[6:0];
            mon_delay  <= pwdata[10:8];
            dwell_log2 <= pwdata[13:12];
          end
          STEP: begin
            step_h1   <= pwdata[3:0];
            step_hp   <= pwdata[7:4];
            step_lp   <= pwdata[11:8];
            step_dlev <= pwdata[15:12];
          end
          SETTLE: begin
            adapt_block_log2 <= pwdata[3:0];
            adapt_window     <= pwdata[7:4];
            adapt_blocks     <= pwdata[15:8];
            lock_window_log2 <= pwdata[19:16];
          end
          SIGNAL_OFFSET: begin
            signal_level    <= pwdata[5:0];
            signal_min      <= pwdata[15:8];
            decimation_log2 <= pwdata[18:16];
            deadband        <= pwdata[23:20];
          end
          CAL_SETTLE: begin
            calibration_block_log2 <= pwdata[3:0];
            calibration_window     <= pwdata[7:4];
            calibration_blocks     <= pwdata[15:8];
            settle_words           <= pwdata[23:16];
          end
          EDGE: begin
            edge_window_log2 <= pwdata[3:0];
            edge_errors      <= pwdata[15:8];
          end
          TIMEOUT0: begin
            timeout_divider <= pwdata[7:0];
            timeout_signal  <= pwdata[15:8];
            timeout_offset  <= pwdata[23:16];
            timeout_trim    <= pwdata[31:24];
          end
          ADAPT_OFFSET: begin
            step_ioff  <= pwdata[3:0];
            track_ioff <= pwdata[8];
          end
          REGRESSOR: begin
            hp_weights <= pwdata[15:0];
            lp_weights <= pwdata[31:16];
          end
          TIMEOUT1: begin
            timeout_adapt <= pwdata[7:0];
            timeout_lock  <= pwdata[15:8];
          end
          SCAN_OFFSET: begin
            scan_off_start   <= pwdata[5:0];
            scan_off_stop    <= pwdata[13:8];
            scan_off_step    <= pwdata[21:16];
            scan_points_log2 <= pwdata[27:24];
          end
          SCAN_DELAY: begin
            scan_dly_start <= pwdata[5:0];
            scan_dly_stop  <= pwdata[13:8];
            scan_dly_step  <= pwdata[21:16];
          end
          default: ;
        endcase

      // TRAINING WRITES
      // The engines own their codes while they run, so their loads win over a bus write.
      if (adapt_load) begin
        h1   <= h1_adapted;
        hp   <= hp_adapted;
        lp   <= lp_adapted;
        dlev <= dlev_adapted;
      end
      if (ioff_load)       ioff <= ioff_calibrated;
      if (adapt_ioff_load) ioff <= ioff_adapted;
      if (zero_load) mon_zero <= zero_calibrated;
      if (dlev_load) dlev     <= dlev_calibrated;
    end

  // READ
  always_comb begin
    known  = 1'b1;
    prdata = '0;
    case (paddr)
      CONTROL:       prdata = {27'd0, prbs_loopback, 3'd0, enable};
      STATUS:        prdata = {16'd0, scan_finished, scan_valid, scan_busy, trimmed, prbs_locked,
                               aligned, fail, ready, fail_cause, state};
      CODES:         prdata = {1'b0, ioff, 2'd0, lp, 2'd0, hp, 2'd0, h1};
      MONITOR:       prdata = {10'd0, mon_dly, 2'd0, dlev, mon_zero};
      SAMPLE:        prdata = {18'd0, dwell_log2, 1'b0, mon_delay, 1'b0, mon_bit};
      STEP:          prdata = {16'd0, step_dlev, step_lp, step_hp, step_h1};
      REGRESSOR:     prdata = {lp_weights, hp_weights};
      SETTLE:        prdata = {12'd0, lock_window_log2, adapt_blocks, adapt_window, adapt_block_log2};
      SIGNAL_OFFSET: prdata = {8'd0, deadband, 1'b0, decimation_log2, signal_min, 2'd0, signal_level};
      CAL_SETTLE:    prdata = {8'd0, settle_words, calibration_blocks, calibration_window,
                               calibration_block_log2};
      EDGE:          prdata = {16'd0, edge_errors, 4'd0, edge_window_log2};
      TIMEOUT0:      prdata = {timeout_trim, timeout_offset, timeout_signal, timeout_divider};
      TIMEOUT1:      prdata = {16'd0, timeout_lock, timeout_adapt};
      SCAN_OFFSET:   prdata = {4'd0, scan_points_log2, 2'd0, scan_off_step, 2'd0, scan_off_stop,
                               2'd0, scan_off_start};
      SCAN_DELAY:    prdata = {10'd0, scan_dly_step, 2'd0, scan_dly_stop, 2'd0, scan_dly_start};
      SCAN_POINT:    prdata = {18'd0, scan_point_dly, 2'd0, scan_point_off};
      SCAN_ERRORS:   prdata = {scan_errors_after_one, scan_errors_after_zero};
      SCAN_SAMPLES:  prdata = {scan_samples_after_one, scan_samples_after_zero};
      PRBS_ERRORS:   prdata = prbs_errors;
      SETTLE_COUNT:  prdata = {16'd0, settle_count};
      EDGES:         prdata = {16'd0, edge_high, edge_low};
      ADAPT_OFFSET:  prdata = {23'd0, track_ioff, 4'd0, step_ioff};
      default:       known  = 1'b0;
    endcase
    if (!psel) prdata = '0;
  end

endmodule
