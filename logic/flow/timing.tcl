# Routed odicij_logic at slow and fast: RCX parasitics, propagated clocks, 5 % derate
define_corners slow fast
read_liberty -corner slow $::env(ODICIJ_SLOW_LIB)
read_liberty -corner fast $::env(ODICIJ_FAST_LIB)
read_db $::env(ODICIJ_ROUTED_ODB)
read_sdc $::env(ODICIJ_ROUTED_SDC)

# Two commands, since one with both -early and -late stops OpenSTA (STA-0110)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ODICIJ_RCX_RULES)
write_spef $::env(ODICIJ_SPEF)
read_spef $::env(ODICIJ_SPEF)

# Every driver without parasitics, with the loads on its net. Dangling inputs and the clock
# tree's dummy loads drive no wire, so they have none; a driver with loads and none fails.
proc load_count {driver} {
  set net [get_nets -quiet -of_objects $driver]
  if {[llength $net] == 0 || $net eq "NULL"} {
    return 0
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
  return [expr {[llength $loads] + [llength $outputs]}]
}

puts "== parasitics"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set kind none
foreach line [split $annotation "\n"] {
  if {[string match "Found * partially unannotated drivers." $line]} {
    set kind partially
    puts $line
  } elseif {[string match "Found * unannotated drivers." $line]} {
    set kind unannotated
    puts $line
  } elseif {[string trim $line] ne ""} {
    set name [string trim $line]
    set driver [sta::find_pin $name]
    if {$driver eq "NULL" || $driver eq ""} {
      puts "$kind $name unknown"
    } else {
      puts "$kind $name loads [load_count $driver]"
    }
  }
}

puts "== design"
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getType]
}
dict for {type count} $counts {
  puts "instances $type $count"
}
foreach clock [all_clocks] {
  puts [format "clock %s %.3f" [get_name $clock] [get_property $clock period]]
}

foreach corner {slow fast} {
  puts "== corner $corner"
  puts [format "worst slack max %.3f" [sta::worst_slack -max -corner $corner]]
  puts [format "worst slack min %.3f" [sta::worst_slack -min -corner $corner]]
  puts "== paths $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3
}

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"
