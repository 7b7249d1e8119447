// Receiver logic

module rx_logic
  import revolvingphase_pkg::*;
(
  input  logic                clk_1g,
  input  logic [15:0]         data_1g,
  input  logic [15:0]         edge_1g,
  input  logic                clk_ref,
  input  logic                rst_n,
  input  logic [5:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  input  logic                reg_write,
  output logic [15:0]         reg_rdata,
  output logic [2:0]          band,
  output logic [DAC_BITS-1:0] dac,
  output logic [6:0]          trim_d0,
  output logic [6:0]          trim_d1,
  output logic [6:0]          trim_d2,
  output logic [6:0]          trim_d3,
  output logic [6:0]          trim_e0,
  output logic [6:0]          trim_e1,
  output logic [6:0]          trim_e2,
  output logic [6:0]          trim_e3,
  output logic                prop_en,
  output logic                div_rst
);

  localparam int STATUS_BITS = DAC_BITS + 6 + 56 + 3 + 32 + 32 + 16 + 14 + 32 + 32;

  logic                rst_1g_n, rst_word_n, rst_ref_n;
  logic                clk_word;
  logic [31:0]         data_word, edge_word;

  logic                train, restart, retrim, scan_start, clear_toggle;
  logic [2:0]          start_band, scan_sampler;
  logic [7:0]          scan_offset;

  logic [15:0]         clock_count;
  logic [2:0]          state, fail_cause;
  logic [15:0]         acquisition_cycles, last_count;
  logic                scan_failed;
  logic [DAC_BITS-1:0] dac_request;
  logic                dac_toggle;
  logic                trim_run, integrate, scan_run, tracking;

  logic                trim_run_word, integrate_word, scan_run_word, tracking_word;
  logic                dac_toggle_word, dac_toggle_last, clear_word, clear_last;
  logic                trim_run_last;
  logic [55:0]         trim_codes;
  logic                trim_busy, trim_done, trim_refused;
  logic                locked, drift;
  logic [31:0]         error_count, bit_count;
  logic [6:0]          scan_trim;
  logic                scan_busy, scan_done, scan_valid;
  logic [31:0]         window_sum, period_sum;
  logic [15:0]         scan_errors;
  logic [6:0]          scan_low, scan_high;
  logic [55:0]         trims;

  logic [STATUS_BITS-1:0] status_word, status_ref;

  logic [DAC_BITS-1:0] dac_ref;
  logic                drift_ref, locked_ref, trim_busy_ref, trim_done_ref, trim_refused_ref;
  logic [55:0]         trims_ref;
  logic                scan_busy_ref, scan_done_ref, scan_valid_ref;
  logic [31:0]         window_sum_ref, period_sum_ref;
  logic [15:0]         scan_errors_ref;
  logic [6:0]          scan_low_ref, scan_high_ref;
  logic [31:0]         error_count_ref, bit_count_ref;

  // Synchronise the reset into each domain
  reset_sync reset_1g   (.clk(clk_1g),   .rst_n(rst_n), .rst_sync_n(rst_1g_n));
  reset_sync reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  reset_sync reset_ref  (.clk(clk_ref),  .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // Capture the lane and pair its words
  word_stage words (
    .clk_1g    (clk_1g),
    .rst_1g_n  (rst_1g_n),
    .data_1g   (data_1g),
    .edge_1g   (edge_1g),
    .clk_word  (clk_word),
    .data_word (data_word),
    .edge_word (edge_word)
  );

  frequency_counter counter (
    .clk_1g    (clk_1g),
    .rst_1g_n  (rst_1g_n),
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .count     (clock_count)
  );

  register_block registers (
    .clk                (clk_ref),
    .rst_n              (rst_ref_n),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .reg_write          (reg_write),
    .reg_rdata          (reg_rdata),
    .train              (train),
    .restart            (restart),
    .retrim             (retrim),
    .scan_start         (scan_start),
    .clear_toggle       (clear_toggle),
    .start_band         (start_band),
    .scan_sampler       (scan_sampler),
    .scan_offset        (scan_offset),
    .state              (state),
    .fail_cause         (fail_cause),
    .band               (band),
    .acquisition_cycles (acquisition_cycles),
    .last_count         (last_count),
    .scan_failed        (scan_failed),
    .dac                (dac_ref),
    .drift              (drift_ref),
    .locked             (locked_ref),
    .trim_done          (trim_done_ref),
    .scan_busy          (scan_busy_ref),
    .scan_done          (scan_done_ref),
    .scan_valid         (scan_valid_ref),
    .trims              (trims_ref),
    .error_count        (error_count_ref),
    .bit_count          (bit_count_ref),
    .window_sum         (window_sum_ref),
    .period_sum         (period_sum_ref),
    .scan_errors        (scan_errors_ref),
    .scan_low           (scan_low_ref),
    .scan_high          (scan_high_ref)
  );

  sequencer control (
    .clk_ref            (clk_ref),
    .rst_ref_n          (rst_ref_n),
    .train              (train),
    .restart            (restart),
    .retrim             (retrim),
    .scan_start         (scan_start),
    .start_band         (start_band),
    .scan_offset        (scan_offset),
    .clock_count        (clock_count),
    .dac_now            (dac_ref),
    .trim_busy          (trim_busy_ref),
    .trim_done          (trim_done_ref),
    .trim_refused       (trim_refused_ref),
    .locked             (locked_ref),
    .scan_busy          (scan_busy_ref),
    .scan_done          (scan_done_ref),
    .band               (band),
    .dac_request        (dac_request),
    .dac_toggle         (dac_toggle),
    .prop_en            (prop_en),
    .div_rst            (div_rst),
    .trim_run           (trim_run),
    .integrate          (integrate),
    .scan_run           (scan_run),
    .tracking           (tracking),
    .state_code         (state),
    .fail_cause         (fail_cause),
    .acquisition_cycles (acquisition_cycles),
    .last_count         (last_count),
    .scan_failed        (scan_failed)
  );

  // Bring the sequencer's levels into clk_word
  // The DAC request changes with its toggle and is loaded only after the toggle has passed two
  // clk_word flops, and the scan settings and start band are written before they are used, so
  // they cross without synchronisers. The timing constraints bound each of them.
  bit_sync trim_run_sync   (.clk(clk_word), .rst_n(rst_word_n), .level(trim_run),     .level_sync(trim_run_word));
  bit_sync integrate_sync  (.clk(clk_word), .rst_n(rst_word_n), .level(integrate),    .level_sync(integrate_word));
  bit_sync scan_run_sync   (.clk(clk_word), .rst_n(rst_word_n), .level(scan_run),     .level_sync(scan_run_word));
  bit_sync tracking_sync   (.clk(clk_word), .rst_n(rst_word_n), .level(tracking),     .level_sync(tracking_word));
  bit_sync dac_toggle_sync (.clk(clk_word), .rst_n(rst_word_n), .level(dac_toggle),   .level_sync(dac_toggle_word));
  bit_sync clear_sync      (.clk(clk_word), .rst_n(rst_word_n), .level(clear_toggle), .level_sync(clear_word));

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      trim_run_last   <= 1'b0;
      dac_toggle_last <= 1'b0;
      clear_last      <= 1'b0;
    end else begin
      trim_run_last   <= trim_run_word;
      dac_toggle_last <= dac_toggle_word;
      clear_last      <= clear_word;
    end
  end

  // Stop the search and restore the last good trims when the sequencer drops trim_run
  trim_search trim (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .start     (trim_run_word && !trim_run_last),
    .abort     (!trim_run_word),
    .data_word (data_word),
    .edge_word (edge_word),
    .codes     (trim_codes),
    .busy      (trim_busy),
    .done      (trim_done),
    .refused   (trim_refused)
  );

  integral_path integral (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .data_word (data_word),
    .edge_word (edge_word),
    .enable    (integrate_word),
    .load      (dac_toggle_word != dac_toggle_last),
    .load_code (dac_request),
    .dac       (dac),
    .drift     (drift)
  );

  prbs_checker prbs (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .data_word    (data_word),
    .arm          (integrate_word),
    .count_enable (tracking_word),
    .clear        (clear_word != clear_last),
    .locked       (locked),
    .error_count  (error_count),
    .bit_count    (bit_count)
  );

  eye_scan scan (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .run         (scan_run_word),
    .sampler     (scan_sampler),
    .centre_code (trim_codes[7*scan_sampler +: 7]),
    .data_word   (data_word),
    .edge_word   (edge_word),
    .trim_code   (scan_trim),
    .busy        (scan_busy),
    .done        (scan_done),
    .valid       (scan_valid),
    .window_sum  (window_sum),
    .period_sum  (period_sum),
    .error_sum   (scan_errors),
    .code_low    (scan_low),
    .code_high   (scan_high)
  );

  // Let the scan take over the trim of the sampler under test
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      trims <= '0;
    end else begin
      trims <= trim_codes;
      if (scan_busy) trims[7*scan_sampler +: 7] <= scan_trim;
    end
  end

  assign {trim_e3, trim_e2, trim_e1, trim_e0, trim_d3, trim_d2, trim_d1, trim_d0} = trims;

  // Send the clk_word status to clk_ref as one coherent snapshot
  assign status_word = {dac, drift, locked, trim_busy, trim_done, trim_refused, scan_busy, trim_codes,
                        scan_done, scan_valid, window_sum, period_sum, scan_errors,
                        scan_low, scan_high, error_count, bit_count};

  snapshot_sync #(.WIDTH(STATUS_BITS)) status_crossing (
    .clk_source   (clk_word),
    .rst_source_n (rst_word_n),
    .source       (status_word),
    .clk_target   (clk_ref),
    .rst_target_n (rst_ref_n),
    .target       (status_ref)
  );

  assign {dac_ref, drift_ref, locked_ref, trim_busy_ref, trim_done_ref, trim_refused_ref, scan_busy_ref, trims_ref,
          scan_done_ref, scan_valid_ref, window_sum_ref, period_sum_ref, scan_errors_ref,
          scan_low_ref, scan_high_ref, error_count_ref, bit_count_ref} = status_ref;

endmodule
