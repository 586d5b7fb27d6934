// One lane: PRBS generator and 16:8 out, 8:16 and FIFO in, checker, loop and encoders.
// The received words also pass a delay of up to 31 bits, set by the pair, so that
// both lanes of a pair present bits that were sent together. The position search walks the
// received PRBS state forward one bit a clock until it meets the generator's state, which
// gives the lane's latency in bits modulo 127.
module lane_logic #(
  parameter logic [6:0] SEED = 7'h7F,
  parameter int FIFO_DEPTH_LOG2 = 3,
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
  logic [15:0] tx_word;
  logic [6:0]  tx_state;

  prbs7_generator #(.SEED(SEED)) generator (
    .clk, .reset, .word(tx_word), .state(tx_state)
  );

  tx_serializer_16to8 serializer (
    .clk, .reset, .word(tx_word), .clk250, .reset250, .data(tx_data)
  );

  // Receive
  logic [15:0] rx_word, rx_word_edge;

  rx_deserializer_8to16 #(.DEPTH_LOG2(FIFO_DEPTH_LOG2)) deserializer (
    .rx_clk, .rx_reset, .rx_data, .rx_edge,
    .clk, .reset, .recentre, .valid, .running, .slipped,
    .data(rx_word), .edge_samples(rx_word_edge)
  );

  logic [6:0] rx_state;

  prbs7_checker prbs_checker (
    .clk, .reset, .valid, .word(rx_word), .errors, .state(rx_state)
  );

  always_ff @(posedge clk or posedge reset)
    if (reset) error_count <= '0;
    else if (clear_errors) error_count <= '0;
    else if (valid && error_count <= 16'hFFFF - 16'(errors)) error_count <= error_count + 16'(errors);
    else if (valid) error_count <= 16'hFFFF;

  // Loop on the raw words
  logic [15:0] previous_word, previous_word_edge;
  logic [15:0] early, late;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      previous_word      <= '0;
      previous_word_edge <= '0;
    end else if (valid) begin
      previous_word      <= rx_word;
      previous_word_edge <= rx_word_edge;
    end

  phase_detector detector (
    .data(rx_word), .edge_samples(rx_word_edge),
    .previous_data(previous_word[15]), .previous_edge(previous_word_edge[15]),
    .early, .late
  );

  cdr_loop #(.LOCK_REVERSALS(LOCK_REVERSALS)) loop (
    .clk, .reset, .enable(loop_enable && valid), .freeze, .restart(loop_restart),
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
  logic [15:0] older_word, older_word_edge;
  logic [47:0] history, history_edge;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      older_word      <= '0;
      older_word_edge <= '0;
    end else if (valid) begin
      older_word      <= previous_word;
      older_word_edge <= previous_word_edge;
    end

  assign history      = {rx_word, previous_word, older_word};
  assign history_edge = {rx_word_edge, previous_word_edge, older_word_edge};

  logic [5:0] start;
  assign start = 6'd32 - 6'(delay);

  assign aligned_data          = history[start +: 16];
  assign aligned_edge          = history_edge[start +: 16];
  assign aligned_previous_data = history[start - 6'd1];
  assign aligned_previous_edge = history_edge[start - 6'd1];

  // Position search
  logic [6:0] walk, goal;
  logic       searching;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      walk           <= '0;
      goal           <= '0;
      position       <= '0;
      searching      <= 1'b0;
      position_done  <= 1'b0;
      position_found <= 1'b0;
    end else if (position_start) begin
      walk           <= rx_state;
      goal           <= tx_state;
      position       <= '0;
      searching      <= 1'b1;
      position_done  <= 1'b0;
      position_found <= 1'b0;
    end else if (searching) begin
      if (walk == goal && walk != '0) begin
        searching      <= 1'b0;
        position_done  <= 1'b1;
        position_found <= 1'b1;
      end else if (position == 7'd126 || walk == '0) begin
        searching     <= 1'b0;
        position_done <= 1'b1;
      end else begin
        walk     <= {walk[5:0], walk[5] ^ walk[6]};
        position <= position + 1'b1;
      end
    end
endmodule
