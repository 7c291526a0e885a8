# =============================================================================
# post_cts.tcl    port budgets on the built tree, then timing repair
# =============================================================================

set ::clock_tree_built 1
source $::env(KLS_CTRL_SDC)

repair_timing_helper

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
