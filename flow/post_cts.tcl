# Timing repair after the clock tree, with the constraints read again against the built tree

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC's port loads count only once the parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
