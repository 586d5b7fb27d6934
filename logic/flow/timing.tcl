# Routed odicij_logic at slow and fast: RCX parasitics, propagated clocks, 5 % derate
define_corners slow fast
read_liberty -corner slow $::env(ODICIJ_SLOW_LIB)
read_liberty -corner fast $::env(ODICIJ_FAST_LIB)
read_db $::env(ODICIJ_ROUTED_ODB)

# The clock tree builder names its buffers after the root net, brackets and all
# (clkbuf_0_rx_clk[7]). write_spef escapes those brackets and read_spef then finds no such
# instance (STA-1648), so every net on such a buffer loses its parasitics. We rename every
# instance with an unescaped bracket before extraction (clkbuf_0_rx_clk_7_). The tree's nets
# (clknet_0_rx_clk[7]) go out unescaped and are found, so they keep their names.
proc bracket_free {name} {
  set result ""
  set escaped 0
  foreach char [split $name ""] {
    if {$escaped} {
      append result $char
      set escaped 0
    } elseif {$char eq "\\"} {
      append result $char
      set escaped 1
    } elseif {$char eq "\[" || $char eq "\]"} {
      append result _
    } else {
      append result $char
    }
  }
  return $result
}

set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string first "\[" $name] < 0 && [string first "\]" $name] < 0} {
    continue
  }
  set free [bracket_free $name]
  if {$free eq $name} {
    continue
  }
  set candidate $free
  set suffix 0
  while {[$block findInst $candidate] ne "NULL"} {
    incr suffix
    set candidate ${free}_$suffix
  }
  if {![$inst rename $candidate]} {
    error "could not rename instance $name to $candidate"
  }
  incr renamed
}
puts "renamed $renamed instances with bracketed names"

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
# Under a partially annotated driver the report lists its loads without parasitics one
# level deeper, and those go out as load lines.
proc load_count {driver} {
  # OpenSTA gives a top-level port no net, so its loads are counted in the database
  if {[$driver is_top_level_port]} {
    set bterm [[ord::get_db_block] findBTerm [get_full_name $driver]]
    set net [$bterm getNet]
    if {$net eq "NULL"} {
      return 0
    }
    set loads 0
    foreach iterm [$net getITerms] {
      if {[$iterm isInputSignal]} {
        incr loads
      }
    }
    foreach other [$net getBTerms] {
      if {[$other getIoType] eq "OUTPUT"} {
        incr loads
      }
    }
    return $loads
  }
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
  } elseif {[string match "  *" $line] && [string trim $line] ne ""} {
    puts "load [string trim $line]"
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
