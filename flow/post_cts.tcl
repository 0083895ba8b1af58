# Timing repair after the clock tree, in place of the CTS step's own (SKIP_CTS_REPAIR_TIMING). ORFS has
# unset SDC_FILE by now, so the constraints come in under MAMVO_SDC and are read again with the tree built.
set ::clock_tree_built 1
source $::env(MAMVO_SDC)
repair_timing_helper
detailed_placement
