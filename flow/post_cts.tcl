# The port delays count from the mean clock arrival at the registers, which exists only
# once the tree is built, so the constraints are read again before the timing repair.
set ::clock_tree_built 1
read_sdc $::env(CAL_FSM_SDC)

repair_timing_helper

# legalise
detailed_placement
check_placement -verbose
