// Bring-up sequencer and compensation-code search of one pair, each state under its own
// time-out, which sets a flag, records the state and parks the pair.
// After lock, VREF_CENTER scans the centre column over the Vref range and moves Vref to the
// middle of its clean run. The search then counts early and late votes of even-mode and
// odd-mode transitions apart and steps the compensation code while the odd cluster leads. At
// the sign change the vote takes the code below or the code reached, whichever has the
// smaller imbalance, and the margin scan judges the vote's code and its two neighbours at
// the centred Vref (widest eye wins, the vote's code on a tie). A second VREF_CENTER pass
// centres Vref on the chosen code. In READY the host can start a margin scan of its own.
// Interpolator, Vref and thermometer codes all move by at most one step a clock.
module pair_control #(
  parameter int SEARCH_SETTLE = 64,
  parameter int SEARCH_CYCLES = 64,
  parameter int VERIFY_CYCLES = 256,
  parameter int VREF_START = 32,
  parameter int SCAN_HALF_SPAN = 16,
  parameter int SCAN_VREF_ROWS = 1,
  parameter int VREF_LOW = 0,
  parameter int VREF_HIGH = 63,
  parameter int SCAN_SETTLE = 20,
  parameter int SCAN_DWELL = 8,
  parameter int MAX_DELAY = 31,
  parameter int LOCK_WAIT = 512,
  parameter int TIMEOUT_CLOCKS = 1024,
  parameter int TIMEOUT_LOCK = 8192,
  parameter int TIMEOUT_SEARCH = 32768,
  parameter int TIMEOUT_VREF = 8192,
  parameter int TIMEOUT_VERIFY = 4096
) (
  input  logic              clk,
  input  logic              reset,
  input  logic              restart,

  // Lanes A and B
  input  logic              running_a,
  input  logic              running_b,
  input  logic              valid_a,
  input  logic              valid_b,
  input  logic              locked_a,
  input  logic              locked_b,
  input  logic [4:0]        errors_a,
  input  logic [4:0]        errors_b,
  input  logic              position_done_a,
  input  logic              position_done_b,
  input  logic              position_found_a,
  input  logic              position_found_b,
  input  logic [6:0]        position_a,
  input  logic [6:0]        position_b,
  input  logic [15:0]       data_a,
  input  logic [15:0]       edge_a,
  input  logic              previous_data_a,
  input  logic              previous_edge_a,
  input  logic [15:0]       data_b,
  input  logic [15:0]       edge_b,
  input  logic              previous_data_b,
  input  logic              previous_edge_b,

  output logic              recentre,
  output logic              loop_enable,
  output logic              loop_restart,
  output logic [1:0]        loop_kick,
  output logic              freeze,
  output logic signed [6:0] offset,
  output logic [4:0]        delay_a,
  output logic [4:0]        delay_b,
  output logic              position_start,
  output logic              clear_errors,
  output logic [5:0]        vref,
  output logic [8:0]        dc_lines,

  // Host scan, taken in READY
  input  logic              scan_request,
  input  logic [5:0]        scan_half_span,
  input  logic [5:0]        scan_vref_low,
  input  logic [5:0]        scan_vref_high,

  // Status
  output logic [2:0]        state,
  output logic [3:0]        dc,
  output logic [3:0]        vote_dc,
  output logic              timed_out,
  output logic [2:0]        timed_out_state,
  output logic              align_failed,
  output logic [7:0]        search_rounds,
  output logic [15:0]       verify_errors,
  output logic signed [6:0] point_offset,
  output logic [5:0]        point_vref,
  output logic [7:0]        point_errors,
  output logic [15:0]       point_count,
  output logic [6:0]        eye_width,
  output logic [6:0]        eye_height
);
  localparam logic [2:0] CLOCKS = 3'd0, CDR_LOCK = 3'd1, CODE_SEARCH = 3'd2, VREF_CENTER = 3'd3,
                         VERIFY = 3'd4, READY = 3'd5, TIMED_OUT = 3'd6, MARGIN_SCAN = 3'd7;

  localparam logic [3:0] STEP_ENTER = 4'd0, STEP_WAIT = 4'd1, STEP_COUNT = 4'd2, STEP_DECIDE = 4'd3,
                         STEP_SCAN_SET = 4'd4, STEP_SCAN = 4'd5, STEP_SCAN_ALIGN = 4'd6,
                         STEP_JUDGE = 4'd7, STEP_VREF_MOVE = 4'd8, STEP_ALIGN = 4'd9,
                         STEP_WEIGH = 4'd10;

  logic [3:0]  step;
  logic [15:0] timer;
  logic [23:0] state_time;
  logic [23:0] state_limit;

  // Mode-resolved votes over both victims
  logic [15:0] early_a, late_a, early_b, late_b;

  phase_detector detector_a (
    .data(data_a), .edge_samples(edge_a), .previous_data(previous_data_a),
    .previous_edge(previous_edge_a), .early(early_a), .late(late_a)
  );

  phase_detector detector_b (
    .data(data_b), .edge_samples(edge_b), .previous_data(previous_data_b),
    .previous_edge(previous_edge_b), .early(early_b), .late(late_b)
  );

  logic [15:0] moves_a, moves_b, even, odd;
  logic [5:0]  early_even_now, late_even_now, early_odd_now, late_odd_now;

  assign moves_a = {data_a[14:0], previous_data_a} ^ data_a;
  assign moves_b = {data_b[14:0], previous_data_b} ^ data_b;
  assign even    = moves_a & moves_b & ~(data_a ^ data_b);
  assign odd     = moves_a & moves_b & (data_a ^ data_b);

  assign early_even_now = 6'($countones(even & early_a)) + 6'($countones(even & early_b));
  assign late_even_now  = 6'($countones(even & late_a)) + 6'($countones(even & late_b));
  assign early_odd_now  = 6'($countones(odd & early_a)) + 6'($countones(odd & early_b));
  assign late_odd_now   = 6'($countones(odd & late_a)) + 6'($countones(odd & late_b));

  logic        counting;
  logic [11:0] early_even, late_even, early_odd, late_odd;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      early_even <= '0;
      late_even  <= '0;
      early_odd  <= '0;
      late_odd   <= '0;
    end else if (step == STEP_WAIT && state == CODE_SEARCH) begin
      early_even <= '0;
      late_even  <= '0;
      early_odd  <= '0;
      late_odd   <= '0;
    end else if (counting) begin
      early_even <= early_even + 12'(early_even_now);
      late_even  <= late_even + 12'(late_even_now);
      early_odd  <= early_odd + 12'(early_odd_now);
      late_odd   <= late_odd + 12'(late_odd_now);
    end

  assign counting = state == CODE_SEARCH && step == STEP_COUNT && valid_a && valid_b;

  // The odd cluster leads while its late share exceeds the even cluster's:
  // (late_odd - early_odd) / votes_odd > (late_even - early_even) / votes_even
  logic signed [12:0] odd_lead, even_lead;
  logic signed [26:0] odd_side, even_side, odd_weight, even_weight;
  logic               odd_leads;

  assign odd_lead  = 13'(late_odd) - 13'(early_odd);
  assign even_lead = 13'(late_even) - 13'(early_even);
  assign odd_side  = 27'(odd_lead) * 27'(signed'({1'b0, 13'(early_even) + 13'(late_even)}));
  assign even_side = 27'(even_lead) * 27'(signed'({1'b0, 13'(early_odd) + 13'(late_odd)}));

  // The products get a clock of their own (STEP_WEIGH), so the multipliers are off the
  // decision's path
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      odd_weight  <= '0;
      even_weight <= '0;
    end else begin
      odd_weight  <= odd_side;
      even_weight <= even_side;
    end

  assign odd_leads = odd_weight > even_weight;

  // Signed imbalance of the code just counted, and of the one before it in this round.
  // Both are counted over the same SEARCH_CYCLES words, and the two lanes' PRBS streams
  // repeat every 127 bits, so their vote totals differ by the transitions of a few bits at
  // most (about 3 % at 32 words). The raw products are therefore compared without dividing
  // by the totals, which only matters when the balance lies within a few percent of a code
  // step from the midpoint, where either code is as good.
  logic signed [27:0] imbalance, previous_imbalance;
  logic        [27:0] imbalance_size, previous_size;
  logic               previous_closer;

  assign imbalance       = 28'(odd_weight) - 28'(even_weight);
  assign imbalance_size  = imbalance[27] ? 28'(-imbalance) : 28'(imbalance);
  assign previous_size   = previous_imbalance[27] ? 28'(-previous_imbalance) : 28'(previous_imbalance);
  assign previous_closer = dc != 0 && previous_size < imbalance_size;

  // Margin scan and alignment; a restart stops both as a time-out does
  logic       scan_start, scan_busy, scan_done, scan_counting, align_start, align_busy, align_done;
  logic       align_fail, abort, stop;
  logic [5:0] vref_locked, scan_vref, height_low, height_high;
  logic [6:0] scan_width, scan_height;

  assign stop = abort || restart;

  // Code candidates get the shmoo around the Vref in use, VREF_CENTER the centre column over
  // the whole Vref range, and the host its own registers
  logic [5:0] half_span, rows_low, rows_high, candidate_low, candidate_high;
  logic [6:0] rows_below, rows_above;

  assign rows_below     = 7'(vref_locked) - 7'(SCAN_VREF_ROWS);
  assign rows_above     = 7'(vref_locked) + 7'(SCAN_VREF_ROWS);
  assign candidate_low  = ($signed(rows_below) < $signed(7'(VREF_LOW))) ? 6'(VREF_LOW) : rows_below[5:0];
  assign candidate_high = (rows_above > 7'(VREF_HIGH)) ? 6'(VREF_HIGH) : rows_above[5:0];

  always_comb
    case (state)
      VREF_CENTER: begin
        half_span = '0;
        rows_low  = 6'(VREF_LOW);
        rows_high = 6'(VREF_HIGH);
      end
      MARGIN_SCAN: begin
        half_span = scan_half_span;
        rows_low  = scan_vref_low;
        rows_high = scan_vref_high;
      end
      default: begin
        half_span = 6'(SCAN_HALF_SPAN);
        rows_low  = candidate_low;
        rows_high = candidate_high;
      end
    endcase

  margin_scan #(.SETTLE(SCAN_SETTLE), .DWELL(SCAN_DWELL)) scan (
    .clk, .reset, .start(scan_start), .abort(stop), .half_span, .vref_low(rows_low),
    .vref_high(rows_high), .vref_reference(vref_locked),
    .errors_a, .errors_b, .busy(scan_busy), .done(scan_done), .counting(scan_counting),
    .freeze, .offset, .vref(scan_vref), .point_offset, .point_vref, .point_errors, .point_count,
    .width(scan_width), .height(scan_height), .height_low, .height_high
  );

  // Vref follows the scan or the locked code one step a clock, so that a restart, an abort
  // or the end of a scan never jumps the DAC
  logic [5:0] vref_goal;

  assign vref_goal = scan_busy ? scan_vref : vref_locked;

  always_ff @(posedge clk or posedge reset)
    if (reset) vref <= 6'(VREF_START);
    else if (vref < vref_goal) vref <= vref + 1'b1;
    else if (vref > vref_goal) vref <= vref - 1'b1;

  pair_align #(.MAX_DELAY(MAX_DELAY)) align (
    .clk, .reset, .start(align_start), .abort(stop), .errors_a, .errors_b, .valid_a, .valid_b,
    .done_a(position_done_a), .done_b(position_done_b),
    .found_a(position_found_a), .found_b(position_found_b),
    .position_a, .position_b, .recentre(recentre), .position_start,
    .busy(align_busy), .done(align_done), .failed(align_fail), .delay_a, .delay_b
  );

  // Candidates after the vote: its code, then the one below, then the one above
  logic [1:0]  candidate;
  logic [3:0]  candidate_dc;
  logic [3:0]  best_dc;
  logic [6:0]  best_width;
  logic [5:0]  vref_target;
  logic        searched;

  always_comb
    case (candidate)
      2'd0:    candidate_dc = vote_dc;
      2'd1:    candidate_dc = (vote_dc == 0) ? 4'd1 : vote_dc - 1'b1;
      default: candidate_dc = (vote_dc == 0 || vote_dc == 4'd9) ? vote_dc : vote_dc + 1'b1;
    endcase

  always_comb
    case (state)
      CLOCKS:      state_limit = 24'(TIMEOUT_CLOCKS);
      CDR_LOCK:    state_limit = 24'(TIMEOUT_LOCK);
      CODE_SEARCH: state_limit = 24'(TIMEOUT_SEARCH);
      VREF_CENTER: state_limit = 24'(TIMEOUT_VREF);
      VERIFY:      state_limit = 24'(TIMEOUT_VERIFY);
      default:     state_limit = '1;
    endcase

  assign abort = state_time >= state_limit && state != READY && state != TIMED_OUT
               && state != MARGIN_SCAN;

  // Thermometer lines, each from its own flop, one line a clock towards the code
  logic [3:0] dc_applied;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      dc_applied <= '0;
      dc_lines   <= '0;
    end else if (dc_applied < dc) begin
      dc_applied           <= dc_applied + 1'b1;
      dc_lines[dc_applied] <= 1'b1;
    end else if (dc_applied > dc) begin
      dc_applied                  <= dc_applied - 1'b1;
      dc_lines[dc_applied - 1'b1] <= 1'b0;
    end

  // Sequencer
  task automatic enter(input logic [2:0] next);
    state      <= next;
    step       <= STEP_ENTER;
    state_time <= '0;
  endtask

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state           <= CLOCKS;
      step            <= STEP_ENTER;
      timer           <= '0;
      state_time      <= '0;
      dc              <= '0;
      vote_dc         <= '0;
      previous_imbalance <= '0;
      timed_out       <= 1'b0;
      timed_out_state <= '0;
      align_failed    <= 1'b0;
      search_rounds   <= '0;
      verify_errors   <= '0;
      loop_enable     <= 1'b0;
      loop_restart    <= 1'b0;
      loop_kick       <= '0;
      clear_errors    <= 1'b0;
      scan_start      <= 1'b0;
      align_start     <= 1'b0;
      candidate       <= '0;
      best_dc         <= '0;
      best_width      <= '0;
      vref_locked     <= 6'(VREF_START);
      vref_target     <= 6'(VREF_START);
      searched        <= 1'b0;
      eye_width       <= '0;
      eye_height      <= '0;
    end else begin
      scan_start   <= 1'b0;
      align_start  <= 1'b0;
      loop_restart <= 1'b0;
      loop_kick    <= '0;
      clear_errors <= 1'b0;
      if (state_time != '1) state_time <= state_time + 1'b1;

      if (restart) begin
        enter(CLOCKS);
        loop_enable     <= 1'b0;
        loop_restart    <= 1'b1;
        timed_out       <= 1'b0;
        timed_out_state <= '0;
        align_failed    <= 1'b0;
        search_rounds   <= '0;
        searched        <= 1'b0;
        dc              <= '0;
        vref_locked     <= 6'(VREF_START);
      end else if (abort) begin
        timed_out       <= 1'b1;
        timed_out_state <= state;
        state           <= TIMED_OUT;
        step            <= STEP_ENTER;
      end else case (state)
        CLOCKS:
          case (step)
            STEP_ENTER:
              if (running_a && running_b && !align_busy) begin
                align_start <= 1'b1;
                step        <= STEP_WAIT;
                timer       <= 16'd16;
              end
            default:
              if (timer == 0) begin
                enter(CDR_LOCK);
                loop_enable <= 1'b1;
              end else begin
                timer <= timer - 1'b1;
              end
          endcase

        // A lane that has not locked after LOCK_WAIT clocks, or a pair whose data stays
        // dirty after lock, has its loops kicked by half a UI
        CDR_LOCK:
          case (step)
            STEP_ENTER: begin
              step  <= STEP_WAIT;
              timer <= 16'(LOCK_WAIT);
            end
            STEP_WAIT:
              if (locked_a && locked_b) begin
                align_start <= 1'b1;
                step        <= STEP_ALIGN;
              end else if (timer == 0) begin
                loop_kick <= {!locked_b, !locked_a};
                step      <= STEP_ENTER;
              end else begin
                timer <= timer - 1'b1;
              end
            default:
              if (align_done) begin
                align_failed <= align_fail;
                if (align_fail) begin
                  loop_kick <= 2'b11;
                  step      <= STEP_ENTER;
                end else begin
                  enter(VREF_CENTER);
                  searched <= 1'b0;
                end
              end
          endcase

        CODE_SEARCH:
          case (step)
            STEP_ENTER: begin
              step  <= STEP_WAIT;
              timer <= 16'(SEARCH_SETTLE);
            end
            STEP_WAIT:
              if (timer == 0) begin
                step  <= STEP_COUNT;
                timer <= 16'(SEARCH_CYCLES - 1);
              end else begin
                timer <= timer - 1'b1;
              end
            STEP_COUNT:
              if (timer == 0) step <= STEP_WEIGH;
              else if (valid_a && valid_b) timer <= timer - 1'b1;
            STEP_WEIGH:
              step <= STEP_DECIDE;
            STEP_DECIDE:
              if (odd_leads && dc == 4'd9) begin
                // No balance within the range: start again from code 0 until the time-out
                dc            <= '0;
                search_rounds <= search_rounds + 1'b1;
                step          <= STEP_ENTER;
              end else if (odd_leads) begin
                dc                 <= dc + 1'b1;
                previous_imbalance <= imbalance;
                step               <= STEP_ENTER;
              end else begin
                // The sign has changed between the code below and this one. At 32 words a
                // cluster gets about 128 votes, so each share carries a noise of about 0.09
                // of full scale, while near the balance the imbalance falls by 0.17 to 0.5 a
                // code. The code with the smaller imbalance is therefore the nearer one, and
                // a noisy pick happens only with the balance near the midpoint, where either
                // code will do. A tie keeps this code.
                vote_dc   <= previous_closer ? dc - 1'b1 : dc;
                candidate <= '0;
                step      <= STEP_SCAN_SET;
              end
            STEP_SCAN_SET: begin
              dc    <= candidate_dc;
              timer <= 16'(SEARCH_SETTLE);
              step  <= STEP_SCAN;
            end
            STEP_SCAN:
              if (timer != 0) begin
                timer <= timer - 1'b1;
                if (timer == 1) scan_start <= 1'b1;
              end else if (scan_done) begin
                align_start <= 1'b1;
                step        <= STEP_SCAN_ALIGN;
              end
            STEP_SCAN_ALIGN:
              if (align_done) begin
                align_failed <= align_fail;
                if (align_fail) align_start <= 1'b1;
                else step <= STEP_JUDGE;
              end
            STEP_JUDGE: begin
              // Candidate scans cover three Vref rows only, so their height decides nothing.
              // A neighbour must be strictly wider, so a tie keeps the vote's code.
              if (candidate == 0 || scan_width > best_width) begin
                best_dc     <= dc;
                best_width  <= scan_width;
              end
              if (candidate == 2'd2) begin
                enter(VREF_CENTER);
                searched <= 1'b1;
              end else begin
                candidate <= candidate + 1'b1;
                step      <= STEP_SCAN_SET;
              end
            end
            default: step <= STEP_ENTER;
          endcase

        // Once before the search at code 0, and once on the chosen code
        VREF_CENTER:
          case (step)
            STEP_ENTER: begin
              if (searched) dc <= best_dc;
              timer <= 16'(SEARCH_SETTLE);
              step  <= STEP_SCAN;
            end
            STEP_SCAN:
              if (timer != 0) begin
                timer <= timer - 1'b1;
                if (timer == 1) scan_start <= 1'b1;
              end else if (scan_done) begin
                eye_width  <= best_width;
                eye_height <= scan_height;
                vref_target <= (scan_height != 0)
                             ? 6'((7'(height_low) + 7'(height_high)) >> 1) : vref_locked;
                step <= STEP_VREF_MOVE;
              end
            STEP_VREF_MOVE:
              if (vref_locked < vref_target) vref_locked <= vref_locked + 1'b1;
              else if (vref_locked > vref_target) vref_locked <= vref_locked - 1'b1;
              else begin
                align_start <= 1'b1;
                step        <= STEP_ALIGN;
              end
            STEP_ALIGN:
              if (align_done) begin
                align_failed <= align_fail;
                if (align_fail) align_start <= 1'b1;
                else if (searched) enter(VERIFY);
                else begin
                  enter(CODE_SEARCH);
                  dc <= '0;
                end
              end
            default: step <= STEP_ENTER;
          endcase

        VERIFY:
          case (step)
            STEP_ENTER: begin
              clear_errors  <= 1'b1;
              verify_errors <= '0;
              timer         <= 16'(VERIFY_CYCLES - 1);
              step          <= STEP_COUNT;
            end
            STEP_COUNT: begin
              if (valid_a && valid_b)
                verify_errors <= verify_errors + 16'(errors_a) + 16'(errors_b);
              if (timer == 0) step <= STEP_DECIDE;
              else timer <= timer - 1'b1;
            end
            STEP_DECIDE:
              if (verify_errors == 0) enter(READY);
              else step <= STEP_ENTER;
            default: step <= STEP_ENTER;
          endcase

        // A host scan around the trained codes; rows the wrong way round are ignored
        READY:
          if (scan_request && scan_vref_low <= scan_vref_high && !scan_busy) begin
            enter(MARGIN_SCAN);
            scan_start <= 1'b1;
          end

        MARGIN_SCAN:
          if (scan_done) begin
            eye_width  <= scan_width;
            eye_height <= scan_height;
            enter(READY);
          end

        default: ;
      endcase
    end
endmodule
