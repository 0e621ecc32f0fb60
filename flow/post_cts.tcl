# Timing repair after the tree, with port budgets from the built tree

set ::clock_tree_built 1
source $::env(BRAIDMON_SDC)

# Synchroniser stages stay flop to flop, so that no hold buffer takes their settling time.
set first_stages [get_nets -regexp {(reset|start|wsel|clear|window|clear_back|window_back)_pipe\[0\]}]
if {[llength $first_stages] != 7} {
    error "found [llength $first_stages] synchroniser first stages, expected 7"
}
set_dont_touch $first_stages

estimate_parasitics -placement
repair_timing_helper
detailed_placement
