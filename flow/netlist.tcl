# Simulation netlist of the routed logic

source [file join [file dirname [info script]] routed.tcl]

# Read the routed logic at the typical corner
foreach library $::env(FUSLO_TYP_LIB) {
  read_liberty $library
}
set renamed [read_routed $::env(FUSLO_RESULTS)]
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
