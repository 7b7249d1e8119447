// Logic testbench harness

`timescale 1ps/1fs

module lane_harness
  import revolvingphase_pkg::*;
#(
  parameter int BATCH = 8
) (
  input  logic                clk_ref,
  input  logic                rst_n,
  input  logic [5:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  input  logic                reg_write,
  output logic [15:0]         reg_rdata,
  input  logic [16*BATCH-1:0] next_data,
  input  logic [16*BATCH-1:0] next_edge,
  input  logic [32*BATCH-1:0] next_half_fs,
  output logic                taken,
  output logic [DAC_BITS+63:0] controls
);

  logic                clk_1g;
  logic [15:0]         data_1g, edge_1g;
  logic [16*BATCH-1:0] data_now, edge_now;
  logic [32*BATCH-1:0] half_now;
  real                 half_ps;
  logic [2:0]          state;
  logic [2:0]          band;
  logic [DAC_BITS-1:0] dac;
  logic [55:0]         trims;
  logic                prop_en;
  logic                div_rst;

  rx_logic dut (
    .clk_1g    (clk_1g),
    .data_1g   (data_1g),
    .edge_1g   (edge_1g),
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .band      (band),
    .dac       (dac),
    .trim_d0   (trims[6:0]),
    .trim_d1   (trims[13:7]),
    .trim_d2   (trims[20:14]),
    .trim_d3   (trims[27:21]),
    .trim_e0   (trims[34:28]),
    .trim_e1   (trims[41:35]),
    .trim_e2   (trims[48:42]),
    .trim_e3   (trims[55:49]),
    .prop_en   (prop_en),
    .div_rst   (div_rst)
  );

  // Pack the lane controls and the sequencer state for one read a batch
  assign state    = dut.control.state;
  assign controls = {state, div_rst, prop_en, band, dac, trims};

  // Play the model's clk_1g cycles a batch at a time
  // The batch is taken at its first rising edge, and the toggle of taken tells the
  // testbench to write the batch that follows while this one plays.
  initial begin
    clk_1g  = 1'b0;
    data_1g = '0;
    edge_1g = '0;
    taken   = 1'b0;
    forever begin
      data_now = $isunknown(next_data) ? '0 : next_data;
      edge_now = $isunknown(next_edge) ? '0 : next_edge;
      half_now = $isunknown(next_half_fs) ? '0 : next_half_fs;
      taken    = ~taken;
      for (int i = 0; i < BATCH; i++) begin
        half_ps = (half_now[32*i +: 32] == 0) ? 500.0 : half_now[32*i +: 32] / 1000.0;
        data_1g = data_now[16*i +: 16];
        edge_1g = edge_now[16*i +: 16];
        clk_1g  = 1'b1;
        #(half_ps);
        clk_1g  = 1'b0;
        #(half_ps);
      end
    end
  end

endmodule
