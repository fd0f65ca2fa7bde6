# ============================================================================
# lobrf_seq_post_cts.tcl  port budgets from the built tree, then repair
# ============================================================================

# The SDC is read again now that the tree exists, so that the port delays
# count from the mean clock arrival at the registers.
set ::clock_tree_built 1
source $::env(LOBRF_SEQ_SDC)

# The SDC sets the port loads again, which are timed only once the
# parasitics are estimated afresh.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
