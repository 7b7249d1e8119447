// Frequency counter against a plain binary count

`timescale 1ps/1ps
module frequency_counter_tb;
  logic        clk_1g = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] count;
  logic [15:0] expected, expected_gray;
  integer      cycles = 0;
  integer      mismatches = 0;

  frequency_counter counter (
    .clk_1g    (clk_1g),
    .rst_1g_n  (rst_n),
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_n),
    .count     (count)
  );

  always #314 clk_1g = ~clk_1g;
  always #4000 clk_ref = ~clk_ref;

  // Count the same clock in plain binary
  always_ff @(posedge clk_1g or negedge rst_n) begin
    if (!rst_n) begin
      expected      <= '0;
      expected_gray <= '0;
    end else begin
      expected      <= expected + 16'd1;
      expected_gray <= expected ^ (expected >> 1);
    end
  end

  // Compare between edges
  always @(negedge clk_1g) begin
    if (rst_n) begin
      cycles = cycles + 1;
      if (counter.binary_1g !== expected || counter.gray_1g !== expected_gray) mismatches = mismatches + 1;
    end
  end

  // Wrap the count once, reset, and count again
  initial begin
    #1000 rst_n = 1'b1;
    repeat (70000) @(posedge clk_1g);
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    repeat (1000) @(posedge clk_1g);
    $display("cycles=%0d mismatches=%0d", cycles, mismatches);
    $finish;
  end
endmodule
