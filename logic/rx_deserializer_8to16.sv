// 8:16 on the lane's RXCLK250 and a Gray-coded FIFO into the 125 MHz domain.
// Each FIFO entry holds sixteen data and sixteen edge samples, bit 0 the earliest. The write
// side starts on its own, so word boundaries differ from lane to lane; the pair aligns them
// later. A re-centre request sets the read pointer half the depth behind the synchronised
// write pointer, which absorbs the drift of RXCLK250 as the interpolator code turns.
module rx_deserializer_8to16 #(
  parameter int DEPTH_LOG2 = 3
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

  // 8:16 on RXCLK250
  logic        half;
  logic [7:0]  first_data, first_edge;
  logic [31:0] memory [DEPTH];
  logic [DEPTH_LOG2:0] write_pointer, write_gray;

  always_ff @(posedge rx_clk or posedge rx_reset)
    if (rx_reset) begin
      half          <= 1'b0;
      first_data    <= '0;
      first_edge    <= '0;
      write_pointer <= '0;
      write_gray    <= '0;
      for (int i = 0; i < DEPTH; i++) memory[i] <= '0;
    end else begin
      half <= ~half;
      if (!half) begin
        first_data <= rx_data;
        first_edge <= rx_edge;
      end else begin
        memory[write_pointer[DEPTH_LOG2-1:0]] <= {rx_edge, first_edge, rx_data, first_data};
        write_pointer <= write_pointer + 1'b1;
        write_gray    <= to_gray(write_pointer + 1'b1);
      end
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
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      read_pointer <= '0;
      valid        <= 1'b0;
      running      <= 1'b0;
      slipped      <= 1'b0;
      data         <= '0;
      edge_samples <= '0;
    end else begin
      if (write_seen >= (DEPTH_LOG2 + 1)'(DEPTH / 2) && !running) running <= 1'b1;
      if (recentre) begin
        read_pointer <= write_seen - (DEPTH_LOG2 + 1)'(DEPTH / 2);
        valid        <= running;
        slipped      <= 1'b0;
      end else if (valid) begin
        {edge_samples, data} <= memory[read_pointer[DEPTH_LOG2-1:0]];
        read_pointer <= read_pointer + 1'b1;
        if (level == '0 || level > (DEPTH_LOG2 + 1)'(DEPTH - 1)) slipped <= 1'b1;
      end
    end
endmodule
