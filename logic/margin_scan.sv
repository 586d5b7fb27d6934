// Margin scan with the loop frozen: interpolator offset outside, Vref inside, serpentine.
// Every move is one step of offset or one step of Vref, on the way out, through the shmoo
// and back, so the FIFO sees RXCLK250 drift by one code at a time. Each point's coordinates,
// error count and serial number are latched together as the point ends; only the clean run
// along the reference Vref row (width) and the clean run down the centre column (height) are
// kept. The scan's Vref is the pair's, and between scans it walks to the reference. The
// reference must hold while a scan runs.
module margin_scan #(
  // Counting starts with the checker's result registered SETTLE + 1 clocks after a move.
  // A sample taken after the move needs 13 clocks to get there: 2 for the code flop and the
  // encoder, about 1 for the interpolator, samplers and 1:4 deserializer, up to 1 for the
  // 8:16, 2 for the write pointer's synchroniser, 4 for the FIFO at half depth and 1 more
  // as RXCLK250 drifts, 1 for the checker's register, and 1 word because the checker
  // carries one wrong prediction into the word after the last one of the old point.
  // SETTLE = 20 leaves 8 clocks of margin.
  parameter int SETTLE = 20,
  parameter int DWELL = 8,
  parameter int VREF_START = 32
) (
  input  logic              clk,
  input  logic              reset,
  input  logic              start,
  input  logic              abort,
  input  logic [5:0]        half_span,
  input  logic [5:0]        vref_low,
  input  logic [5:0]        vref_high,
  input  logic [5:0]        vref_reference,
  input  logic [4:0]        errors_a,
  input  logic [4:0]        errors_b,

  output logic              busy,
  output logic              done,
  output logic              counting,
  output logic              freeze,
  output logic signed [6:0] offset,
  output logic [5:0]        vref,

  output logic signed [6:0] point_offset,
  output logic [5:0]        point_vref,
  output logic [7:0]        point_errors,
  output logic [15:0]       point_count,
  output logic [6:0]        width,
  output logic [6:0]        height,
  output logic [5:0]        height_middle
);
  localparam logic [2:0] IDLE = 3'd0, OUTWARD = 3'd1, SETTLING = 3'd2, COUNTING = 3'd3,
                         NEXT = 3'd4, RETURNING = 3'd5, RESTING = 3'd6;

  localparam int TIMER_BITS = $clog2((SETTLE > DWELL ? SETTLE : DWELL) + 1);

  logic [2:0]            phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  rising;
  logic [6:0]            row_run, column_run;
  logic [5:0]            height_end;
  logic [7:0]            total;

  // Span and rows are taken at the start and held through the scan
  logic signed [6:0] first_offset, last_offset;
  logic [5:0]        span, low, high, reference;
  assign last_offset  = 7'(span);
  assign first_offset = -last_offset;
  assign reference    = vref_reference;

  // The tallest clean run of the centre column ends at height_end. That column runs upwards
  // when the span is even, so the run's far end lies height - 1 codes below, or above if odd.
  logic [7:0] middle_twice;

  assign middle_twice  = last_offset[0] ? {1'b0, height_end, 1'b0} + {1'b0, height} - 8'd1
                                        : {1'b0, height_end, 1'b0} - {1'b0, height} + 8'd1;
  assign height_middle = middle_twice[6:1];

  // Every move is one step towards a goal: the first point on the way out, the end of the
  // column or the next column at a point, the frozen code and the reference otherwise
  logic [5:0]        vref_goal, vref_step;
  logic signed [6:0] offset_goal, offset_step;
  logic              vref_there, offset_there;

  always_comb
    case (phase)
      OUTWARD: begin
        vref_goal   = low;
        offset_goal = first_offset;
      end
      NEXT: begin
        vref_goal   = rising ? high : low;
        offset_goal = last_offset;
      end
      default: begin
        vref_goal   = reference;
        offset_goal = '0;
      end
    endcase

  assign vref_there   = vref == vref_goal;
  assign offset_there = offset == offset_goal;
  assign vref_step    = vref_there ? vref : (vref < vref_goal) ? vref + 1'b1 : vref - 1'b1;
  assign offset_step  = offset_there ? offset : (offset < offset_goal) ? offset + 1'b1 : offset - 1'b1;

  // Vref takes a step at most every other clock. The DAC's carry step (code 31 to 32, every
  // bit turning) needs up to 10.2 ns at slow and cold to settle within half a step, so a
  // step every clock (8 ns) could start the next before it has settled. Within the shmoo a
  // point's settle and dwell lie between two Vref steps, so the pace never holds a point's
  // step back.
  logic vref_rested, vref_move;

  assign vref_move = vref_rested && !vref_there && !abort
                   && (phase == IDLE || phase == OUTWARD || phase == NEXT || phase == RETURNING);

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      vref        <= 6'(VREF_START);
      vref_rested <= 1'b1;
    end else begin
      vref_rested <= !vref_move;
      if (vref_move) vref <= vref_step;
    end

  assign busy     = phase != IDLE;
  assign freeze   = busy;
  assign counting = phase == COUNTING;

  // Errors of both lanes, saturating
  logic [8:0] sum;
  assign sum = {1'b0, total} + {4'b0, errors_a} + {4'b0, errors_b};

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase        <= IDLE;
      timer        <= '0;
      rising       <= 1'b1;
      offset       <= '0;
      span         <= '0;
      low          <= '0;
      high         <= '0;
      done         <= 1'b0;
      point_offset <= '0;
      point_vref   <= '0;
      point_errors <= '0;
      point_count  <= '0;
      total        <= '0;
      width        <= '0;
      height       <= '0;
      height_end   <= '0;
      row_run      <= '0;
      column_run   <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase  <= IDLE;
        offset <= '0;
      end else case (phase)
        IDLE:
          if (start) begin
            phase       <= OUTWARD;
            rising      <= 1'b1;
            width       <= '0;
            height      <= '0;
            height_end  <= '0;
            row_run     <= '0;
            column_run  <= '0;
            span        <= half_span;
            low         <= vref_low;
            high        <= vref_high;
          end

        // Out to the first point by single steps
        OUTWARD: begin
          offset <= offset_step;
          if (offset_there && vref_there) begin
            phase <= SETTLING;
            timer <= TIMER_BITS'(SETTLE);
          end
        end

        SETTLING:
          if (timer == 0) begin
            phase <= COUNTING;
            timer <= TIMER_BITS'(DWELL - 1);
            total <= '0;
          end else begin
            timer <= timer - 1'b1;
          end

        COUNTING: begin
          total <= sum[8] ? 8'hFF : sum[7:0];
          if (timer == 0) phase <= NEXT;
          else timer <= timer - 1'b1;
        end

        // Latch the point, then one step of Vref, or of offset at the end of a column
        NEXT: begin
          point_offset <= offset;
          point_vref   <= vref;
          point_errors <= total;
          point_count  <= point_count + 1'b1;

          if (vref == reference) begin
            if (total == 0) begin
              row_run <= row_run + 1'b1;
              if (row_run + 1'b1 > width) width <= row_run + 1'b1;
            end else begin
              row_run <= '0;
            end
          end

          if (offset == 0) begin
            if (total == 0) begin
              column_run <= column_run + 1'b1;
              if (column_run + 1'b1 > height) begin
                height     <= column_run + 1'b1;
                height_end <= vref;
              end
            end else begin
              column_run <= '0;
            end
          end

          phase <= SETTLING;
          timer <= TIMER_BITS'(SETTLE);
          if (vref_there && !offset_there) begin
            offset     <= offset_step;
            rising     <= ~rising;
            column_run <= '0;
          end else if (vref_there) begin
            phase <= RETURNING;
          end
        end

        // Back to the frozen code and the reference Vref by single steps
        RETURNING: begin
          offset <= offset_step;
          if (offset_there && vref_there) begin
            phase <= RESTING;
            timer <= TIMER_BITS'(SETTLE);
          end
        end

        RESTING:
          if (timer == 0) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end

        default: phase <= IDLE;
      endcase
    end
endmodule
