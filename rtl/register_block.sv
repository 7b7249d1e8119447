// Control and status registers

module register_block
  import revolvingphase_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic [5:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  input  logic                reg_write,
  output logic [15:0]         reg_rdata,

  output logic                train,
  output logic                restart,
  output logic                retrim,
  output logic                scan_start,
  output logic                clear_toggle,
  output logic [2:0]          start_band,
  output logic [2:0]          scan_sampler,
  output logic [7:0]          scan_offset,

  input  logic [2:0]          state,
  input  logic [2:0]          fail_cause,
  input  logic [2:0]          band,
  input  logic [15:0]         acquisition_cycles,
  input  logic [15:0]         last_count,
  input  logic                scan_failed,
  input  logic [DAC_BITS-1:0] dac,
  input  logic                drift,
  input  logic                locked,
  input  logic                trim_done,
  input  logic                scan_busy,
  input  logic                scan_done,
  input  logic                scan_valid,
  input  logic [55:0]         trims,
  input  logic [31:0]         error_count,
  input  logic [31:0]         bit_count,
  input  logic [31:0]         window_sum,
  input  logic [31:0]         period_sum,
  input  logic [15:0]         scan_errors,
  input  logic [6:0]          scan_low,
  input  logic [6:0]          scan_high
);

  localparam logic [5:0] CONTROL         = 6'h00;
  localparam logic [5:0] START_BAND      = 6'h01;
  localparam logic [5:0] SCAN_CONFIG     = 6'h02;
  localparam logic [5:0] STATUS          = 6'h03;
  localparam logic [5:0] BAND            = 6'h04;
  localparam logic [5:0] DAC             = 6'h05;
  localparam logic [5:0] ACQUISITION     = 6'h06;
  localparam logic [5:0] CLOCK_COUNT     = 6'h07;
  localparam logic [5:0] TRIM_FIRST      = 6'h08;
  localparam logic [5:0] ERRORS_LOW      = 6'h10;
  localparam logic [5:0] ERRORS_HIGH     = 6'h11;
  localparam logic [5:0] BITS_LOW        = 6'h12;
  localparam logic [5:0] BITS_HIGH       = 6'h13;
  localparam logic [5:0] WINDOW_LOW      = 6'h14;
  localparam logic [5:0] WINDOW_HIGH     = 6'h15;
  localparam logic [5:0] PERIOD_LOW      = 6'h16;
  localparam logic [5:0] PERIOD_HIGH     = 6'h17;
  localparam logic [5:0] SCAN_ERRORS     = 6'h18;
  localparam logic [5:0] SETUP_HOLD      = 6'h19;
  localparam logic [5:0] SCAN_TRIM_LOW   = 6'h1a;
  localparam logic [5:0] SCAN_TRIM_HIGH  = 6'h1b;

  logic        scan_done_last;
  logic        divide;
  logic [15:0] setup_hold;
  logic        divider_busy;
  logic [15:0] status;
  logic [6:0]  trim_read;

  // Write the control fields; the command bits clear themselves
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train        <= 1'b0;
      restart      <= 1'b0;
      retrim       <= 1'b0;
      scan_start   <= 1'b0;
      clear_toggle <= 1'b0;
      start_band   <= '0;
      scan_sampler <= '0;
      scan_offset  <= 8'd4;
    end else begin
      restart    <= 1'b0;
      retrim     <= 1'b0;
      scan_start <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            train      <= reg_wdata[0];
            restart    <= reg_wdata[1];
            scan_start <= reg_wdata[2];
            retrim     <= reg_wdata[4];
            if (reg_wdata[3]) clear_toggle <= ~clear_toggle;
          end
          START_BAND: start_band <= reg_wdata[2:0];
          SCAN_CONFIG: begin
            scan_sampler <= reg_wdata[2:0];
            scan_offset  <= reg_wdata[15:8];
          end
          default: ;
        endcase
      end
    end
  end

  // Scale the scan to setup plus hold in 1/256 ps, 62.5 ps times window over beat
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) scan_done_last <= 1'b0;
    else        scan_done_last <= scan_done;
  end

  assign divide = scan_done && !scan_done_last && scan_valid;

  serial_divider #(.WIDTH(32)) setup_hold_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide),
    .dividend ((window_sum << 14) - (window_sum << 8) - (window_sum << 7)),
    .divisor  (period_sum),
    .quotient (setup_hold),
    .busy     (divider_busy)
  );

  assign status = {2'b00, divider_busy, scan_failed, scan_valid, scan_done, scan_busy, trim_done,
                   drift, locked, fail_cause, state};

  assign trim_read = trims[7*reg_addr[2:0] +: 7];

  // Read one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL:        reg_rdata <= {15'd0, train};
        START_BAND:     reg_rdata <= {13'd0, start_band};
        SCAN_CONFIG:    reg_rdata <= {scan_offset, 5'd0, scan_sampler};
        STATUS:         reg_rdata <= status;
        BAND:           reg_rdata <= {13'd0, band};
        DAC:            reg_rdata <= 16'(dac);
        ACQUISITION:    reg_rdata <= acquisition_cycles;
        CLOCK_COUNT:    reg_rdata <= last_count;
        ERRORS_LOW:     reg_rdata <= error_count[15:0];
        ERRORS_HIGH:    reg_rdata <= error_count[31:16];
        BITS_LOW:       reg_rdata <= bit_count[15:0];
        BITS_HIGH:      reg_rdata <= bit_count[31:16];
        WINDOW_LOW:     reg_rdata <= window_sum[15:0];
        WINDOW_HIGH:    reg_rdata <= window_sum[31:16];
        PERIOD_LOW:     reg_rdata <= period_sum[15:0];
        PERIOD_HIGH:    reg_rdata <= period_sum[31:16];
        SCAN_ERRORS:    reg_rdata <= scan_errors;
        SETUP_HOLD:     reg_rdata <= setup_hold;
        SCAN_TRIM_LOW:  reg_rdata <= {{9{scan_low[6]}}, scan_low};
        SCAN_TRIM_HIGH: reg_rdata <= {{9{scan_high[6]}}, scan_high};
        default:
          if (reg_addr[5:3] == TRIM_FIRST[5:3]) reg_rdata <= {{9{trim_read[6]}}, trim_read};
          else                                  reg_rdata <= '0;
      endcase
    end
  end

endmodule
