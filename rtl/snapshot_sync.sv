// Status snapshot crossing

module snapshot_sync #(
  parameter int WIDTH = 8
) (
  input  logic             clk_source,
  input  logic             rst_source_n,
  input  logic [WIDTH-1:0] source,
  input  logic             clk_target,
  input  logic             rst_target_n,
  output logic [WIDTH-1:0] target
);

  logic             request, acknowledge;
  logic             request_seen, acknowledge_seen;
  logic [WIDTH-1:0] held;

  bit_sync request_sync (
    .clk        (clk_source),
    .rst_n      (rst_source_n),
    .level      (request),
    .level_sync (request_seen)
  );

  bit_sync acknowledge_sync (
    .clk        (clk_target),
    .rst_n      (rst_target_n),
    .level      (acknowledge),
    .level_sync (acknowledge_seen)
  );

  // Hold a copy when asked, then answer
  always_ff @(posedge clk_source or negedge rst_source_n) begin
    if (!rst_source_n) begin
      held        <= '0;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      held        <= source;
      acknowledge <= request_seen;
    end
  end

  // Take the held copy on each answer and ask again
  // The held copy stays still from the answer until the next request arrives, so
  // every bit of it is taken from the same clk_source cycle.
  always_ff @(posedge clk_target or negedge rst_target_n) begin
    if (!rst_target_n) begin
      target  <= '0;
      request <= 1'b0;
    end else if (acknowledge_seen == request) begin
      target  <= held;
      request <= ~request;
    end
  end

endmodule
