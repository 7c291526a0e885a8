# =============================================================================
# post_cts.tcl    clock restored and propagated, then timing repair
# =============================================================================

# SDC_FILE is unset by this step, so the constraints come from KLS_CTRL_SDC.
set ::clock_tree_built 1
source $::env(KLS_CTRL_SDC)

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
