// Capture and 1:2 stage

module word_stage (
  input  logic        clk_1g,
  input  logic        rst_1g_n,
  input  logic [15:0] data_1g,
  input  logic [15:0] edge_1g,
  output logic        clk_word,
  output logic [31:0] data_word,
  output logic [31:0] edge_word
);

  logic [15:0] data_older, data_newer;
  logic [15:0] edge_older, edge_newer;

  // Capture on the falling edge, mid-way between the lane's launches
  always_ff @(negedge clk_1g) begin
    data_older <= data_newer;
    data_newer <= data_1g;
    edge_older <= edge_newer;
    edge_newer <= edge_1g;
  end

  // Divide by two
  // The pair registers change only on falling edges, so they are stable for half a
  // clk_1g period on both sides of the clk_word rising edge.
  always_ff @(posedge clk_1g or negedge rst_1g_n) begin
    if (!rst_1g_n) clk_word <= 1'b0;
    else           clk_word <= ~clk_word;
  end

  // Join the pair, older word in the low half
  always_ff @(posedge clk_word) begin
    data_word <= {data_newer, data_older};
    edge_word <= {edge_newer, edge_older};
  end

endmodule
