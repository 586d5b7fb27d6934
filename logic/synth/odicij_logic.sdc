# odicij_logic before placement: ideal clocks, 5 % derate

# Core and transmit clocks, edge-aligned
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name clk250 -period 4.0 [get_ports clk250]

# Each lane's RXCLK250, in no fixed phase to clk
for {set lane 0} {$lane < 8} {incr lane} {
  create_clock -name rx_clk$lane -period 4.0 [get_ports "rx_clk\[$lane\]"]
}

# FIFO crossings, bounded rather than cut. The read pointer keeps an entry stable for at least
# one core clock around its read, so the storage read gets 8 ns. Each bit of the Gray-coded
# write pointer must reach its first synchroniser flop within one RXCLK250 period, so that the
# bits seen together come from neighbouring writes.
for {set lane 0} {$lane < 8} {incr lane} {
  set meta [get_nets "lanes\\\[$lane\\\].lane_unit.deserializer.gray_meta*"]
  if {[llength $meta] == 0} {
    error "no Gray-pointer synchroniser in lane $lane"
  }
  set first_stage [get_pins -of_objects [get_cells -of_objects \
    [get_pins -of_objects $meta -filter "direction == output"]] -filter "lib_pin_name == D"]
  set_max_delay 8.0 -from [get_clocks rx_clk$lane] -to [get_clocks clk]
  set_max_delay 4.0 -from [get_clocks rx_clk$lane] -to $first_stage
  set_false_path -hold -from [get_clocks rx_clk$lane] -to [get_clocks clk]
}

# Two commands, since one with both -early and -late stops OpenSTA (STA-0110)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
