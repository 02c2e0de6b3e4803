# Group placement and the flow's own checks, for flow/macro.tcl

# Places each {name row {instances}} left to right from its row's left end, abutted, in the row's
# orientation, stepping over the row's tap cells. Returns {instance x y orient} of every one placed.
proc place_groups {groups tap} {
  set block [ord::get_db_block]
  set rows [lsort -command compare_rows [$block getRows]]
  set placed {}
  foreach group $groups {
    if {[llength $group] != 3} {
      error "group '$group' is not {name row {instances}}"
    }
    lassign $group name row_index members
    if {![string is integer -strict $row_index] || $row_index < 0 || $row_index >= [llength $rows]} {
      error "group $name: row '$row_index' is not one of the [llength $rows] rows"
    }
    set row [lindex $rows $row_index]
    set box [$row getBBox]
    set y [$box yMin]
    set right [$box xMax]
    set orient [$row getOrient]

    # taps of this row, left to right
    set taps {}
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getName] eq $tap && [[$inst getBBox] yMin] == $y} {
        lappend taps [list [[$inst getBBox] xMin] [[$inst getBBox] xMax]]
      }
    }
    set taps [lsort -integer -index 0 $taps]

    set x [$box xMin]
    foreach member $members {
      set inst [$block findInst $member]
      if {$inst eq "NULL"} {
        error "group $name: no instance $member"
      }
      if {[$inst isPlaced]} {
        error "group $name: $member is placed already"
      }
      set width [[$inst getMaster] getWidth]
      foreach span $taps {
        lassign $span left_edge right_edge
        if {$x < $right_edge && $x + $width > $left_edge} {
          set x $right_edge
        }
      }
      if {$x + $width > $right} {
        error "group $name: $member ends [ord::dbu_to_microns [expr {$x + $width - $right}]] um past the end of row $row_index"
      }
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      lappend placed [list $member $x $y $orient]
      set x [expr {$x + $width}]
    }
  }
  return $placed
}

proc compare_rows {a b} {
  set first [[$a getBBox] yMin]
  set second [[$b getBBox] yMin]
  if {$first != $second} {
    return [expr {$first < $second ? -1 : 1}]
  }
  return [expr {[[$a getBBox] xMin] - [[$b getBBox] xMin]}]
}

# Records each instance's master, to be compared at the end.
proc netlist_masters {} {
  set masters [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set masters [$inst getName] [[$inst getMaster] getName]
  }
  return $masters
}

# Fails unless every instance of the netlist is still there on its own master, every other one
# is of an extra master (taps and fill), and every grouped one is where place_groups put it.
proc check_unchanged {placed masters extras} {
  set block [ord::get_db_block]
  set faults {}
  dict for {name master} $masters {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      lappend faults "$name was removed"
    } elseif {[[$inst getMaster] getName] ne $master} {
      lappend faults "$name is now a [[$inst getMaster] getName], not a $master"
    }
  }
  foreach inst [$block getInsts] {
    set name [$inst getName]
    if {![dict exists $masters $name] && [[$inst getMaster] getName] ni $extras} {
      lappend faults "$name ([[$inst getMaster] getName]) was inserted"
    }
  }
  foreach entry $placed {
    lassign $entry name x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      continue
    }
    set now [list {*}[$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]]
    if {$now ne [list $x $y $orient FIRM]} {
      lappend faults "$name moved from {$x $y $orient FIRM} to {$now}"
    }
  }
  if {$faults ne ""} {
    error "the netlist or the groups changed: [join [lrange $faults 0 5] {; }][expr {[llength $faults] > 6 ? " and [expr {[llength $faults] - 6}] more" : ""}]"
  }
}

# Fails unless each net is a block pin with a placed shape: signoff's LVS takes the supplies from them.
proc check_supply_pins {nets} {
  foreach name $nets {
    set net [[ord::get_db_block] findNet $name]
    if {$net eq "NULL"} {
      error "no net $name"
    }
    set shapes 0
    foreach bterm [$net getBTerms] {
      foreach bpin [$bterm getBPins] {
        if {[$bpin getPlacementStatus] ne "NONE"} {
          incr shapes [llength [$bpin getBoxes]]
        }
      }
    }
    if {$shapes == 0} {
      error "$name is no block pin: the power grid has no strap of it"
    }
  }
}

# Reads a report of check_antennas -verbose. Returns {nets gates violated}: the nets listed, the
# gate pins checked on them and the nets with a violated ratio. Fails on a missing file and on any
# line it cannot read.
proc read_antenna_report {path} {
  if {![file isfile $path]} {
    error "no antenna report $path"
  }
  set handle [open $path]
  set lines [split [read $handle] "\n"]
  close $handle
  set number 0
  set nets 0
  set gates 0
  set violated [dict create]
  set net ""
  set pin ""
  set layer ""
  foreach line $lines {
    incr number
    if {[regexp {^Net: (\S+)$} $line -> net]} {
      incr nets
      set pin ""
      set layer ""
    } elseif {$net ne "" && [regexp {^  Pin: +(\S+/\S+) \(\S+\)$} $line -> pin]} {
      incr gates
      set layer ""
    } elseif {$pin ne "" && [regexp {^    Layer: (\S+)$} $line -> layer]} {
    } elseif {$layer ne "" && [regexp {^      (Partial|Cumulative) area ratio: +[0-9]+\.[0-9]+$} $line]} {
    } elseif {$layer ne "" && [regexp {^      Required ratio: +[0-9]+\.[0-9]+ \((Gate|Cumulative|Side|Cumulative side) area\) ?(\(VIOLATED\))?$} $line -> kind flag]} {
      if {$flag ne ""} {
        dict set violated $net 1
      }
    } elseif {$line ne ""} {
      error "$path:$number: cannot read '$line'"
    }
  }
  return [list $nets $gates [dict size $violated]]
}

# Fails unless the antenna report agrees with the count of violating nets that check_antennas
# returned, checks each of the gates expected, and lists no violation. Returns a line for the log.
proc check_antenna_report {path count gates} {
  lassign [read_antenna_report $path] nets checked violated
  if {![string is integer -strict $count] || $count != $violated} {
    error "check_antennas counted '$count' violating nets, but its report $path lists $violated"
  }
  if {$gates == 0} {
    error "no routed gate pin for the antenna check"
  }
  if {$checked != $gates} {
    error "the antenna report $path checks $checked of $gates gate pins: a cell LEF may lack ANTENNAGATEAREA"
  }
  if {$violated != 0} {
    error "the antenna check found $violated violating nets (see $path)"
  }
  return "antenna check: 0 violations, $checked gate pins on $nets nets"
}

# The input pins on routed signal nets, each a gate that the antenna check must see.
proc routed_gate_pins {} {
  set count 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL" || [$net getWire] eq "NULL"} {
      continue
    }
    foreach iterm [$net getITerms] {
      if {[[$iterm getMTerm] getIoType] eq "INPUT"} {
        incr count
      }
    }
  }
  return $count
}

# Places each {pin row} on the die's left edge, on the layer's track nearest the row's middle.
proc place_edge_pins {pins layer_name size} {
  set block [ord::get_db_block]
  set rows [lsort -command compare_rows [$block getRows]]
  set layer [[ord::get_db_tech] findLayer $layer_name]
  if {$layer eq "NULL"} {
    error "the tech LEF has no layer $layer_name"
  }
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL" || [llength [$grid getGridY]] == 0} {
    error "no horizontal tracks on $layer_name"
  }
  foreach entry $pins {
    if {[llength $entry] != 2} {
      error "edge pin '$entry' is not {pin row}"
    }
    lassign $entry name row_index
    if {[$block findBTerm $name] eq "NULL"} {
      error "edge pin $name: no such pin"
    }
    if {![string is integer -strict $row_index] || $row_index < 0 || $row_index >= [llength $rows]} {
      error "edge pin $name: row '$row_index' is not one of the [llength $rows] rows"
    }
    set box [[lindex $rows $row_index] getBBox]
    set middle [expr {([$box yMin] + [$box yMax]) / 2}]
    set best ""
    foreach track [$grid getGridY] {
      if {$best eq "" || abs($track - $middle) < abs($best - $middle)} {
        set best $track
      }
    }
    place_pin -pin_name $name -layer $layer_name -location [list 0 [ord::dbu_to_microns $best]] -pin_size $size \
      -force_to_die_boundary
  }
}
