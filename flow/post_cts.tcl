# Timing repair once the tree is built (ORFS POST_CTS_TCL)
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1):
# this one reads the SDC again with clock_tree_built set, so that the clock is
# propagated, and repairs at both corners. ORFS has unset SDC_FILE by now, so
# the SDC comes as LULSAR_SDC.
set ::clock_tree_built 1
source $::env(LULSAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
