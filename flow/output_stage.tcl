# Enable output stage

# Lane cells, register first
# Group A lines (five cells) carry 0.43 pF and group B lines (two cells) 0.29 pF,
# so each group has its own chain. The chains were chosen from the Liberty
# tables and then from the routed result, so that both edges of both groups
# leave within a few ps at the slow and the fast library.
set lane_cells {
  A {sg13g2_dfrbpq_2 sg13g2_buf_2 sg13g2_inv_4 sg13g2_inv_16}
  B {sg13g2_dfrbpq_2 sg13g2_inv_2 sg13g2_inv_8 sg13g2_buf_8}
}
set lane_group {0 A 1 B 2 A 3 B 4 A 5 B 6 A 7 B}

# Lowest lane row, counted from the core's bottom row
set lane_first_row 4

proc find_master { name } {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    error "output_stage: cell $name is not in the loaded libraries"
  }
  return $master
}

proc output_pin { master } {
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] == "SIGNAL" && [$mterm getIoType] == "OUTPUT" } {
      return [$mterm getName]
    }
  }
  error "output_stage: [$master getName] has no output pin"
}

# Find the register that drives a port alone
proc port_register { block port_name } {
  set bterm [$block findBTerm $port_name]
  if { $bterm == "NULL" } {
    error "output_stage: no port $port_name"
  }
  set net [$bterm getNet]
  set drivers {}
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      lappend drivers $iterm
    }
  }
  if { [llength $drivers] != 1 } {
    error "output_stage: $port_name has [llength $drivers] drivers, expected one register"
  }
  set inst [[lindex $drivers 0] getInst]
  if { ![[$inst getMaster] isSequential] } {
    error "output_stage: $port_name is driven by [$inst getName] ([[$inst getMaster] getName]), not a register"
  }
  if { [llength [$net getITerms]] != 1 } {
    error "output_stage: the net of $port_name has loads inside the block"
  }
  return [list $inst $net]
}

proc build_lanes { lane_cells lane_group lane_first_row } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core_right [[$block getCoreArea] xMax]
  set die_right [[$block getDieArea] xMax]

  # Sort the rows from bottom to top
  set rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] $row
  }]]
  if { [llength $rows] < $lane_first_row + 8 } {
    error "output_stage: the core has [llength $rows] rows, too few for eight lanes"
  }

  foreach {index group} $lane_group {
    set port_name "en\[$index\]"
    lassign [port_register $block $port_name] register port_net
    set cells [dict get $lane_cells $group]

    # Set the register's cell
    set register_master [find_master [lindex $cells 0]]
    if { [$register getMaster] != $register_master } {
      $register swapMaster $register_master
    }

    # Build the driver chain from Q to the port
    set register_q [$register findITerm Q]
    $register_q disconnect
    set from_net [odb::dbNet_create $block "en_lane${index}_q"]
    $register_q connect $from_net
    set lane [list $register]
    set lane_nets [list $from_net $port_net]
    set stages [lrange $cells 1 end]
    set count [llength $stages]
    for { set stage 1 } { $stage <= $count } { incr stage } {
      set master [find_master [lindex $stages [expr { $stage - 1 }]]]
      set inst [odb::dbInst_create $block $master "en_lane${index}_drive${stage}"]
      [$inst findITerm A] connect $from_net
      if { $stage == $count } {
        set to_net $port_net
      } else {
        set to_net [odb::dbNet_create $block "en_lane${index}_n${stage}"]
        lappend lane_nets $to_net
      }
      [$inst findITerm [output_pin $master]] connect $to_net
      lappend lane $inst
      set from_net $to_net
    }

    # Place the lane against the core's east edge
    # The register stays open to the resizer, because a fixed register would
    # also stop the buffering of its reset and clock nets. The run script
    # prints the routed output stage.
    lassign [lindex $rows [expr { $lane_first_row + $index }]] row_y row
    set orient [$row getOrient]
    set x $core_right
    foreach inst [lreverse $lane] {
      set x [expr { $x - [[$inst getMaster] getWidth] }]
      $inst setOrient $orient
      $inst setLocation $x $row_y
      $inst setPlacementStatus FIRM
    }
    foreach inst [lrange $lane 1 end] {
      $inst setDoNotTouch 1
    }
    foreach net $lane_nets {
      $net setDoNotTouch 1
    }

    # Put the pin on the east edge, on the Metal3 track at the row's cell pins
    set pin_y [expr { ($row_y + 4 * 0.42 * $dbu) / $dbu }]
    place_pin -pin_name $port_name -layer Metal3 \
      -location [list [expr { double($die_right) / $dbu }] $pin_y] -force_to_die_boundary

    puts "output_stage: $port_name, group $group, [join [lmap inst $lane { [$inst getMaster] getName }] { -> }], row at [expr { double($row_y) / $dbu }] um"
  }
}

build_lanes $lane_cells $lane_group $lane_first_row
