# ============================================================================
# post_cts.tcl                 Port budgets on the built tree, then repair
# ============================================================================
# The SDC is read again once the tree exists, so that the host budgets count
# from the mean arrival of clk100 at its registers. The stock repair after
# the tree is skipped (SKIP_CTS_REPAIR_TIMING) and run here instead.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
