# ============================================================================
# post_cts.tcl   timing repair on the built clock tree
# ============================================================================
# SDC_FILE is unset by this step, so the constraints come in as LT_SDC.
set ::clock_tree_built 1
read_sdc $::env(LT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
