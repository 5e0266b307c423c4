# Timing repair after the tree
# Read the SDC again, so that the port budgets count from the built tree.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
