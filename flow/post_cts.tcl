# After the clock tree: the SDC again on the built tree, then timing repair and legalisation.
set ::clock_tree_built 1
source $::env(AKITAP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
