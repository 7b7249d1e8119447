// CDR integral path

module integral_path
  import revolvingphase_pkg::*;
#(
  parameter int LIMIT = 128
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [31:0]         data_word,
  input  logic [31:0]         edge_word,
  input  logic                enable,
  input  logic                load,
  input  logic [DAC_BITS-1:0] load_code,
  output logic [DAC_BITS-1:0] dac,
  output logic                drift
);

  localparam int ACC_BITS = $clog2(LIMIT) + 2;
  localparam logic [DAC_BITS-1:0] DAC_MID = DAC_BITS'(1) << (DAC_BITS - 1);
  localparam logic [DAC_BITS-1:0] DAC_TOP = '1;
  localparam logic signed [ACC_BITS-1:0] UPPER = ACC_BITS'(LIMIT);
  localparam logic signed [ACC_BITS-1:0] LOWER = -ACC_BITS'(LIMIT);

  logic [31:0]                 data_last, edge_last;
  logic [31:0]                 up_votes, down_votes;
  logic [5:0]                  up_count, down_count;
  logic signed [6:0]           net;
  logic signed [ACC_BITS-1:0]  accumulator;
  logic signed [ACC_BITS-1:0]  sum;

  // Hold one word so the last edge sees its next data bit
  always_ff @(posedge clk) begin
    data_last <= data_word;
    edge_last <= edge_word;
  end

  // Form the Alexander votes
  always_ff @(posedge clk) begin
    up_votes <= data_last ^ edge_last;
    down_votes <= edge_last ^ {data_word[0], data_last[31:1]};
  end

  // Count the votes of a word
  always_ff @(posedge clk) begin
    up_count   <= 6'($countones(up_votes));
    down_count <= 6'($countones(down_votes));
    net        <= $signed({1'b0, up_count}) - $signed({1'b0, down_count});
  end

  assign sum = accumulator + ACC_BITS'(net);

  // Integrate and move the code one step on overflow
  // The code saturates at both ends and never wraps, because a wrap would throw the
  // ring a whole band away while it carries data.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      dac         <= DAC_MID;
    end else if (load) begin
      accumulator <= '0;
      dac         <= load_code;
    end else if (!enable) begin
      accumulator <= '0;
    end else if (sum >= UPPER) begin
      accumulator <= '0;
      if (dac != DAC_TOP) dac <= dac + 1'b1;
    end else if (sum <= LOWER) begin
      accumulator <= '0;
      if (dac != '0) dac <= dac - 1'b1;
    end else begin
      accumulator <= sum;
    end
  end

  // Flag a code that sits at either end while tracking
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) drift <= 1'b0;
    else        drift <= enable && (dac == '0 || dac == DAC_TOP);
  end

endmodule
