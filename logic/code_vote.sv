// Code search vote, one for all pairs and taken by them in turn. A pair asks for it once its
// code has settled and holds it while it counts SEARCH_CYCLES words of its aligned windows
// and weighs the signed imbalance of the even and odd clusters' late shares. The pairs are
// served round robin, so a pair waits for at most PAIRS - 1 others at every code.
module code_vote #(
  parameter int SEARCH_CYCLES = 64,
  parameter int PAIRS = 4
) (
  input  logic                  clk,
  input  logic                  reset,

  // Windows of every pair, pair p at [16p+15:16p] and [p]
  input  logic [16*PAIRS-1:0]   delayed_data,
  input  logic [16*PAIRS-1:0]   delayed_late,
  input  logic [PAIRS-1:0]      delayed_previous,
  input  logic [16*PAIRS-1:0]   plain_data,
  input  logic [16*PAIRS-1:0]   plain_late,
  input  logic [PAIRS-1:0]      plain_previous,

  input  logic [PAIRS-1:0]      request,
  output logic [PAIRS-1:0]      grant,
  input  logic [PAIRS-1:0]      clear,
  input  logic [PAIRS-1:0]      count,
  input  logic [PAIRS-1:0]      weigh,
  input  logic [PAIRS-1:0]      keep_size,
  input  logic [PAIRS-1:0]      below,

  // For the pair that holds the vote
  output logic                  weighed,
  output logic                  odd_leads,
  output logic                  previous_closer
);
  localparam int OWNER_BITS = PAIRS > 1 ? $clog2(PAIRS) : 1;

  // Round robin, starting after the last owner
  logic [OWNER_BITS-1:0] owner, next_owner;
  logic                  held, anyone;

  always_comb begin
    next_owner = owner;
    anyone     = 1'b0;
    for (int k = 1; k <= PAIRS; k++)
      if (!anyone && request[(int'(owner) + k) % PAIRS]) begin
        next_owner = OWNER_BITS'((int'(owner) + k) % PAIRS);
        anyone     = 1'b1;
      end
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      owner <= '0;
      held  <= 1'b0;
    end else if (!held || !request[owner]) begin
      owner <= next_owner;
      held  <= anyone;
    end

  for (genvar pair = 0; pair < PAIRS; pair++) begin : grants
    assign grant[pair] = held && owner == OWNER_BITS'(pair);
  end

  logic owner_clear, owner_count, owner_weigh, owner_keep, owner_below;

  assign owner_clear = held && clear[owner];
  assign owner_count = held && count[owner];
  assign owner_weigh = held && weigh[owner];
  assign owner_keep  = held && keep_size[owner];
  assign owner_below = below[owner];

  // The owner's windows are registered before they are counted, so that the pair's shifter
  // and this multiplexer end at a flop. The count of a word follows a clock later.
  logic [15:0] window_delayed, window_delayed_late, window_plain, window_plain_late;
  logic        window_delayed_previous, window_plain_previous, word_pending;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      window_delayed          <= '0;
      window_delayed_late     <= '0;
      window_delayed_previous <= 1'b0;
      window_plain            <= '0;
      window_plain_late       <= '0;
      window_plain_previous   <= 1'b0;
      word_pending            <= 1'b0;
    end else begin
      window_delayed          <= delayed_data[16*owner +: 16];
      window_delayed_late     <= delayed_late[16*owner +: 16];
      window_delayed_previous <= delayed_previous[owner];
      window_plain            <= plain_data[16*owner +: 16];
      window_plain_late       <= plain_late[16*owner +: 16];
      window_plain_previous   <= plain_previous[owner];
      word_pending            <= owner_count;
    end

  // Mode-resolved votes over both victims. Every transition has either a late or an early
  // vote, so a transition without a late vote on either lane is early on both.
  logic [15:0] moves_delayed, moves_plain, even, odd, both_late, both_early;

  assign moves_delayed = {window_delayed[14:0], window_delayed_previous} ^ window_delayed;
  assign moves_plain   = {window_plain[14:0], window_plain_previous} ^ window_plain;
  assign even          = moves_delayed & moves_plain & ~(window_delayed ^ window_plain);
  assign odd           = moves_delayed & moves_plain & (window_delayed ^ window_plain);
  assign both_late     = window_delayed_late & window_plain_late;
  assign both_early    = ~(window_delayed_late | window_plain_late);

  // Every transition gets exactly one vote a lane, early or late, so a cluster of n transitions
  // holds 2n votes, and its late votes less its early ones come to twice the count of
  // transitions late on both lanes less those early on both. The search keeps n and half that
  // difference for each cluster, which scales every product below by exactly 1/4 and leaves
  // each decision as it was.
  localparam int COUNT_BITS = $clog2(16 * SEARCH_CYCLES + 1);
  localparam int SIZE_BITS  = $clog2(128 * SEARCH_CYCLES * SEARCH_CYCLES + 1);

  logic [4:0] even_now, odd_now, even_late_now, even_early_now, odd_late_now, odd_early_now;

  bit_count even_count_now (.bits(even), .count(even_now));
  bit_count odd_count_now (.bits(odd), .count(odd_now));
  bit_count even_late_count (.bits(even & both_late), .count(even_late_now));
  bit_count even_early_count (.bits(even & both_early), .count(even_early_now));
  bit_count odd_late_count (.bits(odd & both_late), .count(odd_late_now));
  bit_count odd_early_count (.bits(odd & both_early), .count(odd_early_now));

  logic signed [COUNT_BITS:0] even_lead, odd_lead;
  logic [COUNT_BITS-1:0]      even_count, odd_count;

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
    end else if (owner_clear) begin
      even_lead   <= '0;
      odd_lead    <= '0;
      even_count  <= '0;
      odd_count   <= '0;
      weigh_step  <= '0;
      weight_high <= '0;
    end else if (word_pending) begin
      even_lead  <= even_lead + (COUNT_BITS + 1)'(even_late_now) - (COUNT_BITS + 1)'(even_early_now);
      odd_lead   <= odd_lead + (COUNT_BITS + 1)'(odd_late_now) - (COUNT_BITS + 1)'(odd_early_now);
      even_count <= even_count + COUNT_BITS'(even_now);
      odd_count  <= odd_count + COUNT_BITS'(odd_now);
    end else if (owner_weigh && !weighed) begin
      weigh_step <= weigh_step + 1'b1;
      {weight_high, even_count} <= {weight_sum, even_count[COUNT_BITS-1:1]};
      odd_count <= odd_count >> 1;
    end

  logic signed [2*COUNT_BITS+1:0] imbalance, nearer_below;
  logic        [SIZE_BITS-1:0]    previous_lead [PAIRS];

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
  // Each pair keeps the imbalance of its code below, by which the odd cluster led there. At
  // the sign change this code's imbalance is 0 or less, so the code below is nearer when the
  // two add up to less than 0.
  assign nearer_below    = (2*COUNT_BITS + 2)'(previous_lead[owner]) + imbalance;
  assign previous_closer = owner_below && nearer_below[2*COUNT_BITS+1];

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      for (int pair = 0; pair < PAIRS; pair++) previous_lead[pair] <= '0;
    end else if (owner_keep) begin
      previous_lead[owner] <= imbalance[SIZE_BITS-1:0];
    end
endmodule
