# Corner figures of the routed logic

# Write the worst slack at each Liberty corner
# The flow's metrics keep one worst slack over both corners, so each corner is written here.
# The power is estimated after the flow, with the activity of a gate-level replay (benches/flow.py).
set entries [list {"generated": "by flow/final_report.tcl in the final report of the OpenROAD flow"}]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  lappend entries [format {"%s": {"setup_slack_ns": %.4f, "hold_slack_ns": %.4f}} $corner $setup $hold]
}

set report [open $::env(REPORTS_DIR)/6_corners.json w]
puts $report "\{\n  [join $entries ",\n  "]\n\}"
close $report
puts "Corner figures written to $::env(REPORTS_DIR)/6_corners.json"
