// Testbench shell: clocks, rotating RXCLK250 per lane, sample queues fed by the model
`timescale 1ns / 1ps
module tb_top #(
  parameter int SEARCH_SETTLE = 32,
  parameter int SEARCH_CYCLES = 32,
  parameter int VERIFY_CYCLES = 256,
  parameter int VREF_START = 32,
  parameter int SCAN_HALF_SPAN = 18,
  parameter int SCAN_VREF_ROWS = 1,
  parameter int VREF_LOW = 0,
  parameter int VREF_HIGH = 63,
  parameter int SCAN_SETTLE = 10,
  parameter int SCAN_DWELL = 8,
  parameter int LOCK_REVERSALS = 8,
  parameter int TIMEOUT_CLOCKS = 1024,
  parameter int TIMEOUT_LOCK = 4096,
  parameter int TIMEOUT_SEARCH = 24000,
  parameter int TIMEOUT_VREF = 12000,
  parameter int TIMEOUT_VERIFY = 2048
) (
  // Set by the bench
  input  logic         reset,
  input  logic [127:0] rx_shift,      // unwrapped interpolator code a lane, 64 to the clock period
  input  logic [511:0] push_words,    // four words a lane, {edge, data} each
  input  logic [23:0]  push_count,

  // Read by the bench
  output logic         clk,
  output logic [127:0] tx_words,
  output logic [47:0]  queue_level,
  output logic [7:0]   underflow
);
  // Edge-aligned, both rising at 4 ns
  logic clk250 = 1'b1;
  initial clk = 1'b0;
  always #4 clk = ~clk;
  always #2 clk250 = ~clk250;

  logic [63:0]  tx_data, rx_data, rx_edge;
  logic [7:0]   rx_clk;
  logic [127:0] data_units, edge_units;
  logic [7:0]   data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
  logic [47:0]  vref_code;
  logic [35:0]  dc_lines;
  logic [7:0]   bus_address = '0;
  logic [15:0]  bus_write_data = '0;
  logic         bus_write = 1'b0, bus_read = 1'b0;
  logic [15:0]  bus_read_data;

  odicij_logic #(
    .SEARCH_SETTLE(SEARCH_SETTLE), .SEARCH_CYCLES(SEARCH_CYCLES), .VERIFY_CYCLES(VERIFY_CYCLES),
    .VREF_START(VREF_START), .SCAN_HALF_SPAN(SCAN_HALF_SPAN), .SCAN_VREF_ROWS(SCAN_VREF_ROWS),
    .VREF_LOW(VREF_LOW), .VREF_HIGH(VREF_HIGH), .SCAN_SETTLE(SCAN_SETTLE), .SCAN_DWELL(SCAN_DWELL),
    .LOCK_REVERSALS(LOCK_REVERSALS), .TIMEOUT_CLOCKS(TIMEOUT_CLOCKS),
    .TIMEOUT_LOCK(TIMEOUT_LOCK), .TIMEOUT_SEARCH(TIMEOUT_SEARCH),
    .TIMEOUT_VREF(TIMEOUT_VREF), .TIMEOUT_VERIFY(TIMEOUT_VERIFY)
  ) dut (.*);

  for (genvar n = 0; n < 8; n++) begin : lane
    logic [15:0] queue [32];
    logic [5:0]  head, tail;
    logic [15:0] transmitted;
    logic        started;

    assign queue_level[6*n +: 6] = tail - head;

    // RXCLK250 moves by a 64th of the clock period for every code step
    initial begin : rotate
      real shift, last_shift;
      rx_clk[n] = 1'b0;
      last_shift = 0.0;
      #(0.3 + 0.45 * n);
      forever begin
        rx_clk[n] = 1'b1;
        #2.0 rx_clk[n] = 1'b0;
        shift = $itor($signed(rx_shift[16*n +: 16])) / 64.0;
        #(2.0 + shift - last_shift);
        last_shift = shift;
      end
    end

    // Samples change half a clock after the edge that takes them
    initial begin
      head = '0;
      started = 1'b0;
      underflow[n] = 1'b0;
      rx_data[8*n +: 8] = '0;
      rx_edge[8*n +: 8] = '0;
    end

    // Start once six words wait, so the model keeps ahead of the lane
    always @(negedge rx_clk[n])
      if (!started) begin
        started <= 6'(tail - head) >= 6'd6;
      end else if (head != tail) begin
        {rx_edge[8*n +: 8], rx_data[8*n +: 8]} <= queue[head[4:0]];
        head <= head + 1'b1;
      end else begin
        underflow[n] <= 1'b1;
      end

    initial tail = '0;
    always @(posedge clk)
      for (int w = 0; w < 4; w++)
        if (w < push_count[3*n +: 3]) begin
          queue[(tail + w) % 32] <= push_words[64*n + 16*w +: 16];
          if (w == 0) tail <= tail + push_count[3*n +: 3];
        end

    // Bits as sent, sixteen a core clock, bit 0 first
    always @(posedge clk250) transmitted <= {tx_data[8*n +: 8], transmitted[15:8]};
    always @(posedge clk) tx_words[16*n +: 16] <= transmitted;
  end
endmodule
