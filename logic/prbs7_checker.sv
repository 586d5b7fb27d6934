// Self-synchronising PRBS7 checker: every bit is predicted from the seven received before it
module prbs7_checker (
  input  logic        clk,
  input  logic        reset,
  input  logic        valid,
  input  logic [15:0] word,
  input  logic [6:0]  previous_bits,
  output logic [4:0]  errors
);
  // Received bits in time order, the last seven of the previous word first
  logic [22:0] sequence_bits;
  logic [15:0] wrong;

  assign sequence_bits = {word, previous_bits};

  // One wrong bit is counted up to three times, as it also spoils the next two predictions
  for (genvar i = 0; i < 16; i++) begin : predict
    assign wrong[i] = sequence_bits[i + 7] ^ sequence_bits[i + 1] ^ sequence_bits[i];
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) errors <= '0;
    else if (valid) errors <= 5'($countones(wrong));
    else errors <= '0;
endmodule
