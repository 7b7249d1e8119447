// Beat-frequency eye scan

module eye_scan #(
  parameter int BEATS        = 256,
  parameter int GAP_CYCLES   = 16,
  parameter int SETTLE_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [2:0]  sampler,
  input  logic [6:0]  centre_code,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic [6:0]  trim_code,
  output logic        busy,
  output logic        done,
  output logic        valid,
  output logic [31:0] window_sum,
  output logic [31:0] period_sum,
  output logic [15:0] error_sum,
  output logic [6:0]  code_low,
  output logic [6:0]  code_high
);

  localparam int BEAT_BITS = $clog2(BEATS + 1);
  localparam int TIME_BITS = 24;

  typedef enum logic [2:0] {IDLE, MEASURE, NEXT, SETTLE, OBSERVE} state_t;

  state_t                 state;
  logic                   run_last;
  logic                   going_up;
  logic signed [7:0]      good_code, bad_code;
  logic signed [8:0]      code_sum;
  logic signed [7:0]      middle_code;
  logic signed [7:0]      code_gap;
  logic [BEAT_BITS-1:0]   beats;
  logic [1:0]             closed;
  logic [3:0]             settle;

  logic [31:0]            lane_word;
  logic [7:0]             bits;
  logic                   last_bit;
  logic [7:0]             flags;
  logic                   word_any;
  logic [2:0]             word_first, word_last;
  logic [3:0]             word_count;
  logic                   any_flag;
  logic [2:0]             first_index, last_index;
  logic [3:0]             flag_count;

  logic [TIME_BITS-1:0]   now;
  logic [TIME_BITS-1:0]   burst_first, origin;
  logic [15:0]            quiet, longest_quiet;
  logic [15:0]            quiet_before;
  logic                   in_burst;
  logic                   burst_starts, burst_ends;
  logic [15:0]            burst_errors;
  logic [23:0]            changes;

  logic [TIME_BITS-1:0]   observed;
  logic                   observed_flag;
  logic [31:0]            test_cycles;
  logic [31:0]            half_beat;
  logic                   passes;

  // Pick the decisions of the sampler under test
  assign lane_word = (sampler[2] ? edge_word : data_word) >> sampler[1:0];

  always_ff @(posedge clk) begin
    if (run) begin
      bits     <= {lane_word[28], lane_word[24], lane_word[20], lane_word[16],
                   lane_word[12], lane_word[8], lane_word[4], lane_word[0]};
      last_bit <= bits[7];
    end
  end

  // Flag every change of decision
  // On the 1010 clock pattern a quarter-rate sampler sees the same bit in every cycle, and
  // its decision changes only where a data edge passes its sampling instant.
  assign flags = bits ^ {bits[6:0], last_bit};

  // Locate the flags of the word
  always_comb begin
    word_any   = |flags;
    word_first = '0;
    word_last  = '0;
    for (int j = 7; j >= 0; j--) if (flags[j]) word_first = 3'(j);
    for (int j = 0; j < 8; j++) if (flags[j]) word_last = 3'(j);
    word_count = 4'($countones(flags));
  end

  always_ff @(posedge clk) begin
    if (run) begin
      any_flag    <= word_any;
      first_index <= word_first;
      last_index  <= word_last;
      flag_count  <= word_count;
    end
  end

  // Count the quiet cycles since the last change, saturating
  assign quiet_before = any_flag ? quiet + 16'(first_index) : quiet + 16'd8;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      quiet <= '0;
    else if (state == SETTLE)
      quiet <= '0;
    else if (any_flag)
      quiet <= 16'd7 - 16'(last_index);
    else if (quiet < 16'hfff0)
      quiet <= quiet + 16'd8;
  end

  // Close a burst after a quiet gap
  assign burst_ends   = in_burst && quiet_before >= 16'(GAP_CYCLES);
  assign burst_starts = any_flag && (!in_burst || burst_ends);

  // Scale the beat for the trim steps
  assign test_cycles = period_sum >> ($clog2(BEATS) - 1);
  assign half_beat   = period_sum >> ($clog2(BEATS) + 1);
  assign passes      = observed_flag && (32'(longest_quiet) >= half_beat);

  // Halve the interval between a code that passes and one that fails
  assign code_sum    = 9'(good_code) + 9'(bad_code);
  assign middle_code = 8'(code_sum >>> 1);
  assign code_gap    = good_code - bad_code;

  // Report the window as twice the changes less one a beat
  // Inside its aperture a sampler decides at random, so each of the W + 1 pairs of
  // neighbouring decisions around a W-cycle window changes with probability one half.
  // Twice the changes less one is the window, free of the bias that the first and last
  // change of a burst would carry.
  assign window_sum = 32'({changes, 1'b0}) - 32'(beats);
  assign error_sum  = (changes > 24'hffff) ? 16'hffff : changes[15:0];
  assign busy       = (state != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      run_last      <= 1'b0;
      going_up      <= 1'b1;
      good_code     <= '0;
      bad_code      <= '0;
      beats         <= '0;
      closed        <= '0;
      settle        <= '0;
      now           <= '0;
      in_burst      <= 1'b0;
      burst_first   <= '0;
      origin        <= '0;
      burst_errors  <= '0;
      changes       <= '0;
      observed      <= '0;
      longest_quiet <= '0;
      observed_flag <= 1'b0;
      trim_code     <= '0;
      done          <= 1'b0;
      valid         <= 1'b0;
      period_sum    <= '0;
      code_low      <= '0;
      code_high     <= '0;
    end else begin
      run_last <= run;
      if (run) now <= now + TIME_BITS'(8);

      if (!run) begin
        state <= IDLE;
      end else if (!run_last) begin
        state        <= MEASURE;
        trim_code    <= centre_code;
        code_low     <= centre_code;
        code_high    <= centre_code;
        going_up     <= 1'b1;
        good_code    <= $signed({centre_code[6], centre_code});
        bad_code     <= 8'sd64;
        beats        <= '0;
        closed       <= '0;
        in_burst     <= 1'b0;
        changes      <= '0;
        period_sum   <= '0;
        done         <= 1'b0;
        valid        <= 1'b0;
      end else begin
        case (state)

          // Count the changes and time the beat at the trained code
          // The first burst may have begun before the scan or hold the stale decision of the
          // word before it, so it is dropped, and the second only marks the origin. The beat
          // is the span from the origin to the start of the last burst.
          MEASURE: begin
            if (burst_ends) begin
              in_burst <= 1'b0;
              if (closed == 2'd2) begin
                changes    <= changes + 24'(burst_errors);
                period_sum <= 32'(burst_first - origin);
                beats      <= beats + 1'b1;
              end else begin
                origin <= burst_first;
                closed <= closed + 1'b1;
              end
            end
            if (burst_starts) begin
              in_burst     <= 1'b1;
              burst_first  <= now + TIME_BITS'(first_index);
              burst_errors <= 16'(flag_count);
            end else if (any_flag) begin
              burst_errors <= burst_errors + 16'(flag_count);
            end
            if (32'(beats) == BEATS) begin
              valid <= 1'b1;
              state <= NEXT;
            end
          end

          // Search each edge of the trim span, upwards first
          NEXT: begin
            if (code_gap == 8'sd1 || code_gap == -8'sd1) begin
              if (going_up) begin
                code_high <= good_code[6:0];
                going_up  <= 1'b0;
                good_code <= $signed({centre_code[6], centre_code});
                bad_code  <= -8'sd65;
              end else begin
                code_low  <= good_code[6:0];
                trim_code <= centre_code;
                state     <= IDLE;
                done      <= 1'b1;
              end
            end else begin
              trim_code <= middle_code[6:0];
              settle    <= '0;
              state     <= SETTLE;
            end
          end

          SETTLE: begin
            settle        <= settle + 1'b1;
            observed      <= '0;
            longest_quiet <= '0;
            observed_flag <= 1'b0;
            if (32'(settle) == SETTLE_WORDS - 1) state <= OBSERVE;
          end

          // Pass a code that still shows a change and a quiet half beat within two beats
          OBSERVE: begin
            observed <= observed + TIME_BITS'(8);
            if (any_flag) observed_flag <= 1'b1;
            if (quiet_before > longest_quiet) longest_quiet <= quiet_before;
            if (32'(observed) >= test_cycles) begin
              if (passes) good_code <= $signed({trim_code[6], trim_code});
              else        bad_code  <= $signed({trim_code[6], trim_code});
              state <= NEXT;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
