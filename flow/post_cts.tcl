# ==========================================================================
# post_cts.tcl  Timing repair of the self-test after CTS
# ==========================================================================

# The port delays take the tree's mean arrival as their reference, so the
# constraints are read again once the tree exists and before any repair.
set ::clock_tree_built 1
source $::env(MARCH_BIST_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
