# One corner of static timing on the mapped netlist; inputs come from the environment
read_liberty $::env(ODICIJ_LIBERTY)
read_verilog $::env(ODICIJ_NETLIST)
link_design odicij_logic
read_sdc $::env(ODICIJ_SDC)

puts "== setup"
report_checks -path_delay max -group_path_count 1 -fields {fanout cap slew} -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3
puts "== crossings"
report_checks -path_delay max -from [get_clocks rx_clk0] -to [get_clocks clk] -digits 3
puts "== summary"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
puts "== end"
