// Self-synchronising PRBS7 checker: every bit is predicted from the seven received before it
module prbs7_checker (
  input  logic        clk,
  input  logic        reset,
  input  logic        valid,
  input  logic [15:0] word,
  output logic [4:0]  errors,
  output logic [6:0]  state
);
  // Received bits in time order, the seven of the last word first; state[0] is the newest
  logic [22:0] sequence_bits;
  logic [15:0] wrong;
  logic [6:0]  next_state;

  for (genvar k = 0; k < 7; k++) begin : earlier
    assign sequence_bits[k] = state[6 - k];
    assign next_state[k] = sequence_bits[22 - k];
  end
  assign sequence_bits[22:7] = word;

  // One wrong bit is counted up to three times, as it also spoils the next two predictions
  for (genvar i = 0; i < 16; i++) begin : predict
    assign wrong[i] = sequence_bits[i + 7] ^ sequence_bits[i + 1] ^ sequence_bits[i];
  end

  logic [4:0] count;
  assign count = 5'($countones(wrong));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state  <= '0;
      errors <= '0;
    end else if (valid) begin
      state  <= next_state;
      errors <= count;
    end else begin
      errors <= '0;
    end
endmodule
