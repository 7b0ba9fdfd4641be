# Power of the routed logic with the locked run's activity

source [file join [file dirname [info script]] routed.tcl]

# Read the routed logic at the typical, slow and fast corners
set corners {typ slow fast}
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env(FUSLO_[string toupper $corner]_LIB) {
    read_liberty -corner $corner $library
  }
}
set renamed [read_routed $::env(FUSLO_RESULTS)]
puts "power: renamed $renamed instances"

# Annotate the replay's activity
read_vcd -scope tb/dut $::env(FUSLO_VCD)
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation

# Count the pins that the VCD annotated out of all that the report lists
set pins 0
set annotated 0
foreach {line origin count} [regexp -all -inline -line {^\s*(\w+)\s+(\d+)\s*$} $annotation] {
  incr pins $count
  if {$origin eq "vcd"} {
    set annotated $count
  }
}
puts "power: $annotated of $pins pins annotated from the VCD"

# Count where the pins' activity comes from, on the clock network and off it
proc activity_origins {} {
  set origins [dict create clock {} data {}]
  foreach pin [get_pins *] {
    set network [expr {[sta::is_clock $pin] ? "clock" : "data"}]
    dict with origins {
      dict incr $network [lindex [get_property $pin activity] 2]
    }
  }
  return $origins
}

# Find the clock gates and the pins that each clock port drives
set clock_gate_cells {sg13g2_lgcp_1 sg13g2_slgcp_1}
set gates {}
foreach inst [get_cells *] {
  if {[get_property $inst ref_name] in $clock_gate_cells} {
    lappend gates [get_full_name $inst]
  }
}
set gates [lsort $gates]
set clock_loads [dict create]
foreach clock [all_clocks] {
  set name [get_name $clock]
  set net [get_nets $name]
  dict set clock_loads $name [lmap pin [get_pins -of_objects $net -filter "direction == input"] {get_full_name $pin}]
}

# Find the first flip-flop clock pin behind a clock pin, through the tree's buffers
proc first_sink {pin} {
  set block [ord::get_db_block]
  set net [get_nets -of_objects [get_pins $pin]]
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set inst [get_cells -of_objects $load]
    if {[[[$block findInst [get_full_name $inst]] getMaster] isSequential]} {
      return [get_full_name $load]
    }
  }
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    foreach output [get_pins -of_objects [get_cells -of_objects $load] -filter "direction == output"] {
      set sink [first_sink [get_full_name $output]]
      if {$sink ne ""} {
        return $sink
      }
    }
  }
  return ""
}

# Read the activity of a pin as frequency and duty
proc pin_activity {pin} {
  lassign [get_property [get_pins $pin] activity] density duty origin
  return [format {{"pin": "%s", "frequency_mhz": %.4f, "duty": %.4f, "origin": "%s"}} \
    $pin [expr {$density / 2e6}] $duty $origin]
}

# Read the clocks' and the gated branches' activity
proc clock_activity {} {
  global clock_loads gates
  set entries {}
  dict for {name loads} $clock_loads {
    set period [get_property [get_clocks $name] period]
    lappend entries [format {"%s": {"period_ns": %.6f, "load": %s}} $name $period [pin_activity [lindex $loads 0]]]
  }
  set branches {}
  foreach gate $gates {
    lappend branches [format {"%s": {"clock": %s, "gated": %s, "sink": %s}} $gate \
      [pin_activity $gate/CLK] [pin_activity $gate/GCLK] [pin_activity [first_sink $gate/GCLK]]]
  }
  lappend entries "\"gates\": \{\n      [join $branches ",\n      "]\n    \}"
  return "\{\n    [join $entries ",\n    "]\n  \}"
}

# Total the power by OpenSTA's groups at each corner
# design_power gives internal, switching, leakage and total power for the design, then for the
# sequential, combinational, clock, macro and pad groups.
proc corner_totals {corners} {
  set entries {}
  foreach corner $corners {
    set power [sta::design_power [sta::find_scene $corner]]
    lappend entries [format {"%s": {"total_w": %.6e, "sequential_w": %.6e, "combinational_w": %.6e, "clock_w": %.6e}} \
      $corner [lindex $power 3] [lindex $power 7] [lindex $power 11] [lindex $power 15]]
    puts "power: $corner corner total [format %.4f [expr {[lindex $power 3] * 1e3}]] mW"
  }
  return $entries
}

# Estimate the power with the SDC's clocks
set origins [activity_origins]
puts "power: activity origins with the SDC's clocks: $origins"
set sdc_activity [clock_activity]
set sdc_totals [corner_totals $corners]

# Take each clock's period from its edges in the replay
# The pins that a clock port reaches without a clock gate between are never annotated from the VCD:
# OpenSTA gives them two transitions in each period of the SDC's clock. Redefining a clock keeps the
# exceptions that name it.
set periods [dict create {*}$::env(FUSLO_CLOCK_PERIODS)]
foreach name [dict keys $clock_loads] {
  if {![dict exists $periods $name]} {
    error "no replay period for the clock $name"
  }
  set period [dict get $periods $name]
  puts "power: $name period [get_property [get_clocks $name] period] ns in the SDC, $period ns in the replay"
  create_clock -name $name -period $period [get_ports $name]
}
set_propagated_clock [all_clocks]

# Estimate the power with the replay's clocks
set origins [activity_origins]
puts "power: activity origins with the replay's clocks: $origins"
set replay_activity [clock_activity]
set replay_totals [corner_totals $corners]

# Write the design's power by group, before and after the clock periods
set entries [list [format {"activity": {"vcd": "%s", "annotated_pins": %d, "pins": %d}} \
  $::env(FUSLO_VCD) $annotated $pins]]
lappend entries "\"sdc_clocks\": \{\n    [join $sdc_totals ",\n    "]\n  \}"
lappend entries "\"sdc_clock_activity\": $sdc_activity" "\"clock_activity\": $replay_activity"
lappend entries {*}$replay_totals
set report [open $::env(FUSLO_OUT)/power.json w]
puts $report "\{\n  [join $entries ",\n  "]\n\}"
close $report
puts "power: written to $::env(FUSLO_OUT)/power.json"

# List each master's signal pins and kind
set block [ord::get_db_block]
set masters [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {[dict exists $masters $name]} continue
  set inputs {}
  set outputs {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {POWER GROUND}} continue
    if {[$mterm getIoType] eq "OUTPUT"} {
      lappend outputs "\"[$mterm getName]\""
    } else {
      lappend inputs "\"[$mterm getName]\""
    }
  }
  if {$name in $clock_gate_cells} {
    set kind clock_gate
  } elseif {[$master isSequential]} {
    set kind sequential
  } else {
    set kind combinational
  }
  dict set masters $name [format {{"kind": "%s", "inputs": [%s], "outputs": [%s]}} \
    $kind [join $inputs ", "] [join $outputs ", "]]
}

# Write each instance's power at each corner
# An instance is in OpenSTA's clock group when every output pin, if it has any, is on the clock network.
set instances [dict create]
foreach inst [get_cells *] {
  set clock 1
  foreach pin [get_pins -quiet -of_objects $inst -filter "direction == output"] {
    if {![sta::is_clock $pin]} {
      set clock 0
      break
    }
  }
  dict set instances [get_full_name $inst] [list $inst [get_property $inst ref_name] $clock]
}
foreach corner $corners {
  set scene [sta::find_scene $corner]
  sta::design_power $scene
  dict for {name entry} $instances {
    lassign [sta::instance_power [lindex $entry 0] $scene] internal switching leakage
    dict lappend instances $name [format {[%.6e, %.6e, %.6e]} $internal $switching $leakage]
  }
}
set lines {}
dict for {name entry} $instances {
  lassign $entry inst cell clock
  set powers {}
  foreach corner $corners value [lrange $entry 3 end] {
    lappend powers "\"$corner\": $value"
  }
  lappend lines [format {"%s": {"cell": "%s", "clock": %s, "power_w": {%s}}} \
    $name $cell [expr {$clock ? "true" : "false"}] [join $powers ", "]]
}
set report [open $::env(FUSLO_OUT)/instance_power.json w]
puts $report "\{\n  \"corners\": \[\"[join $corners {", "}]\"\],"
puts $report "  \"design\": \{\n    [join $replay_totals ",\n    "]\n  \},"
puts $report "  \"cells\": \{\n    [join [lmap {name entry} $masters {string cat "\"$name\": $entry"}] ",\n    "]\n  \},"
puts $report "  \"instances\": \{\n    [join $lines ",\n    "]\n  \}\n\}"
close $report
puts "power: [dict size $instances] instances written to $::env(FUSLO_OUT)/instance_power.json"
