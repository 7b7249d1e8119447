// Serial divider

module serial_divider #(
  parameter int WIDTH = 32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic [15:0]      quotient,
  output logic             busy
);

  logic [WIDTH-1:0]         remainder;
  logic [WIDTH-1:0]         shifted;
  logic [WIDTH-1:0]         result;
  logic [WIDTH-1:0]         divisor_held;
  logic [$clog2(WIDTH)-1:0] bit_index;
  logic [WIDTH:0]           trial;
  logic                     fits;
  logic [WIDTH-1:0]         full;

  assign trial = {remainder, shifted[WIDTH-1]};
  assign fits  = (trial >= {1'b0, divisor_held});
  assign full  = {result[WIDTH-2:0], fits};

  // Restore one quotient bit a cycle, most significant first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder    <= '0;
      shifted      <= '0;
      result       <= '0;
      divisor_held <= '0;
      bit_index    <= '0;
      busy         <= 1'b0;
      quotient     <= '0;
    end else if (start) begin
      remainder    <= '0;
      shifted      <= dividend;
      result       <= '0;
      divisor_held <= divisor;
      bit_index    <= '1;
      busy         <= 1'b1;
    end else if (busy) begin
      shifted   <= shifted << 1;
      remainder <= fits ? WIDTH'(trial - {1'b0, divisor_held}) : trial[WIDTH-1:0];
      result    <= full;
      bit_index <= bit_index - 1'b1;

      // Saturate, and read a zero divisor as an overflow
      if (bit_index == '0) begin
        busy     <= 1'b0;
        quotient <= (divisor_held == '0 || full > WIDTH'(16'hffff)) ? 16'hffff : full[15:0];
      end
    end
  end

endmodule
