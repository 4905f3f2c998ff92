# Repair against the built tree

# Count port delays from the registers' clock arrival
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
