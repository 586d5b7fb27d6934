// 16:8 of every lane from the core clock into the edge-aligned 250 MHz transmit domain.
// The transmit side takes a word's low byte on the clk250 edge between two core edges and its
// high byte on the next edge, which coincides with a core edge and still sees the old word.
// It finds the edge in between by comparing a core-clock toggle with the toggle it took last.
// Nothing starts before both domains are out of reset, so the first byte sent after idle is
// always the low byte of the generators' first word, whichever synchroniser releases first.
module tx_serializer_16to8 #(
  parameter int LANES = 8
) (
  input  logic                 clk,
  input  logic                 reset,
  input  logic                 clk250,
  input  logic                 reset250,
  input  logic [16*LANES-1:0]  words,
  output logic                 advance,
  output logic [8*LANES-1:0]   data
);
  // Core side. The transmit reset comes from a clk250 flop, and with the clocks edge-aligned
  // its sampling here is an ordinary timed path.
  logic ready, toggle;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      ready   <= 1'b0;
      toggle  <= 1'b0;
      advance <= 1'b0;
    end else begin
      ready   <= !reset250;
      toggle  <= toggle ^ ready;
      advance <= ready;
    end

  // Transmit side. Idle bytes are zero, which PRBS7 never sends.
  logic seen, started, low_next;

  assign low_next = toggle != seen;

  always_ff @(posedge clk250 or posedge reset250)
    if (reset250) begin
      seen    <= 1'b0;
      started <= 1'b0;
    end else begin
      seen <= toggle;
      if (low_next) started <= 1'b1;
    end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    always_ff @(posedge clk250 or posedge reset250)
      if (reset250) data[8*lane +: 8] <= '0;
      else if (low_next) data[8*lane +: 8] <= words[16*lane +: 8];
      else if (started) data[8*lane +: 8] <= words[16*lane + 8 +: 8];
  end
endmodule
