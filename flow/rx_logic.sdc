# Receiver logic constraints in the flow

source $::env(RX_LOGIC_CONSTRAINTS)

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
