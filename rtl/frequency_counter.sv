// Ring clock counter

module frequency_counter (
  input  logic        clk_1g,
  input  logic        rst_1g_n,
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  output logic [15:0] count
);

  logic [15:0] binary_1g;
  logic        low_wraps;
  logic [15:0] gray_1g;
  logic [15:0] gray_meta, gray_ref;
  logic [15:0] binary_ref;

  // Count clk_1g and keep a Gray copy so that one bit moves a cycle
  // The high byte takes its carry from a flag registered one cycle ahead, when the low byte
  // reads 0xfe, so neither byte's adder spans the whole count at the ring's top clk_1g.
  always_ff @(posedge clk_1g or negedge rst_1g_n) begin
    if (!rst_1g_n) begin
      binary_1g <= '0;
      low_wraps <= 1'b0;
      gray_1g   <= '0;
    end else begin
      binary_1g[7:0]  <= binary_1g[7:0] + 8'd1;
      binary_1g[15:8] <= binary_1g[15:8] + {7'd0, low_wraps};
      low_wraps       <= (binary_1g[7:0] == 8'hfe);
      gray_1g         <= binary_1g ^ (binary_1g >> 1);
    end
  end

  // Bring the Gray count into clk_ref
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray_1g;
      gray_ref  <= gray_meta;
    end
  end

  // Convert back to binary
  always_comb begin
    binary_ref[15] = gray_ref[15];
    for (int i = 14; i >= 0; i--) binary_ref[i] = binary_ref[i+1] ^ gray_ref[i];
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) count <= '0;
    else            count <= binary_ref;
  end

endmodule
