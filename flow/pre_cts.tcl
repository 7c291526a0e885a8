# =============================================================================
# pre_cts.tcl    padding, and the clock hidden from the tree builder
# =============================================================================

source [file join [file dirname [info script]] padding.tcl]

# The clk port drives eight flops and the clock gate, and the gate drives the
# 16 data flops. The tree builder puts at least two buffer levels under any
# clock net, which would add about 0.4 ns to every output at the slow corner,
# so it is shown no clock. post_cts.tcl defines the clock again.
delete_clock [all_clocks]
