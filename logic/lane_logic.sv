// One lane: PRBS generator on clk250, 8:16 and FIFO in, checker, loop and encoders.
// The received words also pass a delay of up to 31 bits, set by the pair, so that
// both lanes of a pair present bits that were sent together. The position search walks the
// received PRBS state forward one bit a clock until it meets the generator's state, which
// gives the lane's latency in bits modulo 127.
module lane_logic #(
  parameter logic [6:0] SEED = 7'h7F,
  parameter int FIFO_DEPTH_LOG2 = 2,
  parameter int LOCK_REVERSALS = 8
) (
  input  logic              clk,
  input  logic              reset,
  input  logic              clk250,
  input  logic              reset250,
  input  logic              rx_clk,
  input  logic              rx_reset,

  output logic [7:0]        tx_data,
  input  logic [7:0]        rx_data,
  input  logic [7:0]        rx_edge,

  input  logic              recentre,
  input  logic              loop_enable,
  input  logic              loop_restart,
  input  logic              loop_kick,
  input  logic              freeze,
  input  logic signed [6:0] offset,
  input  logic [4:0]        delay,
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
  output logic [6:0]        position,
  output logic [15:0]       aligned_data,
  output logic [15:0]       aligned_edge,
  output logic              aligned_previous_data,
  output logic              aligned_previous_edge,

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
    .clk250, .reset250, .data(tx_data), .state(tx_state)
  );

  // Receive
  logic [15:0] rx_word, rx_word_edge;
  logic [15:0] previous_word, previous_word_edge, older_word, older_word_edge;

  rx_deserializer_8to16 #(.DEPTH_LOG2(FIFO_DEPTH_LOG2)) deserializer (
    .rx_clk, .rx_reset, .rx_data, .rx_edge,
    .clk, .reset, .recentre, .valid, .running, .slipped,
    .data(rx_word), .edge_samples(rx_word_edge)
  );

  // The previous word's last seven bits, oldest first, and as a PRBS state, newest in bit 0
  logic [6:0] previous_bits, rx_state;

  assign previous_bits = previous_word[15:9];
  for (genvar k = 0; k < 7; k++) begin : received_state
    assign rx_state[k] = previous_word[15 - k];
  end

  prbs7_checker prbs_checker (
    .clk, .reset, .valid, .word(rx_word), .previous_bits, .errors
  );

  always_ff @(posedge clk or posedge reset)
    if (reset) error_count <= '0;
    else if (clear_errors) error_count <= '0;
    else if (valid && error_count <= 16'hFFFF - 16'(errors)) error_count <= error_count + 16'(errors);
    else if (valid) error_count <= 16'hFFFF;

  // Loop on the raw words, a clock after the read, so that the storage read ends in a flop
  logic [15:0] early, late;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      previous_word      <= '0;
      previous_word_edge <= '0;
    end else if (valid) begin
      previous_word      <= rx_word;
      previous_word_edge <= rx_word_edge;
    end

  logic previous_valid;

  always_ff @(posedge clk or posedge reset)
    if (reset) previous_valid <= 1'b0;
    else previous_valid <= valid;

  phase_detector detector (
    .data(previous_word), .edge_samples(previous_word_edge),
    .previous_data(older_word[15]), .previous_edge(older_word_edge[15]),
    .early, .late
  );

  cdr_loop #(.LOCK_REVERSALS(LOCK_REVERSALS)) loop (
    .clk, .reset, .enable(loop_enable && previous_valid), .freeze, .restart(loop_restart),
    .kick(loop_kick),
    .early, .late, .offset, .code, .locked
  );

  // Encoders, data and edge a quarter turn apart
  interpolator_encoder data_encoder (
    .clk, .reset, .code, .units(data_units), .sign_i(data_sign_i), .sign_q(data_sign_q)
  );

  interpolator_encoder #(.RESET_CODE(6'd16)) edge_encoder (
    .clk, .reset, .code(code + 6'd16), .units(edge_units), .sign_i(edge_sign_i), .sign_q(edge_sign_q)
  );

  // Alignment delay over three words, bit 0 the earliest

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      older_word      <= '0;
      older_word_edge <= '0;
    end else if (valid) begin
      older_word      <= previous_word;
      older_word_edge <= previous_word_edge;
    end

  // The delay takes bits 31 - delay to 47 - delay of the three words, the lowest one as the
  // previous bit. The shifter starts with its widest step, so each step keeps only the bits
  // that a later step can still reach.
  logic [31:0] data_by_16, edge_by_16;
  logic [23:0] data_by_8, edge_by_8;
  logic [19:0] data_by_4, edge_by_4;
  logic [17:0] data_by_2, edge_by_2;
  logic [16:0] data_window, edge_window;

  assign data_by_16  = delay[4] ? {previous_word, older_word} : {rx_word, previous_word};
  assign edge_by_16  = delay[4] ? {previous_word_edge, older_word_edge} : {rx_word_edge, previous_word_edge};
  assign data_by_8   = delay[3] ? data_by_16[23:0] : data_by_16[31:8];
  assign edge_by_8   = delay[3] ? edge_by_16[23:0] : edge_by_16[31:8];
  assign data_by_4   = delay[2] ? data_by_8[19:0] : data_by_8[23:4];
  assign edge_by_4   = delay[2] ? edge_by_8[19:0] : edge_by_8[23:4];
  assign data_by_2   = delay[1] ? data_by_4[17:0] : data_by_4[19:2];
  assign edge_by_2   = delay[1] ? edge_by_4[17:0] : edge_by_4[19:2];
  assign data_window = delay[0] ? data_by_2[16:0] : data_by_2[17:1];
  assign edge_window = delay[0] ? edge_by_2[16:0] : edge_by_2[17:1];

  assign aligned_data          = data_window[16:1];
  assign aligned_edge          = edge_window[16:1];
  assign aligned_previous_data = data_window[0];
  assign aligned_previous_edge = edge_window[0];

  // Position search. The walk moves one bit a clock and the generator sixteen, so the walk
  // gains 15 bits a clock on the generator's state at the start, and the position counts down
  // by 15 modulo 127. Every nonzero state lies on the sequence, and 15 is prime to 127, so the
  // two meet within 127 clocks; an all-zero word never does.
  logic [6:0] walk;
  logic       searching;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      walk           <= '0;
      position       <= '0;
      searching      <= 1'b0;
      position_done  <= 1'b0;
      position_found <= 1'b0;
    end else if (position_start) begin
      walk           <= rx_state;
      position       <= '0;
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
        walk     <= {walk[5:0], walk[5] ^ walk[6]};
        position <= (position >= 7'd15) ? position - 7'd15 : position + 7'd112;
      end
    end
endmodule
