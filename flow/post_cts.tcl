# Timing repair after the clock tree

# The SDC is read again with the tree built, so that its port delays count from the mean clock
# arrival at the registers. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(MARCH_BIST_SDC)

repair_timing_helper
detailed_placement
