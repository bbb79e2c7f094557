# Port delays move with the built tree, so read the constraints again before repair.
set ::clock_tree_built 1
source $::env(RAJPIPE_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
