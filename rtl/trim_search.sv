// Sampler offset trim search

module trim_search #(
  parameter int WINDOW_WORDS = 64,
  parameter int SETTLE_WORDS = 16,
  parameter int PROBE_CODE   = 40
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic [55:0] codes,
  output logic        busy,
  output logic        done,
  output logic        refused
);

  localparam int SAMPLERS   = 8;
  localparam int COUNT_BITS = $clog2(8 * WINDOW_WORDS + 1);
  localparam int TIMER_BITS = $clog2(WINDOW_WORDS + SETTLE_WORDS + 1);
  localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(4 * WINDOW_WORDS);
  localparam logic [COUNT_BITS-1:0] FULL = COUNT_BITS'(8 * WINDOW_WORDS);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_WORDS - 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW_WORDS - 1);
  localparam logic [6:0] PROBE_HIGH = 7'(64 + PROBE_CODE);
  localparam logic [6:0] PROBE_LOW  = 7'(64 - PROBE_CODE);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;
  typedef enum logic [1:0] {HIGH, LOW, SEARCH} phase_t;

  state_t                  state;
  phase_t                  phase;
  logic [2:0]              step;
  logic [TIMER_BITS-1:0]   timer;
  logic [6:0]              kept      [SAMPLERS];
  logic [6:0]              trial     [SAMPLERS];
  logic [6:0]              good      [SAMPLERS];
  logic [COUNT_BITS-1:0]   ones      [SAMPLERS];
  logic [COUNT_BITS-1:0]   kept_ones [SAMPLERS];
  logic [3:0]              pop_q     [SAMPLERS];
  logic [6:0]              next_kept [SAMPLERS];
  logic [6:0]              final_code [SAMPLERS];
  logic [COUNT_BITS-1:0]   trial_distance [SAMPLERS];
  logic [COUNT_BITS-1:0]   kept_distance  [SAMPLERS];
  logic [SAMPLERS-1:0]     toggles;
  logic [SAMPLERS-1:0]     toggled_high;

  // Count the ones of each sampler in a word
  // Sampler k of a group holds bits 4j + k, so a mask of every fourth bit picks it out.
  always_ff @(posedge clk) begin
    if (busy) begin
      for (int i = 0; i < 4; i++) begin
        pop_q[i]     <= 4'($countones(data_word & (32'h1111_1111 << i)));
        pop_q[i + 4] <= 4'($countones(edge_word & (32'h1111_1111 << i)));
      end
    end
  end

  // Compare each count with one half, and look for decisions that changed in the window
  always_comb begin
    for (int i = 0; i < SAMPLERS; i++) begin
      next_kept[i]      = (ones[i] > HALF) ? trial[i] : kept[i];
      trial_distance[i] = (ones[i] >= HALF) ? ones[i] - HALF : HALF - ones[i];
      kept_distance[i]  = (kept_ones[i] >= HALF) ? kept_ones[i] - HALF : HALF - kept_ones[i];
      toggles[i]        = (ones[i] != '0) && (ones[i] != FULL);
      final_code[i]     = (kept[i] != 7'd0 && trial[i] != kept[i] && trial_distance[i] < kept_distance[i])
                        ? trial[i] : kept[i];
    end
  end

  // Step through the probes and the search
  // The code is held in offset binary (code + 64), so the search is a plain
  // successive approximation from the top bit. A final window at kept + 1
  // picks whichever side of the crossing lies nearer to one half.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= HIGH;
      step         <= '0;
      timer        <= '0;
      done         <= 1'b0;
      refused      <= 1'b0;
      toggled_high <= '0;
      for (int i = 0; i < SAMPLERS; i++) begin
        kept[i]      <= 7'd64;
        trial[i]     <= 7'd64;
        good[i]      <= 7'd64;
        ones[i]      <= '0;
        kept_ones[i] <= '0;
      end
    end else if (abort && busy) begin
      // Give the lane back its last good codes
      state <= IDLE;
      for (int i = 0; i < SAMPLERS; i++) trial[i] <= good[i];
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state   <= SETTLE;
            phase   <= HIGH;
            step    <= '0;
            timer   <= '0;
            done    <= 1'b0;
            refused <= 1'b0;
            for (int i = 0; i < SAMPLERS; i++) trial[i] <= PROBE_HIGH;
          end
        end

        SETTLE: begin
          for (int i = 0; i < SAMPLERS; i++) ones[i] <= '0;
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            state <= COUNT;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        COUNT: begin
          for (int i = 0; i < SAMPLERS; i++) ones[i] <= ones[i] + COUNT_BITS'(pop_q[i]);
          if (timer == WINDOW_LAST) begin
            timer <= '0;
            state <= DECIDE;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        DECIDE: begin
          state <= SETTLE;
          case (phase)
            HIGH: begin
              toggled_high <= toggles;
              phase        <= LOW;
              for (int i = 0; i < SAMPLERS; i++) trial[i] <= PROBE_LOW;
            end

            // Refuse a line on which some sampler still toggles at both probe codes
            // An idle line's noise can toggle a sampler only near its own balance, which lies
            // near one probe code at most, while data toggles it at both.
            LOW: begin
              if ((toggled_high & toggles) != '0) begin
                state   <= IDLE;
                refused <= 1'b1;
                for (int i = 0; i < SAMPLERS; i++) trial[i] <= good[i];
              end else begin
                phase <= SEARCH;
                for (int i = 0; i < SAMPLERS; i++) begin
                  kept[i]  <= 7'd0;
                  trial[i] <= 7'd64;
                end
              end
            end

            default: begin
              for (int i = 0; i < SAMPLERS; i++) begin
                // Keep the trial bit while the sampler still decides ones too often
                if (step != 3'd7) begin
                  kept[i] <= next_kept[i];
                  if (ones[i] > HALF) kept_ones[i] <= ones[i];
                  if (step == 3'd6)
                    trial[i] <= (next_kept[i] == 7'd127) ? next_kept[i] : next_kept[i] + 7'd1;
                  else
                    trial[i] <= next_kept[i] | (7'd32 >> step);
                end else begin
                  // Take the code above the crossing only when it lies nearer
                  kept[i]  <= final_code[i];
                  trial[i] <= final_code[i];
                  good[i]  <= final_code[i];
                end
              end

              if (step == 3'd7) begin
                state <= IDLE;
                done  <= 1'b1;
              end else begin
                step <= step + 1'b1;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Drive the trims in two's complement
  always_comb begin
    for (int i = 0; i < SAMPLERS; i++) codes[7*i +: 7] = trial[i] ^ 7'h40;
  end

  assign busy = (state != IDLE);

endmodule
