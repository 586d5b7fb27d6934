// Early and late votes of even-mode and odd-mode transitions over both victims of a pair,
// counted apart over SEARCH_CYCLES words and weighed into the signed imbalance of the two
// clusters' late shares. A leading imbalance is kept for the code below when asked.
module code_vote #(
  parameter int SEARCH_CYCLES = 64
) (
  input  logic        clk,
  input  logic        reset,
  input  logic [15:0] delayed_data,
  input  logic [15:0] delayed_late,
  input  logic        delayed_previous,
  input  logic [15:0] plain_data,
  input  logic [15:0] plain_late,
  input  logic        plain_previous,

  input  logic        clear,
  input  logic        count,
  input  logic        weigh,
  input  logic        keep_size,
  input  logic        below,

  output logic        weighed,
  output logic        odd_leads,
  output logic        previous_closer
);
  // Mode-resolved votes over both victims. Every transition has either a late or an early
  // vote, so a transition without a late vote on either lane is early on both.
  logic [15:0] moves_delayed, moves_plain, even, odd;

  assign moves_delayed = {delayed_data[14:0], delayed_previous} ^ delayed_data;
  assign moves_plain   = {plain_data[14:0], plain_previous} ^ plain_data;
  assign even          = moves_delayed & moves_plain & ~(delayed_data ^ plain_data);
  assign odd           = moves_delayed & moves_plain & (delayed_data ^ plain_data);

  // Every transition gets exactly one vote a lane, early or late, so a cluster of n transitions
  // holds 2n votes, and its lead (late votes less early ones) is twice the count of transitions
  // late on both lanes less those early on both. The search keeps n and half the lead of each
  // cluster, which scales every product below by exactly 1/4 and leaves each decision as it
  // was.
  localparam int COUNT_BITS = $clog2(16 * SEARCH_CYCLES + 1);
  localparam int SIZE_BITS  = $clog2(128 * SEARCH_CYCLES * SEARCH_CYCLES + 1);

  logic [15:0] both_late, both_early;
  logic [4:0]  even_now, odd_now, even_late_now, even_early_now, odd_late_now, odd_early_now;

  assign both_late  = delayed_late & plain_late;
  assign both_early = ~(delayed_late | plain_late);

  bit_count even_count_now (.bits(even), .count(even_now));
  bit_count odd_count_now (.bits(odd), .count(odd_now));
  bit_count even_late_count (.bits(even & both_late), .count(even_late_now));
  bit_count even_early_count (.bits(even & both_early), .count(even_early_now));
  bit_count odd_late_count (.bits(odd & both_late), .count(odd_late_now));
  bit_count odd_early_count (.bits(odd & both_early), .count(odd_early_now));

  // A word's counts are registered before they are added up, late and early apart, so that
  // the subtraction falls after the register
  logic                       word_pending;
  logic [4:0]                 word_even, word_odd, word_even_late, word_even_early;
  logic [4:0]                 word_odd_late, word_odd_early;
  logic signed [COUNT_BITS:0] even_lead, odd_lead;
  logic [COUNT_BITS-1:0]      even_count, odd_count;


  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      word_pending    <= 1'b0;
      word_even       <= '0;
      word_odd        <= '0;
      word_even_late  <= '0;
      word_even_early <= '0;
      word_odd_late   <= '0;
      word_odd_early  <= '0;
    end else begin
      word_pending <= count;
      if (count) begin
        word_even       <= even_now;
        word_odd        <= odd_now;
        word_even_late  <= even_late_now;
        word_even_early <= even_early_now;
        word_odd_late   <= odd_late_now;
        word_odd_early  <= odd_early_now;
      end
    end

  // Weighing: imbalance = odd_lead * even_count - even_lead * odd_count, one bit of the counts
  // a clock from the least significant, on a (COUNT_BITS + 2)-bit adder. The low bits of the
  // product move into even_count as its own bits move out.
  localparam int WEIGH_STEPS = COUNT_BITS;

  logic [$clog2(WEIGH_STEPS + 1)-1:0] weigh_step;
  logic signed [COUNT_BITS+1:0] weight_high;
  logic signed [COUNT_BITS+2:0] weight_sum, odd_term, even_term;

  assign weighed = weigh_step == WEIGH_STEPS;

  assign odd_term   = even_count[0] ? (COUNT_BITS + 3)'(odd_lead) : '0;
  assign even_term  = odd_count[0] ? (COUNT_BITS + 3)'(even_lead) : '0;
  assign weight_sum = (COUNT_BITS + 3)'(weight_high) + odd_term - even_term;

  // The first clock of weighing may still add the last word
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      even_lead   <= '0;
      odd_lead    <= '0;
      even_count  <= '0;
      odd_count   <= '0;
      weigh_step  <= '0;
      weight_high <= '0;
    end else if (clear) begin
      even_lead   <= '0;
      odd_lead    <= '0;
      even_count  <= '0;
      odd_count   <= '0;
      weigh_step  <= '0;
      weight_high <= '0;
    end else if (word_pending) begin
      even_lead  <= even_lead + (COUNT_BITS + 1)'(word_even_late) - (COUNT_BITS + 1)'(word_even_early);
      odd_lead   <= odd_lead + (COUNT_BITS + 1)'(word_odd_late) - (COUNT_BITS + 1)'(word_odd_early);
      even_count <= even_count + COUNT_BITS'(word_even);
      odd_count  <= odd_count + COUNT_BITS'(word_odd);
    end else if (weigh && !weighed) begin
      weigh_step <= weigh_step + 1'b1;
      {weight_high, even_count} <= {weight_sum, even_count[COUNT_BITS-1:1]};
      odd_count <= odd_count >> 1;
    end

  logic signed [2*COUNT_BITS+1:0] imbalance, nearer_below;
  logic        [SIZE_BITS-1:0]    previous_lead;

  assign imbalance = {weight_high, even_count};
  assign odd_leads = !imbalance[2*COUNT_BITS+1] && imbalance != 0;

  // The odd cluster leads while its late share exceeds the even cluster's,
  // (late_odd - early_odd) / votes_odd > (late_even - early_even) / votes_even, and the signed
  // imbalance compares the two without dividing. Both codes are counted over the same
  // SEARCH_CYCLES words, and the two lanes' PRBS streams repeat every 127 bits, so the vote
  // totals of two codes differ by the transitions of a few bits at most (about 3 % at 32
  // words). The magnitudes of two codes are therefore compared without dividing by the totals,
  // which only matters when the balance lies within a few percent of a code step from the
  // midpoint, where either code is as good.
  //
  // The code below led by previous_lead, and at the sign change this code's imbalance is 0 or
  // less, so the code below is nearer when the two add up to less than 0.
  assign nearer_below    = (2*COUNT_BITS + 2)'(previous_lead) + imbalance;
  assign previous_closer = below && nearer_below[2*COUNT_BITS+1];

  always_ff @(posedge clk or posedge reset)
    if (reset) previous_lead <= '0;
    else if (keep_size) previous_lead <= imbalance[SIZE_BITS-1:0];
endmodule
