// Testbench shell for the transmit path: edge-aligned clocks that the bench can hold off
`timescale 1ns / 1ps
module tb_transmit (
  // Set by the bench, each gate changed only while its clock is low
  input  logic        reset,
  input  logic        run_clk,
  input  logic        run_clk250,

  // Read by the bench
  output logic        base_clk,
  output logic        clk,
  output logic        clk250,
  output logic [63:0] tx_data
);
  // Core edges at 4, 12, 20 ns and transmit edges every 4 ns from 4 ns
  logic base_clk250 = 1'b1;
  initial base_clk = 1'b0;
  always #4 base_clk = ~base_clk;
  always #2 base_clk250 = ~base_clk250;

  assign clk    = base_clk & run_clk;
  assign clk250 = base_clk250 & run_clk250;

  logic [127:0] data_units, edge_units;
  logic [7:0]   data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
  logic [47:0]  vref_code;
  logic [35:0]  dc_lines;
  logic [15:0]  bus_read_data;

  odicij_logic dut (
    .clk, .clk250, .reset, .tx_data,
    .rx_clk('0), .rx_data('0), .rx_edge('0),
    .data_units, .data_sign_i, .data_sign_q, .edge_units, .edge_sign_i, .edge_sign_q,
    .vref_code, .dc_lines,
    .bus_address('0), .bus_write_data('0), .bus_write(1'b0), .bus_read(1'b0), .bus_read_data
  );
endmodule
