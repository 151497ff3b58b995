# TIMING REPAIR AFTER THE TREE
# The stock repair after the tree is skipped so that the constraints are read again with
# the tree built first. SDC_FILE is unset at this stage, hence our own variable.
set ::clock_tree_built 1
read_sdc $::env(PHEASANT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
