// Ones in a 16-bit word, added as a tree
module bit_count (
  input  logic [15:0] bits,
  output logic [4:0]  count
);
  logic [1:0] by_2 [8];
  logic [2:0] by_4 [4];
  logic [3:0] by_8 [2];

  for (genvar i = 0; i < 8; i++) begin : twos
    assign by_2[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
  end

  for (genvar i = 0; i < 4; i++) begin : fours
    assign by_4[i] = {1'b0, by_2[2*i]} + {1'b0, by_2[2*i + 1]};
  end

  for (genvar i = 0; i < 2; i++) begin : eights
    assign by_8[i] = {1'b0, by_4[2*i]} + {1'b0, by_4[2*i + 1]};
  end

  assign count = {1'b0, by_8[0]} + {1'b0, by_8[1]};
endmodule
