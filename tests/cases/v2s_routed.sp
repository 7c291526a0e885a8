* =============================================================================
* kls_ctrl.routed.sp    kls_ctrl synthesised to sky130_fd_sc_hd cells
* =============================================================================
* Generated from rtl/kls_ctrl.sv by Yosys write_spice in logic/spice.tcl.
* Edit the source and rebuild, never this file.

.SUBCKT kls_ctrl clk csb rd ready rep rst_n web wr addr0 addr1 addr2 addr3 addr_q0 addr_q1 addr_q2 addr_q3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss
X0 clk write_cycle vss vss vdd vdd write_clk sky130_fd_sc_hd__dlclkp_4
X1 clk write_cycle rst_n vss vss vdd vdd wr sky130_fd_sc_hd__dfrtp_1
.ENDS kls_ctrl
