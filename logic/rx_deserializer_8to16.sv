// 8:16 on the lane's RXCLK250 and a Gray-coded FIFO into the 125 MHz domain.
// Each entry holds sixteen data and sixteen edge samples, bit 0 the earliest. The core domain
// reads the storage directly, without an output register, and a re-centre sets the read
// pointer on the synchronised write pointer. The pair aligns the two lanes' word boundaries
// later.
//
// Depth. An entry is read with an age of 16 to 24 ns after its write (two clocks of
// synchroniser, one of re-centre, and the unknown phase of RXCLK250 within a clock). It can be
// read from 8 ns of age, the time the reading logic is given (the storage read's max delay),
// until it is overwritten at 8 ns times the depth. Four entries leave 8 ns either way. Between
// re-centres RXCLK250 drifts only as far as the code moves: the loop's wander about the eye
// (a few codes), the eye's move over the compensation codes (up to about 200 ps, 13 codes) and
// the scan's offset (16 codes, at most 63), about 35 codes in all and 84 at the widest scan.
// Taken as a whole 4 ns period a turn of 64 codes, which is four times what a turn of the
// forwarded 1 GHz clock moves RXCLK250, that is 2.2 ns and 5.3 ns, within the 8 ns. Two entries
// would leave no margin at all, because the age is only known to within a clock.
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
  logic [7:0]          first_data, first_edge;
  logic [31:0]         memory [DEPTH];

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

  // Storage keeps no reset, because nothing reads an entry before the write pointer has passed
  // it. The first byte waits in its own register so that a slot is taken only as a whole entry.
  always_ff @(posedge rx_clk)
    if (!half) begin
      first_data <= rx_data;
      first_edge <= rx_edge;
    end else begin
      memory[write_pointer[DEPTH_LOG2-1:0]] <= {rx_edge, first_edge, rx_data, first_data};
    end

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
  assign {edge_samples, data} = memory[read_pointer[DEPTH_LOG2-1:0]];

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
