// Alexander phase detector over sixteen data and sixteen edge samples
module phase_detector (
  input  logic [15:0] data,
  input  logic [15:0] edge_samples,
  input  logic        previous_data,
  input  logic        previous_edge,
  output logic [15:0] early,
  output logic [15:0] late
);
  // Edge sample k lies half a UI after data sample k. A transition whose edge sample still
  // shows the old bit was sampled early, so the clock must move later.
  logic [15:0] old_bits, edge_bits, moves;

  assign old_bits  = {data[14:0], previous_data};
  assign edge_bits = {edge_samples[14:0], previous_edge};
  assign moves     = old_bits ^ data;
  assign early     = moves & ~(edge_bits ^ old_bits);
  assign late      = moves & ~(edge_bits ^ data);
endmodule
