# Post-tree timing repair

# Reload the constraints with the tree built
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
