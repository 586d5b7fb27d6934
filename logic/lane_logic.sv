// One lane: PRBS generator out to the 16:8, 8:16 and FIFO in, checker, loop and encoders.
// The generator makes sixteen bits a core clock, and the shared 16:8 sends them on clk250.
// The phase detector works on the word as it is read, and the pair takes that word and its
// late votes to align the two lanes and count the code search's votes. The position search
// walks the received PRBS state forward one bit a clock until it meets the generator's state,
// and the pair counts the steps of its two lanes against each other.
module lane_logic #(
  parameter logic [6:0] SEED = 7'h7F,
  parameter int FIFO_DEPTH_LOG2 = 2,
  parameter int LOCK_REVERSALS = 8
) (
  input  logic              clk,
  input  logic              reset,
  input  logic              rx_clk,
  input  logic              rx_reset,

  input  logic              tx_advance,
  output logic [15:0]       tx_word,
  input  logic [7:0]        rx_data,
  input  logic [7:0]        rx_edge,

  input  logic              recentre,
  input  logic              loop_enable,
  input  logic              loop_restart,
  input  logic              loop_kick,
  input  logic              freeze,
  input  logic signed [6:0] offset,
  input  logic              position_start,
  input  logic              clear_errors,

  output logic              running,
  output logic              valid,
  output logic              slipped,
  output logic              locked,
  output logic [5:0]        code,
  output logic [4:0]        errors,
  output logic [15:0]       error_count,
  output logic              position_done,
  output logic              position_found,
  output logic              stepping,

  // The word being read, its late votes, and the last seven bits of the word before it
  output logic [15:0]       word,
  output logic [15:0]       late,
  output logic [6:0]        last_bits,

  output logic [15:0]       data_units,
  output logic              data_sign_i,
  output logic              data_sign_q,
  output logic [15:0]       edge_units,
  output logic              edge_sign_i,
  output logic              edge_sign_q
);
  // Transmit
  logic [6:0] tx_state;

  prbs7_generator #(.SEED(SEED)) generator (
    .clk, .reset, .advance(tx_advance), .word(tx_word), .state(tx_state)
  );

  // Receive
  logic [15:0] word_edge;

  rx_deserializer_8to16 #(.DEPTH_LOG2(FIFO_DEPTH_LOG2)) deserializer (
    .rx_clk, .rx_reset, .rx_data, .rx_edge,
    .clk, .reset, .recentre, .valid, .running, .slipped,
    .data(word), .edge_samples(word_edge)
  );

  // The previous word's last seven bits, oldest first, and its last edge sample
  logic [6:0] previous_bits, rx_state;
  logic       previous_edge, previous_valid;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      previous_bits <= '0;
      previous_edge <= 1'b0;
    end else if (valid) begin
      previous_bits <= word[15:9];
      previous_edge <= word_edge[15];
    end

  always_ff @(posedge clk or posedge reset)
    if (reset) previous_valid <= 1'b0;
    else previous_valid <= valid;

  assign last_bits = previous_bits;

  // As a PRBS state, newest in bit 0
  for (genvar k = 0; k < 7; k++) begin : received_state
    assign rx_state[k] = previous_bits[6 - k];
  end

  prbs7_checker prbs_checker (
    .clk, .reset, .valid, .word, .previous_bits, .errors
  );

  // Saturating at all ones
  logic [16:0] error_sum;

  assign error_sum = {1'b0, error_count} + 17'(errors);

  always_ff @(posedge clk or posedge reset)
    if (reset) error_count <= '0;
    else if (clear_errors) error_count <= '0;
    else if (valid) error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];

  // Loop. The vote is registered inside, so the loop moves a clock after the read as it
  // would on a registered word.
  logic [15:0] early;

  phase_detector detector (
    .data(word), .edge_samples(word_edge),
    .previous_data(previous_bits[6]), .previous_edge,
    .early, .late
  );

  cdr_loop #(.LOCK_REVERSALS(LOCK_REVERSALS)) loop (
    .clk, .reset, .enable(loop_enable && previous_valid), .freeze, .restart(loop_restart),
    .kick(loop_kick),
    .early, .late, .offset, .code, .locked
  );

  // Encoder, data and edge lines a quarter turn apart
  interpolator_encoder encoder (
    .clk, .reset, .code, .units(data_units), .sign_i(data_sign_i), .sign_q(data_sign_q),
    .edge_units, .edge_sign_i, .edge_sign_q
  );

  // Position search. The walk moves one bit a clock and the generator sixteen, so every step
  // gains 15 bits on the generator's state at the start. Every nonzero state lies on the
  // sequence, and 15 is prime to 127, so the two meet within 127 clocks; an all-zero word
  // never does. The state leads the bits on tx_data by the 16:8's latency, which is the same
  // on every lane and drops out of the pair's difference.
  logic [6:0] walk;
  logic       searching;

  assign stepping = searching && !position_start && walk != '0 && walk != tx_state;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      walk           <= '0;
      searching      <= 1'b0;
      position_done  <= 1'b0;
      position_found <= 1'b0;
    end else if (position_start) begin
      walk           <= rx_state;
      searching      <= 1'b1;
      position_done  <= 1'b0;
      position_found <= 1'b0;
    end else if (searching) begin
      if (walk == '0) begin
        searching     <= 1'b0;
        position_done <= 1'b1;
      end else if (walk == tx_state) begin
        searching      <= 1'b0;
        position_done  <= 1'b1;
        position_found <= 1'b1;
      end else begin
        walk <= {walk[5:0], walk[5] ^ walk[6]};
      end
    end
endmodule
