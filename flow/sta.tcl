# Routed sequencer timing at one library
set library $::env(STA_LIBERTY)
set results $::env(STA_RESULTS)
set sdc $::env(STA_SDC)
set table $::env(STA_TABLE)

# Load the routed design with one library
read_liberty $library
read_db $results/6_final.odb

# Read the parasitics on both sides of the SDC
# The port budgets measure the built tree with the first copy, and the second
# makes the SDC's port loads take effect, which a later set_load alone does not.
set ::clock_tree_built 1
read_spef $results/6_final.spef
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check that every path is constrained
set sta_recovery_removal_checks_enabled 1
if { ![check_setup -verbose] } {
  error "sta: check_setup found unconstrained or unclocked parts"
}

# Worst slack over every path group, recovery and removal included
set setup_slack [sta::worst_slack_cmd max]
set hold_slack [sta::worst_slack_cmd min]
report_checks -path_delay max -digits 4 -fields {slew cap input_pins}
report_checks -path_delay min -digits 4 -fields {slew cap input_pins}

set out [open $table w]
puts $out "library [file tail $library]"
puts $out "setup_slack_ns [sta::time_sta_ui $setup_slack]"
puts $out "hold_slack_ns [sta::time_sta_ui $hold_slack]"

# Clock-to-enable delay, the late arrival at the port after the clock edge at clk
set ports [lsort -dictionary [lmap port [get_ports {en[*]}] { get_full_name $port }]]
foreach port $ports {
  foreach edge {rise fall} {
    set ends [find_timing_paths -from [get_clocks clk] -${edge}_to [get_ports $port] \
      -path_delay max -group_path_count 1]
    if { [llength $ends] != 1 } {
      error "sta: no clocked $edge path to $port"
    }
    set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
    puts $out "delay_ns $port $edge $arrival"
    report_checks -from [get_clocks clk] -${edge}_to [get_ports $port] -path_delay max \
      -digits 4 -fields {slew cap}
  }
}

# Output stage of each enable, from its register to its port
set block [ord::get_db_block]
proc driver_of { net } {
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      return [$iterm getInst]
    }
  }
  return "NULL"
}
foreach port $ports {
  set inst [driver_of [[$block findBTerm $port] getNet]]
  if { $inst == "NULL" } {
    error "sta: nothing drives $port"
  }
  puts $out "driver $port [[$inst getMaster] getName] [$inst getName]"
  set stage {}
  while { $inst != "NULL" && [llength $stage] < 8 } {
    set stage [linsert $stage 0 [[$inst getMaster] getName]]
    if { [[$inst getMaster] isSequential] } {
      break
    }
    set input [$inst findITerm A]
    set inst [expr { $input == "NULL" ? "NULL" : [driver_of [$input getNet]] }]
  }
  puts $out "stage $port [join $stage >]"
}

# Die and cells
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts $out "die_um [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]"
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE_SPACER" } {
    incr fill
  } else {
    incr cells
  }
}
puts $out "cells $cells"
puts $out "fill_cells $fill"
close $out
