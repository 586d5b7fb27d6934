// Aligned words of a pair for the code search. The lane that pair_align delays keeps its last
// two words, data and late votes, in one history shared by the pair (the last seven data bits
// of the word before stay in the lane), and its window is taken from that history and the word
// being read. The other lane's window is its word as read.
module pair_window (
  input  logic        clk,
  input  logic        reset,
  input  logic [4:0]  delay,
  input  logic        delay_on_a,

  input  logic        valid_a,
  input  logic        valid_b,
  input  logic [15:0] word_a,
  input  logic [15:0] word_b,
  input  logic [15:0] late_a,
  input  logic [15:0] late_b,
  input  logic [6:0]  last_bits_a,
  input  logic [6:0]  last_bits_b,

  // Delayed and plain windows, bit 0 the earliest, each with the bit before it
  output logic [15:0] delayed_data,
  output logic [15:0] delayed_late,
  output logic        delayed_previous,
  output logic [15:0] plain_data,
  output logic [15:0] plain_late,
  output logic        plain_previous
);
  logic [15:0] delayed_word, delayed_word_late;
  logic        delayed_valid;

  assign delayed_word      = delay_on_a ? word_a : word_b;
  assign delayed_word_late = delay_on_a ? late_a : late_b;
  assign delayed_valid     = delay_on_a ? valid_a : valid_b;
  assign plain_data        = delay_on_a ? word_b : word_a;
  assign plain_late        = delay_on_a ? late_b : late_a;
  assign plain_previous    = delay_on_a ? last_bits_b[6] : last_bits_a[6];

  // History of the delayed lane. It follows the other lane for two words after the delay
  // moves to it, which the search's settle covers.
  logic [15:0] previous_data, previous_late, older_data, older_late;
  logic [8:0]  previous_early_bits;

  assign previous_data = {delay_on_a ? last_bits_a : last_bits_b, previous_early_bits};

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      previous_early_bits <= '0;
      previous_late       <= '0;
      older_data          <= '0;
      older_late          <= '0;
    end else if (delayed_valid) begin
      previous_early_bits <= delayed_word[8:0];
      previous_late       <= delayed_word_late;
      older_data          <= previous_data;
      older_late          <= previous_late;
    end

  // The delay takes bits 31 - delay to 47 - delay of the three words, the lowest one as the
  // previous bit. The shifter starts with its widest step, so each step keeps only the bits
  // that a later step can still reach.
  function automatic logic [16:0] window(input logic [47:0] bits, input logic [4:0] shift);
    logic [31:0] by_16;
    logic [23:0] by_8;
    logic [19:0] by_4;
    logic [17:0] by_2;
    by_16 = shift[4] ? bits[31:0] : bits[47:16];
    by_8  = shift[3] ? by_16[23:0] : by_16[31:8];
    by_4  = shift[2] ? by_8[19:0] : by_8[23:4];
    by_2  = shift[1] ? by_4[17:0] : by_4[19:2];
    return shift[0] ? by_2[16:0] : by_2[17:1];
  endfunction

  logic [16:0] data_window, late_window;

  assign data_window      = window({delayed_word, previous_data, older_data}, delay);
  assign late_window      = window({delayed_word_late, previous_late, older_late}, delay);
  assign delayed_data     = data_window[16:1];
  assign delayed_previous = data_window[0];
  assign delayed_late     = late_window[16:1];
endmodule
