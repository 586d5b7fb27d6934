// Interpolator code to sixteen unit lines and two sign lines for the data interpolator, and
// the same for the edge interpolator at code + 16, every line from its own flop
module interpolator_encoder #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        reset,
  input  logic [5:0]  code,
  output logic [15:0] units,
  output logic        sign_i,
  output logic        sign_q,
  output logic [15:0] edge_units,
  output logic        edge_sign_i,
  output logic        edge_sign_q
);
  localparam logic [5:0] EDGE_RESET_CODE = RESET_CODE + 6'd16;

  // Units move to Q as the code rises in even quadrants and back to I in odd ones
  logic [1:0]  quadrant;
  logic [4:0]  on_q;
  logic [15:0] units_next, edge_units_next;

  assign quadrant = code[5:4];
  assign on_q = quadrant[0] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};

  // A quadrant later the units on Q are the data's units on I, so the edge lines are the
  // data lines reversed and inverted
  for (genvar n = 0; n < 16; n++) begin : unit_lines
    assign units_next[n]      = 5'(n) < on_q;
    assign edge_units_next[n] = !units_next[15 - n];
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      units       <= RESET_CODE[4] ? ~16'(0) : '0;
      sign_i      <= RESET_CODE[5] ^ RESET_CODE[4];
      sign_q      <= RESET_CODE[5];
      edge_units  <= EDGE_RESET_CODE[4] ? ~16'(0) : '0;
      edge_sign_i <= EDGE_RESET_CODE[5] ^ EDGE_RESET_CODE[4];
      edge_sign_q <= EDGE_RESET_CODE[5];
    end else begin
      units       <= units_next;
      sign_i      <= quadrant == 2'd1 || quadrant == 2'd2;
      sign_q      <= quadrant[1];
      edge_units  <= edge_units_next;
      edge_sign_i <= !quadrant[1];
      edge_sign_q <= quadrant == 2'd1 || quadrant == 2'd2;
    end
endmodule
