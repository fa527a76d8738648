# the tree is built, so timing repair sees its latencies
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)
repair_timing_helper
detailed_placement
