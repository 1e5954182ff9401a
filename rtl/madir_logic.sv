// Word-clock logic of one MADIR lane: gearbox, PRBS, training, eye scan and registers.
module madir_logic (
  input  logic         ck250,
  input  logic         ck125,
  input  logic         rst_n,

  // LANE
  input  logic [63:0]  d250,
  input  logic         mon,
  output logic [5:0]   h1,
  output logic [5:0]   hp,
  output logic [5:0]   lp,
  output logic [6:0]   ioff,
  output logic [5:0]   mon_off,
  output logic [5:0]   mon_dly,
  output logic         rst_div,
  output logic [127:0] word,
  output logic         ready,
  output logic         fail,

  // APB
  input  logic [7:0]   paddr,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] READY = 4'd7;
  localparam logic [3:0] FAIL  = 4'd8;

  // RESETS
  logic reset250_n;
  logic reset125_n;

  reset_sync reset250 (.clock(ck250), .reset_in_n(rst_n), .reset_n(reset250_n));
  reset_sync reset125 (.clock(ck125), .reset_in_n(rst_n), .reset_n(reset125_n));

  // WORD
  logic aligned;

  gearbox gearbox (
    .ck250(ck250), .ck125(ck125), .reset250_n(reset250_n), .reset125_n(reset125_n),
    .d250(d250), .word(word), .aligned(aligned)
  );

  // The monitor decision arrives with the word that holds its bit.
  logic mon_word;

  always_ff @(posedge ck125 or negedge reset125_n)
    if (!reset125_n) mon_word <= 1'b0;
    else             mon_word <= mon;

  // REGISTER FILE
  logic        enable;
  logic        scan_start;
  logic        scan_ack;
  logic        error_clear;
  logic        prbs_loopback;
  logic [5:0]  h1_code;
  logic [5:0]  hp_code;
  logic [5:0]  lp_code;
  logic [6:0]  ioff_code;
  logic [7:0]  mon_zero;
  logic [5:0]  dlev;
  logic [5:0]  data_phase;
  logic [6:0]  mon_bit;
  logic [2:0]  mon_delay;
  logic [1:0]  dwell_log2;
  logic [3:0]  step_h1;
  logic [3:0]  step_hp;
  logic [3:0]  step_lp;
  logic [3:0]  step_dlev;
  logic [3:0]  step_ioff;
  logic        track_ioff;
  logic [15:0] hp_weights;
  logic [15:0] lp_weights;
  logic [3:0]  adapt_block_log2;
  logic [3:0]  adapt_window;
  logic [7:0]  adapt_blocks;
  logic [3:0]  lock_window_log2;
  logic [5:0]  signal_level;
  logic [7:0]  signal_min;
  logic [2:0]  decimation_log2;
  logic [3:0]  deadband;
  logic [3:0]  calibration_block_log2;
  logic [3:0]  calibration_window;
  logic [7:0]  calibration_blocks;
  logic [7:0]  settle_words;
  logic [3:0]  edge_window_log2;
  logic [7:0]  edge_errors;
  logic [7:0]  timeout_divider;
  logic [7:0]  timeout_signal;
  logic [7:0]  timeout_offset;
  logic [7:0]  timeout_trim;
  logic [7:0]  timeout_adapt;
  logic [7:0]  timeout_lock;
  logic [5:0]  scan_off_start;
  logic [5:0]  scan_off_stop;
  logic [5:0]  scan_off_step;
  logic [3:0]  scan_points_log2;
  logic [5:0]  scan_dly_start;
  logic [5:0]  scan_dly_stop;
  logic [5:0]  scan_dly_step;

  // PRBS
  logic [127:0] prbs_word;
  logic [7:0]   word_errors;
  logic [31:0]  prbs_errors;
  logic         prbs_locked;

  prbs7_generator prbs_source (
    .clock(ck125), .reset_n(reset125_n), .enable(prbs_loopback), .word(prbs_word)
  );

  prbs7_checker prbs_check (
    .clock(ck125), .reset_n(reset125_n), .enable(1'b1), .clear(error_clear),
    .word(prbs_loopback ? prbs_word : word), .word_errors(word_errors),
    .error_count(prbs_errors), .locked(prbs_locked)
  );

  // MONITOR SAMPLES
  logic [15:0] word_count;
  logic [15:0] dither_count;
  logic        upper_phase;
  logic [1:0]  dither;
  logic [6:0]  zero_sum;
  logic [5:0]  zero_code;
  logic [2:0]  tag;
  logic [2:0]  tag_out;
  logic        sample_mon;
  logic [7:0]  sample_data;
  logic [2:0]  sample_tag;

  assign upper_phase  = word_count[{2'b00, dwell_log2}];

  // The zero's fraction is dithered over four pairs of upper and lower thresholds.
  assign dither_count = word_count >> (dwell_log2 + 2'd1);
  assign dither       = dither_count[1:0];
  assign zero_sum     = {1'b0, mon_zero[7:2]} + {6'd0, mon_zero[1:0] > dither};
  assign zero_code    = zero_sum[6] ? 6'd63 : zero_sum[5:0];

  monitor_sample sampler (
    .clock(ck125), .reset_n(reset125_n), .word(word), .mon(mon_word), .mon_bit(mon_bit),
    .mon_delay(mon_delay), .tag(tag_out), .sample_mon(sample_mon), .sample_data(sample_data),
    .sample_tag(sample_tag)
  );

  // SEQUENCER
  logic [3:0]  state;
  logic [3:0]  fail_cause;
  logic        trimmed;
  logic [15:0] settle_count;
  logic        rst_div_request;
  logic        calibration_run;
  logic        calibration_start;
  logic [1:0]  calibration_mode;
  logic        calibration_done;
  logic        adapt_run;
  logic        adapt_start;
  logic        adapt_done;

  sequencer sequencer (
    .clock(ck125), .reset_n(reset125_n), .enable(enable), .aligned(aligned),
    .calibration_done(calibration_done), .adapt_done(adapt_done), .word_errors(word_errors),
    .timeout_divider(timeout_divider), .timeout_signal(timeout_signal),
    .timeout_offset(timeout_offset), .timeout_trim(timeout_trim), .timeout_adapt(timeout_adapt),
    .timeout_lock(timeout_lock), .lock_window_log2(lock_window_log2),
    .state(state), .fail_cause(fail_cause), .trimmed(trimmed), .ready(ready), .fail(fail),
    .settle_count(settle_count), .rst_div(rst_div_request),
    .calibration_run(calibration_run), .calibration_start(calibration_start),
    .calibration_mode(calibration_mode), .adapt_run(adapt_run), .adapt_start(adapt_start)
  );

  // CALIBRATION
  logic [6:0] ioff_calibrated;
  logic       ioff_load;
  logic [7:0] zero_calibrated;
  logic       zero_load;
  logic [5:0] dlev_calibrated;
  logic       dlev_load;
  logic       signal_proof;
  logic [5:0] calibration_mon_off;
  logic [2:0] calibration_tag;
  logic [7:0] edge_low;
  logic [7:0] edge_high;

  calibration calibration (
    .clock(ck125), .reset_n(reset125_n), .start(calibration_start), .run(calibration_run),
    .mode(calibration_mode), .upper_phase(upper_phase), .dither(dither),
    .sample_mon(sample_mon), .sample_d0(sample_data[0]), .sample_kind(sample_tag[1:0]),
    .word_errors(word_errors),
    .ioff_start(ioff_code), .zero_start(mon_zero), .dlev_start(dlev),
    .signal_level(signal_level), .signal_min(signal_min), .decimation_log2(decimation_log2),
    .deadband(deadband), .edge_window_log2(edge_window_log2), .edge_errors(edge_errors),
    .settle_words(settle_words), .block_log2(calibration_block_log2),
    .window(calibration_window), .blocks(calibration_blocks),
    .ioff_value(ioff_calibrated), .ioff_load(ioff_load),
    .zero_value(zero_calibrated), .zero_load(zero_load),
    .dlev_value(dlev_calibrated), .dlev_load(dlev_load), .signal_proof(signal_proof),
    .mon_off(calibration_mon_off), .tag(calibration_tag), .done(calibration_done),
    .edge_low(edge_low), .edge_high(edge_high)
  );

  // ADAPTATION
  logic [5:0] h1_adapted;
  logic [5:0] hp_adapted;
  logic [5:0] lp_adapted;
  logic [5:0] dlev_adapted;
  logic [6:0] ioff_adapted;
  logic       adapt_load;
  logic       adapt_ioff_load;
  logic [5:0] adapt_mon_off;
  logic [2:0] adapt_tag;

  lms lms (
    .clock(ck125), .reset_n(reset125_n), .start(adapt_start), .run(adapt_run),
    .upper_phase(upper_phase), .sample_mon(sample_mon), .sample_data(sample_data),
    .sample_kind(sample_tag[1:0]), .zero(zero_code),
    .h1_start(h1_code), .hp_start(hp_code), .lp_start(lp_code), .dlev_start(dlev),
    .ioff_start(ioff_code),
    .step_h1(step_h1), .step_hp(step_hp), .step_lp(step_lp), .step_dlev(step_dlev),
    .step_ioff(step_ioff), .track_ioff(track_ioff),
    .hp_weights(hp_weights), .lp_weights(lp_weights),
    .block_log2(adapt_block_log2), .window(adapt_window), .blocks(adapt_blocks),
    .h1(h1_adapted), .hp(hp_adapted), .lp(lp_adapted), .dlev(dlev_adapted),
    .ioff(ioff_adapted), .code_load(adapt_load), .ioff_load(adapt_ioff_load), .mon_off(adapt_mon_off), .tag(adapt_tag), .settled(adapt_done)
  );

  // EYE SCAN
  // The scan runs only while no training engine drives the monitor.
  logic        scan_run;
  logic        scan_busy;
  logic        scan_valid;
  logic        scan_finished;
  logic [5:0]  scan_mon_off;
  logic [5:0]  scan_mon_dly;
  logic [2:0]  scan_tag;
  logic [5:0]  scan_point_off;
  logic [5:0]  scan_point_dly;
  logic [15:0] scan_errors_after_zero;
  logic [15:0] scan_errors_after_one;
  logic [15:0] scan_samples_after_zero;
  logic [15:0] scan_samples_after_one;

  assign scan_run = state == RESET || state == READY || state == FAIL;

  eye_scan scan (
    .clock(ck125), .reset_n(reset125_n), .run(scan_run), .start(scan_start), .ack(scan_ack),
    .sample_mon(sample_mon), .sample_data(sample_data[1:0]), .sample_tag(sample_tag),
    .off_start(scan_off_start), .off_stop(scan_off_stop), .off_step(scan_off_step),
    .dly_start(scan_dly_start), .dly_stop(scan_dly_stop), .dly_step(scan_dly_step),
    .points_log2(scan_points_log2), .settle_words(settle_words),
    .busy(scan_busy), .mon_off(scan_mon_off), .mon_dly(scan_mon_dly), .tag(scan_tag),
    .result_valid(scan_valid), .finished(scan_finished),
    .point_off(scan_point_off), .point_dly(scan_point_dly),
    .errors_after_zero(scan_errors_after_zero), .errors_after_one(scan_errors_after_one),
    .samples_after_zero(scan_samples_after_zero), .samples_after_one(scan_samples_after_one)
  );

  registers registers (
    .clock(ck125), .reset_n(reset125_n),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable), .scan_start(scan_start), .scan_ack(scan_ack), .error_clear(error_clear),
    .prbs_loopback(prbs_loopback),
    .h1(h1_code), .hp(hp_code), .lp(lp_code), .ioff(ioff_code), .mon_zero(mon_zero),
    .dlev(dlev), .mon_dly(data_phase),
    .adapt_load(adapt_load), .h1_adapted(h1_adapted), .hp_adapted(hp_adapted),
    .lp_adapted(lp_adapted), .dlev_adapted(dlev_adapted),
    .adapt_ioff_load(adapt_ioff_load), .ioff_adapted(ioff_adapted),
    .ioff_load(ioff_load), .ioff_calibrated(ioff_calibrated),
    .zero_load(zero_load), .zero_calibrated(zero_calibrated),
    .dlev_load(dlev_load), .dlev_calibrated(dlev_calibrated),
    .mon_bit(mon_bit), .mon_delay(mon_delay), .dwell_log2(dwell_log2),
    .step_h1(step_h1), .step_hp(step_hp), .step_lp(step_lp), .step_dlev(step_dlev),
    .step_ioff(step_ioff), .track_ioff(track_ioff),
    .hp_weights(hp_weights), .lp_weights(lp_weights),
    .adapt_block_log2(adapt_block_log2), .adapt_window(adapt_window),
    .adapt_blocks(adapt_blocks), .lock_window_log2(lock_window_log2),
    .signal_level(signal_level), .signal_min(signal_min), .decimation_log2(decimation_log2),
    .deadband(deadband), .calibration_block_log2(calibration_block_log2),
    .calibration_window(calibration_window), .calibration_blocks(calibration_blocks),
    .settle_words(settle_words), .edge_window_log2(edge_window_log2),
    .edge_errors(edge_errors),
    .timeout_divider(timeout_divider), .timeout_signal(timeout_signal),
    .timeout_offset(timeout_offset), .timeout_trim(timeout_trim),
    .timeout_adapt(timeout_adapt), .timeout_lock(timeout_lock),
    .scan_off_start(scan_off_start), .scan_off_stop(scan_off_stop),
    .scan_off_step(scan_off_step), .scan_points_log2(scan_points_log2),
    .scan_dly_start(scan_dly_start), .scan_dly_stop(scan_dly_stop),
    .scan_dly_step(scan_dly_step),
    .state(state), .fail_cause(fail_cause), .ready(ready), .fail(fail), .aligned(aligned),
    .prbs_locked(prbs_locked), .trimmed(trimmed), .scan_busy(scan_busy),
    .scan_valid(scan_valid), .scan_finished(scan_finished),
    .scan_point_off(scan_point_off), .scan_point_dly(scan_point_dly),
    .scan_errors_after_zero(scan_errors_after_zero),
    .scan_errors_after_one(scan_errors_after_one),
    .scan_samples_after_zero(scan_samples_after_zero),
    .scan_samples_after_one(scan_samples_after_one),
    .prbs_errors(prbs_errors), .settle_count(settle_count),
    .edge_low(edge_low), .edge_high(edge_high)
  );

  // MONITOR THRESHOLD OWNER
  logic [5:0] mon_off_next;

  always_comb begin
    mon_off_next = zero_code;
    tag          = 3'd0;
    if (scan_busy) begin
      mon_off_next = scan_mon_off;
      tag          = scan_tag;
    end else if (calibration_run) begin
      mon_off_next = calibration_mon_off;
      tag          = calibration_tag;
    end else if (adapt_run) begin
      mon_off_next = adapt_mon_off;
      tag          = adapt_tag;
    end
  end

  // CODES TO THE LANE
  // Every code leaves from a flop, so the DACs see one change a word clock. The tag leaves with
  // mon_off, which is what the sample's threshold history relies on. The signal proof runs with
  // ioff and every feedback tap at zero, because random decisions in the dark would otherwise
  // feed h1 and the IIR paths back as a signal.
  always_ff @(posedge ck125 or negedge reset125_n)
    if (!reset125_n) begin
      word_count <= '0;
      h1         <= '0;
      hp         <= '0;
      lp         <= '0;
      ioff       <= '0;
      mon_off    <= '0;
      mon_dly    <= '0;
      tag_out    <= '0;
      rst_div    <= 1'b0;
    end else begin
      word_count <= word_count + 16'd1;
      h1         <= signal_proof ? 6'd0 : h1_code;
      hp         <= signal_proof ? 6'd0 : hp_code;
      lp         <= signal_proof ? 6'd0 : lp_code;
      ioff       <= signal_proof ? 7'd0 : ioff_code;
      mon_off    <= mon_off_next;
      mon_dly    <= scan_busy ? scan_mon_dly : data_phase;
      tag_out    <= tag;
      rst_div    <= rst_div_request;
    end

endmodule
