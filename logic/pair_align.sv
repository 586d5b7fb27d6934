// Re-centres both FIFOs, then delays the lane with the shorter latency so that the pair's
// received bits line up with the bits that were sent together. The delay applies to lane A
// when delay_on_a is set and to lane B otherwise. The latency difference comes from the two
// lanes' PRBS position searches, started in a clock where both lanes check clean: every step
// one lane takes and the other does not moves it by 15 bits modulo 127.
module pair_align #(
  parameter int MAX_DELAY = 31,
  parameter int WAIT_CYCLES = 8,
  parameter int QUIET_CYCLES = 64
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       abort,
  input  logic [4:0] errors_a,
  input  logic [4:0] errors_b,
  input  logic       valid_a,
  input  logic       valid_b,
  input  logic       done_a,
  input  logic       done_b,
  input  logic       found_a,
  input  logic       found_b,
  input  logic       stepping_a,
  input  logic       stepping_b,

  output logic       recentre,
  output logic       position_start,
  output logic       busy,
  output logic       done,
  output logic       failed,
  output logic [4:0] delay,
  output logic       delay_on_a
);
  localparam logic [2:0] IDLE = 3'd0, WAITING = 3'd1, QUIET = 3'd2, SEARCHING = 3'd3, SETTING = 3'd4;

  localparam int TIMER_BITS = $clog2((WAIT_CYCLES > QUIET_CYCLES ? WAIT_CYCLES : QUIET_CYCLES) + 1);

  logic [2:0]            phase;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            clean;

  assign busy = phase != IDLE;

  // Latency of lane A less lane B modulo 127, folded into -63..63 below
  logic [6:0] position_difference;
  logic [7:0] difference;

  assign difference = {1'b0, position_difference};

  always_ff @(posedge clk or posedge reset)
    if (reset) position_difference <= '0;
    else if (position_start) position_difference <= '0;
    else if (stepping_a && !stepping_b)
      position_difference <= (position_difference >= 7'd15) ? position_difference - 7'd15
                                                            : position_difference + 7'd112;
    else if (stepping_b && !stepping_a)
      position_difference <= (position_difference >= 7'd112) ? position_difference - 7'd112
                                                             : position_difference + 7'd15;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase          <= IDLE;
      timer          <= '0;
      clean          <= '0;
      recentre       <= 1'b0;
      position_start <= 1'b0;
      done           <= 1'b0;
      failed         <= 1'b0;
      delay          <= '0;
      delay_on_a     <= 1'b0;
    end else begin
      recentre       <= 1'b0;
      position_start <= 1'b0;
      done           <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else case (phase)
        IDLE:
          if (start) begin
            phase    <= WAITING;
            recentre <= 1'b1;
            timer    <= TIMER_BITS'(WAIT_CYCLES);
            failed   <= 1'b0;
          end

        WAITING:
          if (timer == 0) begin
            phase <= QUIET;
            clean <= '0;
          end else begin
            timer <= timer - 1'b1;
          end

        // Two clean clocks on both lanes, so the received PRBS state is a true one
        QUIET: begin
          if (valid_a && valid_b && errors_a == 0 && errors_b == 0) clean <= {clean[0], 1'b1};
          else clean <= '0;
          timer <= timer + 1'b1;
          if (clean == 2'b11) begin
            phase          <= SEARCHING;
            position_start <= 1'b1;
          end else if (timer == TIMER_BITS'(QUIET_CYCLES)) begin
            phase  <= IDLE;
            done   <= 1'b1;
            failed <= 1'b1;
          end
        end

        SEARCHING:
          if (done_a && done_b && !position_start) phase <= SETTING;

        SETTING: begin
          phase <= IDLE;
          done  <= 1'b1;
          if (!found_a || !found_b) begin
            failed <= 1'b1;
          end else if (difference <= 8'd63) begin
            failed     <= difference > 8'(MAX_DELAY);
            delay      <= 5'(difference);
            delay_on_a <= 1'b0;
          end else begin
            failed     <= 8'd127 - difference > 8'(MAX_DELAY);
            delay      <= 5'(8'd127 - difference);
            delay_on_a <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
endmodule
