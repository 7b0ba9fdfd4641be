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

# Report where each pin's activity comes from
# Pins on the clock network take the clock's activity from the SDC, whatever the VCD holds.
set origins [dict create]
foreach pin [get_pins *] {
  dict incr origins [lindex [get_property $pin activity] 2]
}
puts "power: activity origins of the instances' pins: $origins"

# Write the power by group at each corner
# design_power gives internal, switching, leakage and total power for the design, then for the
# sequential, combinational, clock, macro and pad groups.
set entries [list [format {"activity": {"vcd": "%s", "annotated_pins": %d, "pins": %d}} \
  $::env(FUSLO_VCD) $annotated $pins]]
foreach corner $corners {
  report_power -corner $corner
  set power [sta::design_power [sta::find_scene $corner]]
  lappend entries [format {"%s": {"total_w": %.6e, "sequential_w": %.6e, "combinational_w": %.6e, "clock_w": %.6e}} \
    $corner [lindex $power 3] [lindex $power 7] [lindex $power 11] [lindex $power 15]]
}
set report [open $::env(FUSLO_OUT)/power.json w]
puts $report "\{\n  [join $entries ",\n  "]\n\}"
close $report
puts "power: written to $::env(FUSLO_OUT)/power.json"
