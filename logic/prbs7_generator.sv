// PRBS7 (x^7 + x^6 + 1), sixteen bits a clock, bit 0 sent first
module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        reset,
  input  logic        advance,
  output logic [15:0] word,
  output logic [6:0]  state
);
  // The word is the sixteen bits that follow the state, and it is sent while the state holds.
  // state[0] is the newest bit before the word, and the seed is the state at reset.
  logic [22:0] sequence_bits;
  logic [6:0]  next_state;

  for (genvar k = 0; k < 7; k++) begin : earlier
    assign sequence_bits[k] = state[6 - k];
    assign next_state[k] = sequence_bits[22 - k];
  end

  for (genvar i = 0; i < 16; i++) begin : next_bits
    assign sequence_bits[i + 7] = sequence_bits[i + 1] ^ sequence_bits[i];
  end

  assign word = sequence_bits[22:7];

  always_ff @(posedge clk or posedge reset)
    if (reset) state <= SEED;
    else if (advance) state <= next_state;
endmodule
