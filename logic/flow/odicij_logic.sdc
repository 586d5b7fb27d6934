# odicij_logic in the OpenROAD flow, propagated clocks, 5 % derate
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name clk250 -period 4.0 [get_ports clk250]

# The flow's synthesis takes ABC's delay target from the first period in this file, so the core
# clock comes first and is written as a number.

# Each lane's RXCLK250, in no fixed phase to clk
for {set lane 0} {$lane < 8} {incr lane} {
  create_clock -name rx_clk$lane -period 4.0 [get_ports "rx_clk\[$lane\]"]
}

# FIFO crossings, bounded as in logic/synth/odicij_logic.sdc. The clock trees of the two sides
# are unrelated, so the bounds leave their latencies out. OpenROAD matches no escaped bracket
# in a net pattern, so the lane's brackets are matched as any character.
for {set lane 0} {$lane < 8} {incr lane} {
  set meta [get_nets "lanes?$lane?.lane_unit.deserializer.gray_meta*"]
  if {[llength $meta] == 0} {
    error "no Gray-pointer synchroniser in lane $lane"
  }
  set first_stage [get_pins -of_objects [get_cells -of_objects \
    [get_pins -of_objects $meta -filter "direction == output"]] -filter "lib_pin_name == D"]
  set_max_delay 8.0 -ignore_clock_latency -from [get_clocks rx_clk$lane] -to [get_clocks clk]
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rx_clk$lane] -to $first_stage
  set_false_path -hold -from [get_clocks rx_clk$lane] -to [get_clocks clk]
}

# Two commands, since one with both -early and -late stops OpenSTA (STA-0110)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
