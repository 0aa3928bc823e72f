# Port delays count from the built tree's mean arrival, so the constraints are read again
# once the tree exists and timing is repaired here instead of in the flow's own step.
set ::clock_tree_built 1
source $::env(ARTPIPE_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
