# The SDC is read again once the tree is built, and timing is repaired on the propagated clock.
set ::clock_tree_built 1
read_sdc $::env(FIELDTRIM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
