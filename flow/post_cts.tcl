# ------------------------------------------------------------------------------
# post_cts.tcl -- port budgets on the built tree, then repair
# ------------------------------------------------------------------------------

# SDC again, now against the tree
set ::clock_tree_built 1
source $::env(LOMAR_SDC)

# Setup and hold repair
estimate_parasitics -placement
repair_timing_helper

# Legalise
set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
