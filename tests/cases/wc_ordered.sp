* =============================================================================
* wc_ordered.sp    small kls_ctrl in the macro's port order
* =============================================================================

.SUBCKT kls_ctrl clk din0 din_q0 vdd vss
X0 clk din0 vss vss vdd vdd count_0_ sky130_fd_sc_hd__dfxtp_1
X1 count_0_ vss vss vdd vdd din_q0 sky130_fd_sc_hd__inv_1
.ENDS kls_ctrl
