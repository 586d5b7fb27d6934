// 8:16 on the lane's RXCLK250 and a Gray-coded FIFO into the 125 MHz domain.
// Each entry holds sixteen data and sixteen edge samples, bit 0 the earliest. The core domain
// reads the storage directly, without an output register, and a re-centre sets the read
// pointer on the synchronised write pointer. The pair aligns the two lanes' word boundaries
// later.
//
// Depth. Each byte is written straight into its half of the entry, and the write pointer moves
// with the second byte. An entry's read ends 16 to 24 ns after that move (two clocks of
// synchroniser, one of re-centre, and the unknown phase of RXCLK250 within a clock), and the
// read takes up to 8 ns (the storage read's max delay). The first half of the entry is
// overwritten 28 ns after the move, so four entries leave 8 ns early and 4 ns late. Between
// re-centres RXCLK250 drifts only as far as the code moves, 1 ns for a turn of 64 codes (one
// period of the forwarded 1 GHz clock): the loop's wander about the eye (a few codes), the
// eye's move over the compensation codes (up to about 200 ps, 13 codes) and the scan's offset
// (16 codes, at most 63), about 35 codes in all and 84 at the widest scan, or 0.6 ns and
// 1.3 ns. Two entries would leave no margin at all, because the age is only known to within
// a clock.
module rx_deserializer_8to16 #(
  parameter int DEPTH_LOG2 = 2
) (
  input  logic        rx_clk,
  input  logic        rx_reset,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_edge,

  input  logic        clk,
  input  logic        reset,
  input  logic        recentre,
  output logic        valid,
  output logic        running,
  output logic        slipped,
  output logic [15:0] data,
  output logic [15:0] edge_samples
);
  localparam int DEPTH = 1 << DEPTH_LOG2;

  function automatic logic [DEPTH_LOG2:0] to_gray(input logic [DEPTH_LOG2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [DEPTH_LOG2:0] from_gray(input logic [DEPTH_LOG2:0] value);
    logic [DEPTH_LOG2:0] result;
    result[DEPTH_LOG2] = value[DEPTH_LOG2];
    for (int i = DEPTH_LOG2 - 1; i >= 0; i--) result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // Write side on RXCLK250
  logic                half;
  logic [DEPTH_LOG2:0] write_pointer, write_gray;
  logic [15:0]         first_bytes [DEPTH];
  logic [15:0]         second_bytes [DEPTH];

  always_ff @(posedge rx_clk or posedge rx_reset)
    if (rx_reset) begin
      half          <= 1'b0;
      write_pointer <= '0;
      write_gray    <= '0;
    end else begin
      half <= ~half;
      if (half) begin
        write_pointer <= write_pointer + 1'b1;
        write_gray    <= to_gray(write_pointer + 1'b1);
      end
    end

  // Edge samples above data in each half. Storage keeps no reset, because nothing reads an
  // entry before the write pointer has passed it.
  always_ff @(posedge rx_clk)
    if (!half) first_bytes[write_pointer[DEPTH_LOG2-1:0]] <= {rx_edge, rx_data};
    else second_bytes[write_pointer[DEPTH_LOG2-1:0]] <= {rx_edge, rx_data};

  // Write pointer into the core domain
  logic [DEPTH_LOG2:0] gray_meta, gray_sync, write_seen;
  logic [DEPTH_LOG2:0] read_pointer, level;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
    end

  assign write_seen = from_gray(gray_sync);
  assign level = write_seen - read_pointer;

  // Read side
  logic [15:0] first_read, second_read;

  assign first_read   = first_bytes[read_pointer[DEPTH_LOG2-1:0]];
  assign second_read  = second_bytes[read_pointer[DEPTH_LOG2-1:0]];
  assign data         = {second_read[7:0], first_read[7:0]};
  assign edge_samples = {second_read[15:8], first_read[15:8]};

  // A level of one is the re-centred read. Depth - 1 or more means the entry was overwritten, or
  // (wrapped round) not yet written.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      read_pointer <= '0;
      valid        <= 1'b0;
      running      <= 1'b0;
      slipped      <= 1'b0;
    end else begin
      if (write_seen >= (DEPTH_LOG2 + 1)'(DEPTH / 2) && !running) running <= 1'b1;
      if (recentre) begin
        read_pointer <= write_seen;
        valid        <= running;
        slipped      <= 1'b0;
      end else if (valid) begin
        read_pointer <= read_pointer + 1'b1;
        if (level >= (DEPTH_LOG2 + 1)'(DEPTH - 1)) slipped <= 1'b1;
      end
    end
endmodule
