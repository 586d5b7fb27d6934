// Reset release synchronizer, asserted at once and released on the domain's own clock
module reset_sync (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);
  logic [1:0] stages;

  always_ff @(posedge clk or posedge reset_in)
    if (reset_in) stages <= 2'b11;
    else stages <= {stages[0], 1'b0};

  assign reset_out = stages[1];
endmodule
