// PRBS7 (x^7 + x^6 + 1), eight bits a clock on clk250, bit 0 sent first
module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic       clk250,
  input  logic       reset250,
  output logic [7:0] data,
  output logic [6:0] state
);
  // The byte just sent holds the generator's state: its last seven bits, the newest in state[0]
  logic [14:0] sequence_bits;

  for (genvar k = 0; k < 7; k++) begin : earlier
    assign state[k] = data[7 - k];
    assign sequence_bits[k] = data[k + 1];
  end

  for (genvar i = 0; i < 8; i++) begin : next_bits
    assign sequence_bits[i + 7] = sequence_bits[i + 1] ^ sequence_bits[i];
  end

  // The seed is taken as the last seven bits sent before reset was released
  logic [7:0] seed_byte;
  for (genvar k = 0; k < 7; k++) begin : seeded
    assign seed_byte[7 - k] = SEED[k];
  end
  assign seed_byte[0] = 1'b0;

  always_ff @(posedge clk250 or posedge reset250)
    if (reset250) data <= seed_byte;
    else data <= sequence_bits[14:7];
endmodule
