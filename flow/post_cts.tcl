# The SDC is read again once the tree is built, so that the repair sees a propagated clock.
# ORFS has unset SDC_FILE by this step, so its path comes in SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
