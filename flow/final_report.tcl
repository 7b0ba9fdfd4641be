# Corner figures of the routed logic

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
set port [lindex [all_inputs -no_clocks] 0]
lassign [get_property $port activity] rate duty origin
lappend entries [format {"activity": {"port": "%s", "transitions_per_s": %.6e, "duty": %.3f, "origin": "%s"}} \
  [get_full_name $port] $rate $duty $origin]

set report [open $::env(REPORTS_DIR)/6_corners.json w]
puts $report "\{\n  [join $entries ",\n  "]\n\}"
close $report
puts "Corner figures written to $::env(REPORTS_DIR)/6_corners.json"
