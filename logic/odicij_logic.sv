// Logic of the slice: eight lanes as four pairs, with a register bus.
// Every lane runs its own PRBS, 8:16, checker and interpolator loop, and one 16:8 takes the
// lanes' sixteen-bit words from the core clock to eight bits a clk250 clock. Every pair runs
// its own sequencer, alignment, code search and margin scan, and the pairs take the search's
// vote in turn. Lanes 2p and 2p+1 form pair p, the even lane being lane A. Registers are read
// one clock after the read strobe, and a scan point's three registers are latched together,
// so a host that polls the point count and then reads the point never mixes two points.
//
// Time-outs at the default parameters, with every interpolator code moving one step a clock
// and Vref one step every two: a scan point takes SCAN_SETTLE + SCAN_DWELL + 2 = 30 clocks, an
// alignment up to 204 (8 to wait, 64 for two clean words, 127 to walk the PRBS state, 5 to
// hand over).
module odicij_logic #(
  parameter int SEARCH_SETTLE = 64,
  parameter int SEARCH_CYCLES = 64,
  parameter int VERIFY_CYCLES = 256,
  parameter int VREF_START = 32,
  // The candidates' row spans the widest eye (about 29 offsets) with the loop's code up to
  // 4 offsets off its centre, so the span's end never cuts the clean run
  parameter int SCAN_HALF_SPAN = 20,
  parameter int SCAN_VREF_ROWS = 1,
  parameter int VREF_LOW = 0,
  parameter int VREF_HIGH = 63,
  // Longer than the sample pipeline from a move to the error counter (13 clocks)
  parameter int SCAN_SETTLE = 20,
  // A point dwells at least one PRBS7 period (127 bits), so every pattern is seen at every
  // point. At 2 clocks the candidate widths followed the common patterns alone and could rank
  // the codes against the statistical eye.
  parameter int SCAN_DWELL = 8,
  parameter int LOCK_REVERSALS = 8,
  // FIFOs running and the first alignment started within about 30 clocks of the receive
  // clocks; a restart's walk of the codes back goes on in CDR_LOCK
  parameter int TIMEOUT_CLOCKS = 1024,
  // An attempt is at most 512 clocks to lock (the walk back after a restart, 32 codes, fits
  // in it) and 204 to align, so 8192 allows 11 attempts
  parameter int TIMEOUT_LOCK = 8192,
  // A code takes 146 clocks and up to 240 more while the other three pairs hold the vote, so
  // a round of ten codes takes up to 3,860. The three candidate scans (41 offsets by 3 rows)
  // take 3 x 4,024 with their walks out and back and alignment: 15,932 in all
  parameter int TIMEOUT_SEARCH = 32768,
  // Settle 65, the walk out to row 0 up to 126, 64 points, the walk back 126, rest 21, the
  // move to the centre 126 and alignment 204: 2,588 clocks a pass
  parameter int TIMEOUT_VREF = 8192,
  // 258 clocks an attempt
  parameter int TIMEOUT_VERIFY = 4096
) (
  input  logic         clk,
  input  logic         clk250,
  input  logic         reset,

  // Transmit words on clk250, eight bits a lane, bit 0 first
  output logic [63:0]  tx_data,

  // Receive words on each lane's RXCLK250
  input  logic [7:0]   rx_clk,
  input  logic [63:0]  rx_data,
  input  logic [63:0]  rx_edge,

  // Interpolator lines, sixteen units a lane, and Vref codes
  output logic [127:0] data_units,
  output logic [7:0]   data_sign_i,
  output logic [7:0]   data_sign_q,
  output logic [127:0] edge_units,
  output logic [7:0]   edge_sign_i,
  output logic [7:0]   edge_sign_q,
  output logic [47:0]  vref_code,

  // Compensation thermometer, DC0..DC8 a pair
  output logic [35:0]  dc_lines,

  // Register bus
  input  logic [7:0]   bus_address,
  input  logic [15:0]  bus_write_data,
  input  logic         bus_write,
  input  logic         bus_read,
  output logic [15:0]  bus_read_data
);
  // Lane 0 first
  localparam logic [55:0] SEEDS = {7'h0E, 7'h5C, 7'h29, 7'h66, 7'h12, 7'h4B, 7'h35, 7'h7F};

  // Resets
  logic       core_reset, tx_reset;
  logic [7:0] rx_reset;

  reset_sync core_sync (.clk, .reset_in(reset), .reset_out(core_reset));
  reset_sync tx_sync (.clk(clk250), .reset_in(reset), .reset_out(tx_reset));

  // Transmit words, lane 0 at [15:0]
  logic [127:0]      tx_words;
  logic              tx_advance;

  tx_serializer_16to8 #(.LANES(8)) serializer (
    .clk, .reset(core_reset), .clk250, .reset250(tx_reset), .words(tx_words),
    .advance(tx_advance), .data(tx_data)
  );

  // Lane signals
  logic [7:0]        running, valid, slipped, locked, position_done, position_found, stepping;
  logic [6:0]        last_bits [8];
  logic [5:0]        code [8];
  logic [4:0]        errors [8];
  logic [15:0]       error_count [8];
  logic [15:0]       word [8];
  logic [15:0]       late [8];

  // Pair signals
  logic [3:0]        recentre, loop_enable, loop_restart, freeze, position_start, clear_errors;
  logic [3:0]        timed_out, align_failed;
  logic [1:0]        loop_kick [4];
  logic signed [6:0] offset [4];
  logic [4:0]        delay_a [4];
  logic [4:0]        delay_b [4];
  logic [5:0]        vref [4];
  logic [2:0]        state [4];
  logic [2:0]        timed_out_state [4];
  logic [3:0]        dc [4];
  logic [3:0]        vote_dc [4];
  logic [7:0]        search_rounds [4];
  logic [15:0]       verify_errors [4];
  logic signed [6:0] point_offset [4];
  logic [5:0]        point_vref [4];
  logic [7:0]        point_errors [4];
  logic [15:0]       point_count [4];
  logic [6:0]        eye_width [4];
  logic [6:0]        eye_height [4];
  logic [3:0]        restart;
  logic [3:0]        clear_requested;
  logic [3:0]        scan_request;
  logic [5:0]        scan_half_span [4];
  logic [5:0]        scan_vref_low [4];
  logic [5:0]        scan_vref_high [4];

  // Shared vote
  logic [63:0]       delayed_data, delayed_late, plain_data, plain_late;
  logic [3:0]        delayed_previous, plain_previous, vote_request, vote_grant, vote_clear;
  logic [3:0]        vote_count, vote_weigh, vote_keep, vote_below;
  logic              weighed, odd_leads, previous_closer;

  code_vote #(.SEARCH_CYCLES(SEARCH_CYCLES), .PAIRS(4)) vote (
    .clk, .reset(core_reset), .delayed_data, .delayed_late, .delayed_previous, .plain_data,
    .plain_late, .plain_previous, .request(vote_request), .grant(vote_grant), .clear(vote_clear),
    .count(vote_count), .weigh(vote_weigh), .keep_size(vote_keep), .below(vote_below),
    .weighed, .odd_leads, .previous_closer
  );

  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    localparam int PAIR = lane / 2;

    logic clear;

    assign clear = clear_errors[PAIR] || clear_requested[PAIR];

    reset_sync rx_sync (.clk(rx_clk[lane]), .reset_in(reset), .reset_out(rx_reset[lane]));

    lane_logic #(.SEED(SEEDS[7*lane +: 7]), .LOCK_REVERSALS(LOCK_REVERSALS)) lane_unit (
      .clk, .reset(core_reset), .rx_clk(rx_clk[lane]), .rx_reset(rx_reset[lane]),
      .tx_advance, .tx_word(tx_words[16*lane +: 16]),
      .rx_data(rx_data[8*lane +: 8]), .rx_edge(rx_edge[8*lane +: 8]),
      .recentre(recentre[PAIR]), .loop_enable(loop_enable[PAIR]),
      .loop_restart(loop_restart[PAIR]), .loop_kick(loop_kick[PAIR][lane % 2]),
      .freeze(freeze[PAIR]), .offset(offset[PAIR]),
      .position_start(position_start[PAIR]), .clear_errors(clear),
      .running(running[lane]), .valid(valid[lane]), .slipped(slipped[lane]),
      .locked(locked[lane]), .code(code[lane]), .errors(errors[lane]),
      .error_count(error_count[lane]),
      .position_done(position_done[lane]), .position_found(position_found[lane]),
      .stepping(stepping[lane]),
      .word(word[lane]), .late(late[lane]), .last_bits(last_bits[lane]),
      .data_units(data_units[16*lane +: 16]), .data_sign_i(data_sign_i[lane]),
      .data_sign_q(data_sign_q[lane]),
      .edge_units(edge_units[16*lane +: 16]), .edge_sign_i(edge_sign_i[lane]),
      .edge_sign_q(edge_sign_q[lane])
    );

    assign vref_code[6*lane +: 6] = vref[PAIR];
  end

  for (genvar pair = 0; pair < 4; pair++) begin : pairs
    localparam int A = 2 * pair;
    localparam int B = 2 * pair + 1;

    pair_control #(
      .SEARCH_SETTLE(SEARCH_SETTLE), .SEARCH_CYCLES(SEARCH_CYCLES), .VERIFY_CYCLES(VERIFY_CYCLES),
      .VREF_START(VREF_START), .SCAN_HALF_SPAN(SCAN_HALF_SPAN), .SCAN_VREF_ROWS(SCAN_VREF_ROWS),
      .VREF_LOW(VREF_LOW), .VREF_HIGH(VREF_HIGH), .SCAN_SETTLE(SCAN_SETTLE), .SCAN_DWELL(SCAN_DWELL),
      .TIMEOUT_CLOCKS(TIMEOUT_CLOCKS), .TIMEOUT_LOCK(TIMEOUT_LOCK),
      .TIMEOUT_SEARCH(TIMEOUT_SEARCH), .TIMEOUT_VREF(TIMEOUT_VREF),
      .TIMEOUT_VERIFY(TIMEOUT_VERIFY)
    ) pair_unit (
      .clk, .reset(core_reset), .restart(restart[pair]),
      .running_a(running[A]), .running_b(running[B]), .valid_a(valid[A]), .valid_b(valid[B]),
      .locked_a(locked[A]), .locked_b(locked[B]), .errors_a(errors[A]), .errors_b(errors[B]),
      .position_done_a(position_done[A]), .position_done_b(position_done[B]),
      .position_found_a(position_found[A]), .position_found_b(position_found[B]),
      .stepping_a(stepping[A]), .stepping_b(stepping[B]),
      .word_a(word[A]), .late_a(late[A]), .last_bits_a(last_bits[A]),
      .word_b(word[B]), .late_b(late[B]), .last_bits_b(last_bits[B]),
      .delayed_data(delayed_data[16*pair +: 16]), .delayed_late(delayed_late[16*pair +: 16]),
      .delayed_previous(delayed_previous[pair]), .plain_data(plain_data[16*pair +: 16]),
      .plain_late(plain_late[16*pair +: 16]), .plain_previous(plain_previous[pair]),
      .vote_request(vote_request[pair]), .vote_grant(vote_grant[pair]),
      .vote_clear(vote_clear[pair]), .vote_count(vote_count[pair]), .vote_weigh(vote_weigh[pair]),
      .vote_keep(vote_keep[pair]), .vote_below(vote_below[pair]), .weighed, .odd_leads,
      .previous_closer,
      .recentre(recentre[pair]), .loop_enable(loop_enable[pair]),
      .loop_restart(loop_restart[pair]), .loop_kick(loop_kick[pair]),
      .freeze(freeze[pair]), .offset(offset[pair]),
      .delay_a(delay_a[pair]), .delay_b(delay_b[pair]), .position_start(position_start[pair]),
      .clear_errors(clear_errors[pair]), .vref(vref[pair]), .dc_lines(dc_lines[9*pair +: 9]),
      .scan_request(scan_request[pair]), .scan_half_span(scan_half_span[pair]),
      .scan_vref_low(scan_vref_low[pair]), .scan_vref_high(scan_vref_high[pair]),
      .state(state[pair]), .dc(dc[pair]), .vote_dc(vote_dc[pair]),
      .timed_out(timed_out[pair]), .timed_out_state(timed_out_state[pair]),
      .align_failed(align_failed[pair]), .search_rounds(search_rounds[pair]),
      .verify_errors(verify_errors[pair]),
      .point_offset(point_offset[pair]), .point_vref(point_vref[pair]),
      .point_errors(point_errors[pair]), .point_count(point_count[pair]),
      .eye_width(eye_width[pair]), .eye_height(eye_height[pair])
    );
  end

  // Register bus
  logic [1:0] bus_pair;
  logic [3:0] bus_register;

  assign bus_pair     = bus_address[5:4];
  assign bus_register = bus_address[3:0];

  always_ff @(posedge clk or posedge core_reset)
    if (core_reset) begin
      restart         <= '0;
      clear_requested <= '0;
      scan_request    <= '0;
      for (int p = 0; p < 4; p++) begin
        scan_half_span[p] <= 6'(SCAN_HALF_SPAN);
        scan_vref_low[p]  <= 6'(VREF_LOW);
        scan_vref_high[p] <= 6'(VREF_HIGH);
      end
    end else begin
      restart         <= '0;
      clear_requested <= '0;
      scan_request    <= '0;
      if (bus_write && bus_address[7:6] == 2'b00)
        case (bus_register)
          4'hD: begin
            scan_vref_low[bus_pair]  <= bus_write_data[5:0];
            scan_vref_high[bus_pair] <= bus_write_data[13:8];
          end
          4'hE: scan_half_span[bus_pair] <= bus_write_data[5:0];
          4'hF: begin
            restart[bus_pair]         <= bus_write_data[0];
            clear_requested[bus_pair] <= bus_write_data[1];
            scan_request[bus_pair]    <= bus_write_data[2];
          end
          default: ;
        endcase
    end

  // Read data of every register at its address, picked by a tree of two-way muxes
  logic [15:0] registers [64];

  for (genvar pair = 0; pair < 4; pair++) begin : read_words
    localparam int A = 2 * pair;
    localparam int B = 2 * pair + 1;
    localparam int BASE = 16 * pair;

    assign registers[BASE + 4'h0] = {2'b0, dc[pair], 1'b0, timed_out_state[pair], align_failed[pair],
                                     timed_out[pair], 1'b0, state[pair]};
    assign registers[BASE + 4'h1] = {vote_dc[pair], 6'b0, vref[pair]};
    assign registers[BASE + 4'h2] = {4'b0, code[B], code[A]};
    assign registers[BASE + 4'h3] = error_count[A];
    assign registers[BASE + 4'h4] = error_count[B];
    assign registers[BASE + 4'h5] = {6'b0, delay_b[pair], delay_a[pair]};
    assign registers[BASE + 4'h6] = {8'b0, search_rounds[pair]};
    assign registers[BASE + 4'h7] = verify_errors[pair];
    assign registers[BASE + 4'h8] = {1'b0, eye_height[pair], 1'b0, eye_width[pair]};
    assign registers[BASE + 4'h9] = {point_count[pair][2:0], point_offset[pair], point_vref[pair]};
    assign registers[BASE + 4'hA] = {point_count[pair][7:0], point_errors[pair]};
    assign registers[BASE + 4'hB] = point_count[pair];
    assign registers[BASE + 4'hC] = {running[A +: 2], valid[A +: 2], slipped[A +: 2], locked[A +: 2],
                                     8'b0};
    assign registers[BASE + 4'hD] = {2'b0, scan_vref_high[pair], 2'b0, scan_vref_low[pair]};
    assign registers[BASE + 4'hE] = {10'b0, scan_half_span[pair]};
    assign registers[BASE + 4'hF] = '0;
  end

  // Level k holds 64 >> k words, each chosen by address bit k - 1
  logic [15:0] picked [127];

  for (genvar index = 0; index < 64; index++) begin : leaves
    assign picked[index] = registers[index];
  end

  for (genvar level = 1; level <= 6; level++) begin : tree
    localparam int FROM = 128 - (128 >> (level - 1));
    localparam int TO = 128 - (128 >> level);
    for (genvar index = 0; index < (64 >> level); index++) begin : node
      assign picked[TO + index] = bus_address[level - 1] ? picked[FROM + 2*index + 1]
                                                         : picked[FROM + 2*index];
    end
  end

  always_ff @(posedge clk or posedge core_reset)
    if (core_reset) begin
      bus_read_data <= '0;
    end else if (bus_read) begin
      if (bus_address[7:6] == 2'b00) bus_read_data <= picked[126];
      else if (bus_address == 8'hFF) bus_read_data <= 16'h0D1C;
      else bus_read_data <= '0;
    end
endmodule
