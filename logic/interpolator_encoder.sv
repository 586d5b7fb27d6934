// Interpolator code to sixteen unit lines and two sign lines, every line from its own flop
module interpolator_encoder #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        reset,
  input  logic [5:0]  code,
  output logic [15:0] units,
  output logic        sign_i,
  output logic        sign_q
);
  // Units move to Q as the code rises in even quadrants and back to I in odd ones
  logic [1:0]  quadrant;
  logic [4:0]  on_q;
  logic [15:0] units_next;

  assign quadrant = code[5:4];
  assign on_q = quadrant[0] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};

  for (genvar n = 0; n < 16; n++) begin : unit_lines
    assign units_next[n] = 5'(n) < on_q;
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      units  <= RESET_CODE[4] ? ~16'(0) : '0;
      sign_i <= RESET_CODE[5] ^ RESET_CODE[4];
      sign_q <= RESET_CODE[5];
    end else begin
      units  <= units_next;
      sign_i <= quadrant == 2'd1 || quadrant == 2'd2;
      sign_q <= quadrant[1];
    end
endmodule
