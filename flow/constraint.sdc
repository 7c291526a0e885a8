# =============================================================================
# constraint.sdc    timing constraints of kls_ctrl
# =============================================================================

# -----------------------------------------------------------------------------
# Budgets (ns from the clk port edge)
# -----------------------------------------------------------------------------

set period         10.0
set input_setup    1.0
set input_hold     0.7
set reset_removal  1.5
set command_settle 1.0
set ready_settle   1.35
set data_settle    1.6

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 -pin Y [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]
set reset  [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

set_input_delay -clock clk -max [expr {$period - $input_setup}] $inputs
set_input_delay -clock clk -min $input_hold                     $inputs
set_input_delay -clock clk -min $reset_removal                  $reset

# fall_phase holds 0, as rise_phase does, until the first rising edge after
# the release, so the release needs no recovery or removal at falling edges.
set_false_path -from $reset -fall_to [get_clocks clk]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

set command [get_ports {rd wr rep addr_q*}]
set ready   [get_ports ready]
set data    [get_ports din_q*]

set_load 0.015 [all_outputs]

set_output_delay -clock clk -max [expr {$period - $command_settle}] $command
set_output_delay -clock clk -min 0.0                               $command
set_output_delay -clock clk -max [expr {$period - $data_settle}]    $data
set_output_delay -clock clk -min 0.0                               $data

# ready rises from the rising edge and falls from the falling one. A fall
# launched at a falling edge is captured at the next falling edge, a period
# later, so its budget is counted back from there.
set_output_delay -clock clk -rise -max [expr {$period - $ready_settle}]             $ready
set_output_delay -clock clk -rise -min 0.0                                          $ready
set_output_delay -clock clk -clock_fall -fall -max [expr {$period - $ready_settle}] $ready -add_delay
set_output_delay -clock clk -clock_fall -fall -min 0.0                              $ready -add_delay

# The XOR behind ready is non-unate, so it shows each phase flop moving
# ready both ways. Only the rise from the rising edge and the fall from the
# falling edge can happen.
set_false_path -rise_from [get_clocks clk] -fall_to $ready
set_false_path -fall_from [get_clocks clk] -rise_to $ready
