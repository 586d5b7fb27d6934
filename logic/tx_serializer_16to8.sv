// 16:8 into the 250 MHz transmit domain, low byte first; clk250 is edge-aligned with clk
module tx_serializer_16to8 (
  input  logic        clk,
  input  logic        reset,
  input  logic [15:0] word,
  input  logic        clk250,
  input  logic        reset250,
  output logic [7:0]  data
);
  logic [15:0] held;
  logic        toggle;
  logic        seen;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= word;
      toggle <= ~toggle;
    end

  // A toggle not yet seen marks the first 250 MHz edge after a new word
  always_ff @(posedge clk250 or posedge reset250)
    if (reset250) begin
      seen <= 1'b0;
      data <= '0;
    end else begin
      seen <= toggle;
      data <= (seen != toggle) ? held[7:0] : held[15:8];
    end
endmodule
