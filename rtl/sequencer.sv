// Training sequencer

module sequencer
  import revolvingphase_pkg::*;
(
  input  logic                clk_ref,
  input  logic                rst_ref_n,

  input  logic                train,
  input  logic                restart,
  input  logic                retrim,
  input  logic                scan_start,
  input  logic [2:0]          start_band,
  input  logic [7:0]          scan_offset,

  input  logic [15:0]         clock_count,
  input  logic [DAC_BITS-1:0] dac_now,
  input  logic                trim_busy,
  input  logic                trim_done,
  input  logic                trim_refused,
  input  logic                locked,
  input  logic                scan_busy,
  input  logic                scan_done,

  output logic [2:0]          band,
  output logic [DAC_BITS-1:0] dac_request,
  output logic                dac_toggle,
  output logic                prop_en,
  output logic                div_rst,
  output logic                trim_run,
  output logic                integrate,
  output logic                scan_run,
  output logic                tracking,

  output logic [2:0]          state_code,
  output logic [2:0]          fail_cause,
  output logic [15:0]         acquisition_cycles,
  output logic [15:0]         last_count,
  output logic                scan_failed
);

  localparam logic [DAC_BITS-1:0] DAC_MID = DAC_BITS'(1) << (DAC_BITS - 1);
  localparam logic [DAC_BITS-1:0] DAC_TOP = '1;

  // Reference cycles at 125 MHz
  localparam int SETTLE_CYCLES    = 13;
  localparam int DIVIDER_CYCLES   = 16;
  localparam int FREEZE_CYCLES    = 16;
  localparam int BAND_WINDOW      = 32;
  localparam int DAC_WINDOW       = 128;
  localparam int DAC_FINAL_WINDOW = 512;
  localparam int BAND_RETRIES     = 1;

  // Time-outs in reference cycles
  // A DAC search takes 2188 cycles, so the DAC time-out covers one band step. The training
  // limit, counted from the end of RESET, ends every path of searches and time-outs before
  // 40 us from the release of reset.
  localparam logic [13:0] TRIM_TIMEOUT   = 14'd1024;
  localparam logic [13:0] BAND_TIMEOUT   = 14'd512;
  localparam logic [13:0] DAC_TIMEOUT    = 14'd4608;
  localparam logic [13:0] LOCK_TIMEOUT   = 14'd2048;
  localparam logic [13:0] SCAN_TIMEOUT   = 14'd16383;
  localparam logic [12:0] TRAINING_LIMIT = 13'd4960;

  // Failure causes
  localparam logic [2:0] CAUSE_NONE         = 3'd0;
  localparam logic [2:0] CAUSE_TRIM_TIMEOUT = 3'd1;
  localparam logic [2:0] CAUSE_BAND_TIMEOUT = 3'd2;
  localparam logic [2:0] CAUSE_DAC_TIMEOUT  = 3'd3;
  localparam logic [2:0] CAUSE_NO_BAND      = 3'd4;
  localparam logic [2:0] CAUSE_LOCK_TIMEOUT = 3'd5;
  localparam logic [2:0] CAUSE_LINE_DATA    = 3'd6;

  typedef enum logic [2:0] {
    RESET = 3'd0, TRIM = 3'd1, BAND = 3'd2, DAC = 3'd3,
    LOCK = 3'd4, TRACK = 3'd5, SCAN = 3'd6, FAIL = 3'd7
  } state_t;

  typedef enum logic [2:0] {
    SETTLE, WINDOW, DECIDE, FREEZE, RUN, WAIT_DONE
  } phase_t;

  state_t                state;
  phase_t                phase;
  logic [9:0]            timer;
  logic [13:0]           timeout;
  logic [3:0]            step;
  logic [1:0]            retries;
  logic                  seen_busy;
  logic [12:0]           training_cycles;
  logic                  trims_found;
  logic                  trim_wanted;

  logic [15:0]           count_start;
  logic [15:0]           measured;
  logic [2:0]            band_kept;
  logic [2:0]            band_trial;
  logic [2:0]            near_band;
  logic [15:0]           near_distance;
  logic [DAC_BITS-1:0]   dac_kept;
  logic [DAC_BITS-1:0]   dac_trial;
  logic [DAC_BITS-1:0]   saved_dac;

  logic [9:0]            window_cycles;
  logic [15:0]           target;
  logic [15:0]           distance;
  logic [13:0]           timeout_limit;
  logic                  timing_out;
  logic                  training;
  logic                  faster;
  logic [2:0]            kept;
  logic [DAC_BITS-1:0]   dac_next;
  logic [7:0]            offset_magnitude;
  logic                  offset_negative;
  logic [DAC_BITS:0]     offset_code;

  // Pick the window of the current step
  always_comb begin
    if (state == BAND)
      window_cycles = 10'(BAND_WINDOW);
    else if (32'(step) >= DAC_BITS - 2)
      window_cycles = 10'(DAC_FINAL_WINDOW);
    else
      window_cycles = 10'(DAC_WINDOW);
  end

  // The ring runs at eight clk_1g cycles per reference cycle on target
  assign target   = {3'd0, window_cycles, 3'd0};
  assign distance = (measured >= target) ? measured - target : target - measured;

  // Keep a band trial that still runs fast enough, and a DAC trial that still runs slow
  assign faster   = (measured >= target);
  assign kept     = faster ? band_trial : band_kept;
  assign dac_next = (measured < target) ? dac_trial : dac_kept;

  always_comb begin
    case (state)
      TRIM:    timeout_limit = TRIM_TIMEOUT;
      BAND:    timeout_limit = BAND_TIMEOUT;
      DAC:     timeout_limit = DAC_TIMEOUT;
      LOCK:    timeout_limit = LOCK_TIMEOUT;
      SCAN:    timeout_limit = SCAN_TIMEOUT;
      default: timeout_limit = '0;
    endcase
  end

  assign training   = (state == TRIM) || (state == BAND) || (state == DAC) || (state == LOCK);
  assign timing_out = ((timeout_limit != '0) && (timeout == timeout_limit))
                    || (training && training_cycles == TRAINING_LIMIT);

  // Offset the DAC by at least four codes for the eye scan
  always_comb begin
    offset_negative  = scan_offset[7];
    offset_magnitude = offset_negative ? 8'(-scan_offset) : scan_offset;
    if (offset_magnitude < 8'd4) offset_magnitude = 8'd4;
    if (offset_negative)
      offset_code = ({1'b0, dac_now} >= (DAC_BITS+1)'(offset_magnitude))
                  ? {1'b0, dac_now} - (DAC_BITS+1)'(offset_magnitude) : '0;
    else
      offset_code = ({1'b0, dac_now} + (DAC_BITS+1)'(offset_magnitude) > {1'b0, DAC_TOP})
                  ? {1'b0, DAC_TOP} : {1'b0, dac_now} + (DAC_BITS+1)'(offset_magnitude);
  end

  assign state_code = state;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state              <= RESET;
      phase              <= SETTLE;
      timer              <= '0;
      timeout            <= '0;
      step               <= '0;
      retries            <= '0;
      seen_busy          <= 1'b0;
      training_cycles    <= '0;
      trims_found        <= 1'b0;
      trim_wanted        <= 1'b0;
      count_start        <= '0;
      measured           <= '0;
      band_kept          <= '0;
      band_trial         <= '0;
      near_band          <= '0;
      near_distance      <= '0;
      dac_kept           <= '0;
      dac_trial          <= DAC_MID;
      saved_dac          <= DAC_MID;
      band               <= '0;
      dac_request        <= DAC_MID;
      dac_toggle         <= 1'b0;
      prop_en            <= 1'b0;
      div_rst            <= 1'b1;
      trim_run           <= 1'b0;
      integrate          <= 1'b0;
      scan_run           <= 1'b0;
      tracking           <= 1'b0;
      fail_cause         <= CAUSE_NONE;
      acquisition_cycles <= '0;
      last_count         <= '0;
      scan_failed        <= 1'b0;
    end else begin
      timer   <= timer + 1'b1;
      timeout <= timeout + 1'b1;
      if (state < TRACK && acquisition_cycles != 16'hffff)
        acquisition_cycles <= acquisition_cycles + 1'b1;
      if (training)
        training_cycles <= training_cycles + 1'b1;

      // Abandon training on request, and trim again on the next start when asked
      if (restart || retrim || (!train && state != RESET)) begin
        if (retrim) trim_wanted <= 1'b1;
        state              <= RESET;
        timer              <= '0;
        timeout            <= '0;
        band               <= start_band;
        dac_request        <= DAC_MID;
        dac_toggle         <= ~dac_toggle;
        prop_en            <= 1'b0;
        div_rst            <= 1'b1;
        trim_run           <= 1'b0;
        integrate          <= 1'b0;
        scan_run           <= 1'b0;
        tracking           <= 1'b0;
        fail_cause         <= CAUSE_NONE;
        acquisition_cycles <= '0;
      end else if (timing_out && state == SCAN) begin
        scan_failed <= 1'b1;
        tracking    <= 1'b1;
        scan_run    <= 1'b0;
        dac_request <= saved_dac;
        dac_toggle  <= ~dac_toggle;
        prop_en     <= 1'b1;
        integrate   <= 1'b1;
        state       <= TRACK;
      end else if (timing_out) begin
        state     <= FAIL;
        trim_run  <= 1'b0;
        integrate <= 1'b0;
        prop_en   <= 1'b0;
        case (state)
          TRIM:    fail_cause <= CAUSE_TRIM_TIMEOUT;
          BAND:    fail_cause <= CAUSE_BAND_TIMEOUT;
          DAC:     fail_cause <= CAUSE_DAC_TIMEOUT;
          default: fail_cause <= CAUSE_LOCK_TIMEOUT;
        endcase
      end else begin
        case (state)

          // Hold the lane's divider in reset, then wait for a training request
          RESET: begin
            band <= start_band;
            if (32'(timer) >= DIVIDER_CYCLES) begin
              div_rst <= 1'b0;
              timer   <= timer;
            end
            // Keep the trims of an earlier search unless a new one is asked for
            if (!div_rst && train) begin
              training_cycles <= '0;
              timeout         <= '0;
              if (trims_found && !trim_wanted) begin
                state       <= BAND;
                phase       <= SETTLE;
                timer       <= '0;
                step        <= '0;
                band_kept   <= '0;
                band_trial  <= 3'd4;
                band        <= 3'd4;
                dac_request <= DAC_MID;
                dac_toggle  <= ~dac_toggle;
              end else begin
                state       <= TRIM;
                trim_run    <= 1'b1;
                trim_wanted <= 1'b0;
                seen_busy   <= 1'b0;
              end
            end
          end

          // Trim on the idle line, or refuse a line that carries data
          TRIM: begin
            if (trim_busy) seen_busy <= 1'b1;
            if (seen_busy && trim_refused && !trim_busy) begin
              trim_run   <= 1'b0;
              state      <= FAIL;
              fail_cause <= CAUSE_LINE_DATA;
            end else if (seen_busy && trim_done && !trim_busy) begin
              trim_run    <= 1'b0;
              trims_found <= 1'b1;
              state       <= BAND;
              phase       <= SETTLE;
              timer       <= '0;
              timeout     <= '0;
              step        <= '0;
              band_kept   <= '0;
              band_trial  <= 3'd4;
              band        <= 3'd4;
              dac_request <= DAC_MID;
              dac_toggle  <= ~dac_toggle;
            end
          end

          // Search the band at mid DAC, then keep the nearer of the bracketing pair
          BAND, DAC: begin
            case (phase)
              SETTLE: begin
                if (32'(timer) == SETTLE_CYCLES - 1) begin
                  count_start <= clock_count;
                  timer       <= '0;
                  phase       <= WINDOW;
                end
              end

              WINDOW: begin
                if (timer == window_cycles - 1'b1) begin
                  measured <= clock_count - count_start;
                  phase    <= DECIDE;
                end
              end

              default: begin
                last_count <= measured;
                timer      <= '0;
                phase      <= SETTLE;

                if (state == BAND) begin
                  band_kept <= kept;

                  if (step < 4'd2) begin
                    band_trial <= kept | (3'd2 >> step);
                    band       <= kept | (3'd2 >> step);
                    step       <= step + 1'b1;
                  end else if (step == 4'd2) begin
                    near_band     <= band_trial;
                    near_distance <= distance;
                    step          <= 4'd3;
                    if (!faster) begin
                      band_trial <= kept;
                      band       <= kept;
                    end else if (band_trial != 3'd7) begin
                      band_trial <= band_trial + 1'b1;
                      band       <= band_trial + 1'b1;
                    end else begin
                      state       <= DAC;
                      timeout     <= '0;
                      step        <= '0;
                      retries     <= '0;
                      dac_kept    <= '0;
                      dac_trial   <= DAC_MID;
                      dac_request <= DAC_MID;
                      dac_toggle  <= ~dac_toggle;
                    end
                  end else begin
                    if (distance >= near_distance) band <= near_band;
                    state       <= DAC;
                    timeout     <= '0;
                    step        <= '0;
                    retries     <= '0;
                    dac_kept    <= '0;
                    dac_trial   <= DAC_MID;
                    dac_request <= DAC_MID;
                    dac_toggle  <= ~dac_toggle;
                  end
                end else begin
                  dac_kept <= dac_next;

                  if (32'(step) < DAC_BITS - 1) begin
                    dac_trial   <= dac_next | (DAC_MID >> (step + 1'b1));
                    dac_request <= dac_next | (DAC_MID >> (step + 1'b1));
                    dac_toggle  <= ~dac_toggle;
                    step        <= step + 1'b1;
                  end else if ((dac_next == '0 && band == 3'd7) || (dac_next == DAC_TOP && band == 3'd0)
                               || ((dac_next == '0 || dac_next == DAC_TOP) && 32'(retries) == BAND_RETRIES)) begin
                    state      <= FAIL;
                    fail_cause <= CAUSE_NO_BAND;
                    prop_en    <= 1'b0;
                  end else if (dac_next == '0 || dac_next == DAC_TOP) begin
                    // Step to the slower band at code 0 and to the faster one at the top
                    band        <= (dac_next == '0) ? band + 1'b1 : band - 1'b1;
                    retries     <= retries + 1'b1;
                    step        <= '0;
                    dac_kept    <= '0;
                    dac_trial   <= DAC_MID;
                    dac_request <= DAC_MID;
                    dac_toggle  <= ~dac_toggle;
                  end else begin
                    dac_request <= dac_next;
                    dac_toggle  <= ~dac_toggle;
                    prop_en     <= 1'b1;
                    integrate   <= 1'b1;
                    state       <= LOCK;
                    timeout     <= '0;
                  end
                end
              end
            endcase
          end

          // Wait for error-free PRBS words
          LOCK: begin
            if (locked) begin
              state    <= TRACK;
              tracking <= 1'b1;
            end
          end

          TRACK: begin
            if (scan_start) begin
              state       <= SCAN;
              phase       <= FREEZE;
              timer       <= '0;
              timeout     <= '0;
              prop_en     <= 1'b0;
              integrate   <= 1'b0;
              tracking    <= 1'b0;
              scan_failed <= 1'b0;
            end
          end

          // Open the loop, offset the ring and run the beat scan
          SCAN: begin
            case (phase)
              FREEZE: begin
                if (32'(timer) == FREEZE_CYCLES - 1) begin
                  saved_dac   <= dac_now;
                  dac_request <= offset_code[DAC_BITS-1:0];
                  dac_toggle  <= ~dac_toggle;
                  timer       <= '0;
                  phase       <= RUN;
                end
              end

              RUN: begin
                if (32'(timer) == SETTLE_CYCLES - 1) begin
                  scan_run  <= 1'b1;
                  seen_busy <= 1'b0;
                  phase     <= WAIT_DONE;
                end
              end

              default: begin
                if (scan_busy) seen_busy <= 1'b1;
                if (seen_busy && scan_done && !scan_busy) begin
                  scan_run    <= 1'b0;
                  dac_request <= saved_dac;
                  dac_toggle  <= ~dac_toggle;
                  prop_en     <= 1'b1;
                  integrate   <= 1'b1;
                  tracking    <= 1'b1;
                  state       <= TRACK;
                end
              end
            endcase
          end

          default: ;
        endcase
      end
    end
  end

endmodule
