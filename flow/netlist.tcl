# Simulation netlist of the routed logic

source [file join [file dirname [info script]] routed.tcl]

# Read the routed logic at the typical corner
foreach library $::env(FUSLO_TYP_LIB) {
  read_liberty $library
}
load_routed $::env(FUSLO_RESULTS)

# Measure the clock latencies at the Gray crossing
# The replay annotates the SDF's early delays, which carry no derate, so the latencies are the early
# rise arrivals with the SDC's derate removed. They are taken before the renaming, under the flow's names.
unset_timing_derate
sta::find_timing
set latencies {}
set pins {}
foreach {clock pattern place} {
  ref_clk {^counter\.gray_meta\\?\[[0-9]+\\?\]} "the Gray synchroniser"
  div8 {^counter\.gray\\?\[[0-9]+\\?\]} "the Gray flip-flops"
} {
  set entries {}
  set sum 0.0
  foreach pin [get_pins counter.gray*/CLK] {
    set name [get_full_name $pin]
    if {![regexp $pattern $name]} continue
    set arrival [get_property $pin arrival_min_rise]
    lappend entries [format {"%s": %.6f} [string map {\\ \\\\ \" \\\"} $name] $arrival]
    set sum [expr {$sum + $arrival}]
  }
  if {$entries eq {}} {
    error "no clock pin of $place matches $pattern"
  }
  dict set latencies $clock [expr {$sum / [llength $entries]}]
  dict set pins $clock $entries
  puts [format "netlist: %s latency %.4f ns at %s, %d pins" $clock [dict get $latencies $clock] $place \
    [llength $entries]]
}
set difference [expr {[dict get $latencies ref_clk] - [dict get $latencies div8]}]
set report [open $::env(FUSLO_OUT)/latency.json w]
puts $report "\{"
foreach clock {ref_clk div8} {
  puts $report [format "  \"%s\": {\"latency_ns\": %.6f, \"pins\": {%s}}," $clock [dict get $latencies $clock] \
    [join [dict get $pins $clock] {, }]]
}
puts $report [format "  \"difference_ns\": %.6f\n\}" $difference]
close $report
puts [format "netlist: latency difference %.4f ns, written to %s" $difference $::env(FUSLO_OUT)/latency.json]

# Rename for the simulation
set renamed [rename_instances]
puts "netlist: renamed $renamed instances"

# Leave out the cells without signal pins
set block [ord::get_db_block]
set physical {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    set signals 0
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ni {POWER GROUND}} {
        incr signals
      }
    }
    if {$signals == 0} {
      lappend physical [$master getName]
    }
  }
}

# Write the netlist and the typical delays
write_verilog -remove_cells $physical $::env(FUSLO_OUT)/fuslo_logic.v
write_sdf -no_timestamp $::env(FUSLO_OUT)/fuslo_logic.sdf

# List every pin for the dump
# OpenSTA's read_vcd annotates pins, not nets, so the replay dumps each instance's pins and the ports.
set dump [open $::env(FUSLO_OUT)/dump_pins.vh w]
set pins 0
foreach inst [$block getInsts] {
  set names {}
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] ni {POWER GROUND}} {
      lappend names "dut.[$inst getName].[[$iterm getMTerm] getName]"
    }
  }
  if {$names ne {}} {
    puts $dump "\$dumpvars(0, [join $names {, }]);"
    incr pins [llength $names]
  }
}
set ports [dict create]
foreach bterm [$block getBTerms] {
  if {[$bterm getSigType] ni {POWER GROUND}} {
    dict set ports [regsub {\[[0-9]+\]$} [$bterm getName] {}] 1
    incr pins
  }
}
foreach port [dict keys $ports] {
  puts $dump "\$dumpvars(0, dut.$port);"
}
close $dump
puts "netlist: [llength [$block getInsts]] instances, $pins pins to dump"

# Report the clock tree's buffers and inverters
# The tree's buffers drive clock nets, and the dummy loads that balance it drive nothing.
set drivers [dict create]
set loads [dict create]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match {sg13g2_buf_*} $master] && ![string match {sg13g2_inv_*} $master]} continue
  set clocked 0
  set driving 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "CLOCK"} continue
    if {[$iterm isInputSignal]} {
      set clocked 1
    } elseif {[$iterm isOutputSignal]} {
      set driving 1
    }
  }
  if {$driving} {
    dict incr drivers $master
  } elseif {$clocked} {
    dict incr loads $master
  }
}
puts "netlist: clock tree buffers [join [lmap {master count} $drivers {string cat "$count $master"}] {, }],\
 dummy loads [join [lmap {master count} $loads {string cat "$count $master"}] {, }]"
