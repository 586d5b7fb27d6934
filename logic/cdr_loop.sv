// Second-order bang-bang loop on the interpolator code.
// Each clock the sixteen early and late votes of a word give one decision, which moves a phase
// accumulator by the proportional step plus the integral term. The increment is clamped to
// one code, and the output code then follows its target (loop code plus scan offset) by at
// most one step a clock, so no update ever moves the interpolator by more than one code. A
// restart clears the accumulator, and the code walks back to 0 the same way.
// A kick moves the loop half a UI, out of the dead zone where the edge clock sits at the eye
// centre and the votes cancel; the output code still walks there one step at a time.
module cdr_loop #(
  parameter int FRACTION = 4,
  parameter int PROPORTIONAL = 2,
  parameter int INTEGRAL_SHIFT = 4,
  parameter int INTEGRAL_LIMIT = 16,
  parameter int LOCK_REVERSALS = 8
) (
  input  logic              clk,
  input  logic              reset,
  input  logic              enable,
  input  logic              freeze,
  input  logic              restart,
  input  logic              kick,
  input  logic [15:0]       early,
  input  logic [15:0]       late,
  input  logic signed [6:0] offset,
  output logic [5:0]        code,
  output logic              locked
);
  localparam int PHASE_BITS = 6 + FRACTION;
  localparam int ONE_CODE = 1 << FRACTION;
  // The integral stays within +-INTEGRAL_LIMIT. The clamp of the increment is left out when
  // its largest value cannot pass one code, as at the defaults (3/16 of a code).
  localparam int INTEGRAL_BITS = $clog2(INTEGRAL_LIMIT + 1) + 1;
  localparam int LARGEST_STEP = PROPORTIONAL + (INTEGRAL_LIMIT >> INTEGRAL_SHIFT);
  localparam bit CLAMP = LARGEST_STEP > ONE_CODE;
  localparam int INCREMENT_BITS = $clog2(LARGEST_STEP + 1) + 1;

  logic [PHASE_BITS-1:0]           phase;
  logic signed [INTEGRAL_BITS-1:0] integral;
  logic signed [1:0]               last_step;
  logic [3:0]                      reversals;

  // Vote of the word read this clock, used on the next
  logic [4:0]        early_count, late_count;
  logic signed [1:0] vote;

  bit_count early_votes (.bits(early), .count(early_count));
  bit_count late_votes (.bits(late), .count(late_count));

  always_ff @(posedge clk or posedge reset)
    if (reset) vote <= '0;
    else vote <= (early_count > late_count) ? 2'sd1 : (late_count > early_count) ? -2'sd1 : 2'sd0;

  // Loop filter
  logic signed [INTEGRAL_BITS-1:0]  integral_next;
  logic signed [INCREMENT_BITS-1:0] increment;

  always_comb begin
    integral_next = integral + INTEGRAL_BITS'(vote);
    if (integral_next > INTEGRAL_BITS'(INTEGRAL_LIMIT)) integral_next = INTEGRAL_BITS'(INTEGRAL_LIMIT);
    if (integral_next < -INTEGRAL_BITS'(INTEGRAL_LIMIT)) integral_next = -INTEGRAL_BITS'(INTEGRAL_LIMIT);
    increment = INCREMENT_BITS'(vote) * INCREMENT_BITS'(PROPORTIONAL)
              + INCREMENT_BITS'(integral_next >>> INTEGRAL_SHIFT);
    if (CLAMP && increment > INCREMENT_BITS'(ONE_CODE)) increment = INCREMENT_BITS'(ONE_CODE);
    if (CLAMP && increment < -INCREMENT_BITS'(ONE_CODE)) increment = -INCREMENT_BITS'(ONE_CODE);
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase    <= '0;
      integral <= '0;
    end else if (restart) begin
      phase    <= '0;
      integral <= '0;
    end else if (kick) begin
      phase    <= phase + PHASE_BITS'(16 * ONE_CODE);
      integral <= '0;
    end else if (enable && !freeze) begin
      phase    <= phase + PHASE_BITS'(increment);
      integral <= integral_next;
    end

  // Output code, one step a clock towards its target by the shorter way round
  logic [5:0]        target;
  logic signed [5:0] distance;
  logic signed [1:0] step;

  assign target   = phase[PHASE_BITS-1:FRACTION] + 6'(offset);
  assign distance = target - code;
  assign step     = (distance > 0) ? 2'sd1 : (distance < 0) ? -2'sd1 : 2'sd0;

  always_ff @(posedge clk or posedge reset)
    if (reset) code <= '0;
    else code <= code + 6'(step);

  // Lock once the code has turned back often enough
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      last_step <= '0;
      reversals <= '0;
    end else if (restart || kick || freeze || !enable) begin
      last_step <= '0;
      reversals <= '0;
    end else if (step != 0) begin
      last_step <= step;
      if (last_step == -step && reversals != '1) reversals <= reversals + 1'b1;
    end

  assign locked = reversals >= 4'(LOCK_REVERSALS);
endmodule
