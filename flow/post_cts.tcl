# the flow has unset SDC_FILE by now, so the path comes under a name of its own
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
