// Bring-up sequencer and compensation-code search of one pair, each state under its own
// time-out, which sets a flag, records the state and parks the pair.
// After lock, VREF_CENTER scans the centre column over the Vref range and moves Vref to the
// middle of its clean run. The search then counts early and late votes of even-mode and
// odd-mode transitions apart and steps the compensation code while the odd cluster leads. At
// the sign change the vote takes the code below or the code reached, whichever has the
// smaller imbalance, and the margin scan judges the vote's code and its two neighbours at
// the centred Vref (widest eye wins, the vote's code on a tie). A second VREF_CENTER pass
// centres Vref on the chosen code. In READY the host can start a margin scan of its own.
// The vote is shared with the other pairs and taken in turn. Interpolator and thermometer
// codes move by at most one step a clock, and Vref by one step every two clocks.
module pair_control #(
  parameter int SEARCH_SETTLE = 64,
  parameter int SEARCH_CYCLES = 64,
  parameter int VERIFY_CYCLES = 256,
  parameter int VREF_START = 32,
  parameter int SCAN_HALF_SPAN = 20,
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
  input  logic              stepping_a,
  input  logic              stepping_b,
  input  logic [15:0]       word_a,
  input  logic [15:0]       late_a,
  input  logic [6:0]        last_bits_a,
  input  logic [15:0]       word_b,
  input  logic [15:0]       late_b,
  input  logic [6:0]        last_bits_b,

  // Shared code vote
  output logic [15:0]       delayed_data,
  output logic [15:0]       delayed_late,
  output logic              delayed_previous,
  output logic [15:0]       plain_data,
  output logic [15:0]       plain_late,
  output logic              plain_previous,
  output logic              vote_request,
  input  logic              vote_grant,
  output logic              vote_clear,
  output logic              vote_count,
  output logic              vote_weigh,
  output logic              vote_keep,
  output logic              vote_below,
  input  logic              weighed,
  input  logic              odd_leads,
  input  logic              previous_closer,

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
                         STEP_WEIGH = 4'd10, STEP_QUEUE = 4'd11;

  function automatic int larger(input int first, input int second);
    return first > second ? first : second;
  endfunction

  // Counters sized to the longest count they hold
  localparam int TIMER_BITS = $clog2(larger(larger(LOCK_WAIT, SEARCH_SETTLE),
                                            larger(larger(SEARCH_CYCLES, VERIFY_CYCLES), 16)) + 1);
  localparam int LONGEST_TIMEOUT = larger(larger(larger(TIMEOUT_CLOCKS, TIMEOUT_LOCK),
                                                 larger(TIMEOUT_SEARCH, TIMEOUT_VREF)),
                                          TIMEOUT_VERIFY);
  localparam int STATE_TIME_BITS = $clog2(LONGEST_TIMEOUT + 1);
  localparam int VERIFY_BITS = $clog2(32 * VERIFY_CYCLES + 1);

  logic [3:0]                 step;
  logic [TIMER_BITS-1:0]      timer;
  logic [STATE_TIME_BITS-1:0] time_left;
  logic [STATE_TIME_BITS-1:0] state_limit;
  logic [VERIFY_BITS-1:0]     verify_count;

  assign verify_errors = 16'(verify_count);

  // Aligned words. The votes do not depend on which lane is which, so the search takes the
  // delayed and the plain window as they come; data_a and data_b name the aligned words.
  logic [15:0] data_a, data_b;
  logic        delay_on_a;
  logic [4:0]  delay;

  pair_window window (
    .clk, .reset, .delay, .delay_on_a, .valid_a, .valid_b, .word_a, .word_b, .late_a, .late_b,
    .last_bits_a, .last_bits_b, .delayed_data, .delayed_late, .delayed_previous, .plain_data,
    .plain_late, .plain_previous
  );

  assign data_a  = delay_on_a ? delayed_data : plain_data;
  assign data_b  = delay_on_a ? plain_data : delayed_data;
  assign delay_a = delay_on_a ? delay : '0;
  assign delay_b = delay_on_a ? '0 : delay;

  // The vote is held from the grant to the decision, and a restart or time-out lets it go
  logic searching;

  assign searching    = state == CODE_SEARCH;
  assign vote_request = searching && (step == STEP_QUEUE || step == STEP_COUNT
                                      || step == STEP_WEIGH || step == STEP_DECIDE);
  assign vote_clear   = searching && step == STEP_QUEUE && vote_grant;
  assign vote_count   = searching && step == STEP_COUNT && valid_a && valid_b;
  assign vote_weigh   = searching && step == STEP_WEIGH;
  assign vote_below   = dc != 0;

  // Margin scan and alignment; a restart stops both as a time-out does
  logic       scan_start, scan_busy, scan_done, scan_counting, align_start, align_busy, align_done;
  logic       align_fail, abort, stop;
  logic [5:0] vref_locked, vref_target, height_middle;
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

  // The scan drives Vref, and between scans walks it to the locked code, so that a restart, an
  // abort or the end of a scan never jumps the DAC
  margin_scan #(.SETTLE(SCAN_SETTLE), .DWELL(SCAN_DWELL), .VREF_START(VREF_START)) scan (
    .clk, .reset, .start(scan_start), .abort(stop), .half_span, .vref_low(rows_low),
    .vref_high(rows_high), .vref_reference(vref_locked),
    .errors_a, .errors_b, .busy(scan_busy), .done(scan_done), .counting(scan_counting),
    .freeze, .offset, .vref, .point_offset, .point_vref, .point_errors, .point_count,
    .width(scan_width), .height(scan_height), .height_middle
  );

  // The scan holds its height until it starts again
  assign vref_target = (scan_height != 0) ? height_middle : vref_locked;

  pair_align #(.MAX_DELAY(MAX_DELAY)) align (
    .clk, .reset, .start(align_start), .abort(stop), .errors_a, .errors_b, .valid_a, .valid_b,
    .done_a(position_done_a), .done_b(position_done_b),
    .found_a(position_found_a), .found_b(position_found_b),
    .stepping_a, .stepping_b, .recentre(recentre), .position_start,
    .busy(align_busy), .done(align_done), .failed(align_fail), .delay, .delay_on_a
  );

  // Candidates after the vote: its code, then the one below, then the one above
  logic [1:0]  candidate;
  logic [3:0]  candidate_dc;
  logic [3:0]  best_dc;
  logic [6:0]  best_width;
  logic        searched;

  always_comb
    case (candidate)
      2'd0:    candidate_dc = vote_dc;
      2'd1:    candidate_dc = (vote_dc == 0) ? 4'd1 : vote_dc - 1'b1;
      default: candidate_dc = (vote_dc == 0 || vote_dc == 4'd9) ? vote_dc : vote_dc + 1'b1;
    endcase

  always_comb
    case (state)
      CLOCKS:      state_limit = STATE_TIME_BITS'(TIMEOUT_CLOCKS - 1);
      CDR_LOCK:    state_limit = STATE_TIME_BITS'(TIMEOUT_LOCK - 1);
      CODE_SEARCH: state_limit = STATE_TIME_BITS'(TIMEOUT_SEARCH - 1);
      VREF_CENTER: state_limit = STATE_TIME_BITS'(TIMEOUT_VREF - 1);
      VERIFY:      state_limit = STATE_TIME_BITS'(TIMEOUT_VERIFY - 1);
      default:     state_limit = '1;
    endcase

  // A state's time counts down from its limit, starting on the clock after the state is
  // entered, and no time-out can fall on that clock. The count stops at 0. state_limit is
  // one less than the time-out, because the count starts a clock late.
  logic entered;

  always_ff @(posedge clk or posedge reset)
    if (reset) time_left <= STATE_TIME_BITS'(TIMEOUT_CLOCKS);
    else if (entered) time_left <= state_limit;
    else if (time_left != 0) time_left <= time_left - 1'b1;

  assign abort = !entered && time_left == 0 && state != READY && state != TIMED_OUT
               && state != MARGIN_SCAN;

  // The size of the imbalance is kept for the code below as the search steps up
  assign vote_keep = !restart && !abort && state == CODE_SEARCH && step == STEP_DECIDE
                   && odd_leads && dc != 4'd9;

  // Thermometer lines, each from its own flop, one line a clock towards the code
  logic [8:0] dc_wanted;

  for (genvar line = 0; line < 9; line++) begin : thermometer
    assign dc_wanted[line] = 4'(line) < dc;
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) dc_lines <= '0;
    else if ((dc_wanted & ~dc_lines) != 0) dc_lines <= {dc_lines[7:0], 1'b1};
    else if ((dc_lines & ~dc_wanted) != 0) dc_lines <= {1'b0, dc_lines[8:1]};

  // Sequencer
  task automatic enter(input logic [2:0] next);
    state   <= next;
    step    <= STEP_ENTER;
    entered <= 1'b1;
  endtask

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state           <= CLOCKS;
      step            <= STEP_ENTER;
      timer           <= '0;
      entered         <= 1'b0;
      dc              <= '0;
      vote_dc         <= '0;
      timed_out       <= 1'b0;
      timed_out_state <= '0;
      align_failed    <= 1'b0;
      search_rounds   <= '0;
      verify_count    <= '0;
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
      searched        <= 1'b0;
      eye_width       <= '0;
      eye_height      <= '0;
    end else begin
      scan_start   <= 1'b0;
      align_start  <= 1'b0;
      loop_restart <= 1'b0;
      loop_kick    <= '0;
      clear_errors <= 1'b0;
      entered      <= 1'b0;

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
                timer       <= TIMER_BITS'(16);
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
              timer <= TIMER_BITS'(LOCK_WAIT);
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
              timer <= TIMER_BITS'(SEARCH_SETTLE);
            end
            STEP_WAIT:
              if (timer == 0) step <= STEP_QUEUE;
              else timer <= timer - 1'b1;
            STEP_QUEUE:
              if (vote_grant) begin
                step  <= STEP_COUNT;
                timer <= TIMER_BITS'(SEARCH_CYCLES - 1);
              end
            STEP_COUNT:
              if (timer == 0) step <= STEP_WEIGH;
              else if (valid_a && valid_b) timer <= timer - 1'b1;
            STEP_WEIGH:
              if (weighed) step <= STEP_DECIDE;
            STEP_DECIDE:
              if (odd_leads && dc == 4'd9) begin
                // No balance within the range: start again from code 0 until the time-out
                dc            <= '0;
                search_rounds <= search_rounds + 1'b1;
                step          <= STEP_ENTER;
              end else if (odd_leads) begin
                dc   <= dc + 1'b1;
                step <= STEP_ENTER;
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
              timer <= TIMER_BITS'(SEARCH_SETTLE);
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
              // Either end of a clean run is a random event at the eye's edge, so a scan's
              // width scatters by an offset. A neighbour must be wider by two offsets to
              // displace the vote's code.
              if (candidate == 0 || scan_width > best_width + 7'd1) begin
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
              timer <= TIMER_BITS'(SEARCH_SETTLE);
              step  <= STEP_SCAN;
            end
            STEP_SCAN:
              if (timer != 0) begin
                timer <= timer - 1'b1;
                if (timer == 1) scan_start <= 1'b1;
              end else if (scan_done) begin
                eye_width  <= best_width;
                eye_height <= scan_height;
                step       <= STEP_VREF_MOVE;
              end
            // The reference moves at once, and the scan walks Vref after it at its own pace
            STEP_VREF_MOVE: begin
              vref_locked <= vref_target;
              if (vref == vref_target) begin
                align_start <= 1'b1;
                step        <= STEP_ALIGN;
              end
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
              clear_errors <= 1'b1;
              verify_count <= '0;
              timer        <= TIMER_BITS'(VERIFY_CYCLES - 1);
              step         <= STEP_COUNT;
            end
            STEP_COUNT: begin
              if (valid_a && valid_b)
                verify_count <= verify_count + VERIFY_BITS'(errors_a) + VERIFY_BITS'(errors_b);
              if (timer == 0) step <= STEP_DECIDE;
              else timer <= timer - 1'b1;
            end
            STEP_DECIDE:
              if (verify_count == 0) enter(READY);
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
