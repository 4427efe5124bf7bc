# Read the SDC again now that the tree exists, so that the port delays count
# from the registers' mean clock arrival, then repair timing as the stock CTS
# step would have done.
set ::clock_tree_built 1
source $::env(KRAIT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
