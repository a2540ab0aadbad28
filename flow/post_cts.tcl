# Repair after the clock tree

# Read the SDC again so that the port delays count from the mean clock arrival
set ::clock_tree_built 1
source $::env(CAL_SEARCH_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
