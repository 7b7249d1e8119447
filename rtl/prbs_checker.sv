// PRBS7 checker

module prbs_checker #(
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

  logic [6:0]      history;
  logic [38:0]     stream;
  logic [31:0]     flags;
  logic [5:0]      flag_count;
  logic            clean;
  logic            counting;
  logic [2:0][8:0] word_count;
  logic [2:0]      word_count_full;
  logic [2:0]      word_count_carry;
  logic            bits_saturated;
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
  // The bit count is a count of 32-bit words in three 9-bit segments. Each segment carries a flag,
  // registered beside it, that it reads all ones, so a segment's carry in is the AND of the flags
  // below it and no adder spans the whole count at the ring's top clk_word.
  assign word_count_carry = {&word_count_full[1:0], word_count_full[0], 1'b1};
  assign bits_saturated   = &word_count_full;
  assign bit_count = {word_count, 5'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting        <= 1'b0;
      error_count     <= '0;
      word_count      <= '0;
      word_count_full <= '0;
    end else begin
      counting <= count_enable;
      if (clear || (count_enable && !counting)) begin
        error_count     <= '0;
        word_count      <= '0;
        word_count_full <= '0;
      end else if (count_enable) begin
        if (error_count <= 32'hffff_ffff - 32'(flag_count)) error_count <= error_count + 32'(flag_count);
        else                                               error_count <= 32'hffff_ffff;
        if (!bits_saturated) begin
          for (int segment = 0; segment < 3; segment++) begin
            if (word_count_carry[segment]) begin
              word_count[segment]      <= word_count[segment] + 9'd1;
              word_count_full[segment] <= (word_count[segment] == 9'h1fe);
            end
          end
        end
      end
    end
  end

endmodule
