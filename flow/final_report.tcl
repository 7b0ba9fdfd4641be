# Corner figures of the routed logic

# Set the activity of a locked loop
# The bus and the reset hold still while the loop runs, and bb_up changes on about half of the
# reference edges. OpenSTA's default would toggle every input at a tenth of the fastest clock.
# The density is in transitions per library time unit (ns), since -activity with -clock still
# scaled by the fastest clock (div8) here.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports bb_up] -density [expr {0.5 / 8.0}] -duty 0.5

# Write the worst slack and the power at each Liberty corner
# The flow's metrics keep one worst slack over both corners and one power figure, so each corner is written here.
set entries [list {"generated": "by flow/final_report.tcl in the final report of the OpenROAD flow"}]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  set power [lindex [sta::design_power $scene] 3]
  lappend entries [format {"%s": {"setup_slack_ns": %.4f, "hold_slack_ns": %.4f, "power_w": %.6e}} \
    $corner $setup $hold $power]
}

# Record the activity that the power assumes
set port [get_ports bb_up]
lassign [get_property $port activity] rate duty origin
lappend entries [format {"activity": {"port": "%s", "transitions_per_s": %.6e, "duty": %.3f, "origin": "%s"}} \
  [get_full_name $port] $rate $duty $origin]

set report [open $::env(REPORTS_DIR)/6_corners.json w]
puts $report "\{\n  [join $entries ",\n  "]\n\}"
close $report
puts "Corner figures written to $::env(REPORTS_DIR)/6_corners.json"
