# =============================================================================
# constraint.sdc    timing constraints of kls_ctrl
# =============================================================================

source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 -pin Y [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.015 $outputs

# Budgets count from the mean clock arrival at the registers once the tree
# is built, and from the clk port before.
set outside [at_mean_arrival clk]

# The bench and pads change the inputs up to half a period ahead of the
# edge, and din may toggle at the edge itself in a read cycle.
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The decoder and write drivers use 3 ns of the 5 ns clock-high phase at ss,
# so the outputs must settle within 2 ns of the edge.
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
