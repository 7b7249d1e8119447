// PRBS7 checker with a plain 32-bit bit count, as before the split count

module prbs_checker_plain #(
  parameter int LOCK_WORDS = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data_word,
  input  logic        arm,
  input  logic        count_enable,
  input  logic        clear,
  output logic        locked,
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] flags;
  logic [5:0]  flag_count;
  logic        clean;
  logic        counting;
  logic [$clog2(LOCK_WORDS+1)-1:0] clean_words;

  // Predict each bit from the received bits six and seven places back
  assign stream = {data_word, history};

  always_ff @(posedge clk) begin
    history    <= data_word[31:25];
    flags      <= stream[38:7] ^ stream[32:1] ^ stream[31:0];
    flag_count <= 6'($countones(flags));
    clean      <= (flags == '0);
  end

  // Declare lock after enough clean words in a row
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clean_words <= '0;
    else if (!arm || !clean)
      clean_words <= '0;
    else if (32'(clean_words) != LOCK_WORDS)
      clean_words <= clean_words + 1'b1;
  end

  assign locked = (32'(clean_words) == LOCK_WORDS);

  // Count errors and bits while tracking, from zero at each start
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting    <= 1'b0;
      error_count <= '0;
      bit_count   <= '0;
    end else begin
      counting <= count_enable;
      if (clear || (count_enable && !counting)) begin
        error_count <= '0;
        bit_count   <= '0;
      end else if (count_enable) begin
        if (error_count <= 32'hffff_ffff - 32'(flag_count)) error_count <= error_count + 32'(flag_count);
        else                                               error_count <= 32'hffff_ffff;
        if (bit_count != 32'hffff_ffe0) bit_count <= bit_count + 32'd32;
      end
    end
  end

endmodule
