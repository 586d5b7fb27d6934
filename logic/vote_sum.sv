// Votes up less votes down over sixteen bits
module vote_sum (
  input  logic [15:0]       up,
  input  logic [15:0]       down,
  output logic signed [5:0] sum
);
  logic [4:0] up_count, down_count;

  bit_count ups (.bits(up), .count(up_count));
  bit_count downs (.bits(down), .count(down_count));

  assign sum = {1'b0, up_count} - {1'b0, down_count};
endmodule
