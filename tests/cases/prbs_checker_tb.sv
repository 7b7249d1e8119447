// PRBS checker against the plain bit count

`timescale 1ps/1ps
module prbs_checker_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] data_word = '0;
  logic        arm = 1'b0;
  logic        count_enable = 1'b0;
  logic        clear = 1'b0;
  logic        locked, locked_plain;
  logic [31:0] error_count, error_count_plain;
  logic [31:0] bit_count, bit_count_plain;
  integer      seed = 7;
  integer      cycles = 0;
  integer      mismatches = 0;
  integer      saturated = 0;
  integer      wraps = 0;

  prbs_checker split (
    .clk          (clk),
    .rst_n        (rst_n),
    .data_word    (data_word),
    .arm          (arm),
    .count_enable (count_enable),
    .clear        (clear),
    .locked       (locked),
    .error_count  (error_count),
    .bit_count    (bit_count)
  );

  prbs_checker_plain plain (
    .clk          (clk),
    .rst_n        (rst_n),
    .data_word    (data_word),
    .arm          (arm),
    .count_enable (count_enable),
    .clear        (clear),
    .locked       (locked_plain),
    .error_count  (error_count_plain),
    .bit_count    (bit_count_plain)
  );

  always #579 clk = ~clk;

  // Compare between edges
  always @(negedge clk) begin
    if (rst_n) begin
      cycles = cycles + 1;
      if (bit_count !== bit_count_plain || error_count !== error_count_plain || locked !== locked_plain)
        mismatches = mismatches + 1;
      if (bit_count_plain == 32'hffff_ffe0) saturated = saturated + 1;
      if (bit_count_plain[13:5] == 9'd0 && bit_count_plain != 32'd0 && count_enable) wraps = wraps + 1;
    end
  end

  // Drive words with few errors, long counting runs and rare clears
  task automatic drive(input integer count, input integer idle_per_mille);
    repeat (count) begin
      @(posedge clk);
      #100;
      data_word    = ($random(seed) % 8 == 0) ? $random(seed) : 32'h0;
      arm          = ($random(seed) % 64 != 0);
      count_enable = ($unsigned($random(seed)) % 1000 >= idle_per_mille);
      clear        = ($random(seed) % 997 == 0);
    end
  endtask

  // Load both counts with the same value while counting
  task automatic preload(input logic [26:0] words, input logic [31:0] errors);
    @(negedge clk);
    count_enable = 1'b1;
    clear        = 1'b0;
    @(negedge clk);
    plain.bit_count         = {words, 5'd0};
    plain.error_count       = errors;
    split.word_count        = words;
    split.word_count_full   = {&words[26:18], &words[17:9], &words[8:0]};
    split.error_count       = errors;
  endtask

  // Count from reset, then across the middle segment's carry and into saturation
  initial begin
    #1000 rst_n = 1'b1;
    drive(3000, 0);
    drive(2000, 20);
    preload(27'h003_ffc0, 32'h0000_1000);
    drive(400, 5);
    preload(27'h7ff_ffc0, 32'hffff_ff00);
    drive(400, 0);
    drive(400, 5);
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    drive(1000, 20);
    $display("cycles=%0d mismatches=%0d saturated=%0d wraps=%0d", cycles, mismatches, saturated, wraps);
    $finish;
  end
endmodule
