// Level synchroniser

module bit_sync #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  logic stage;

  // Pass the level through two flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= RESET_VALUE;
      level_sync <= RESET_VALUE;
    end else begin
      stage      <= level;
      level_sync <= stage;
    end
  end

endmodule
