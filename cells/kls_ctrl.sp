* =============================================================================
* kls_ctrl.sp    kls_ctrl as routed by the stock flow, in sky130_fd_sc_hd cells
* =============================================================================
* Generated from rtl/kls_ctrl.sv by make build/logic/kls_ctrl.sp: the OpenROAD
* flow of benches/flow.py with flow/, Yosys write_spice in logic/spice.tcl on
* its final Verilog, and the port order of logic/port_order.py.
* Edit the sources and rebuild, never this file.

.SUBCKT kls_ctrl clk rst_n csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rd wr rep ready addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss
X0 clk write_cycle vss vss vdd vdd write_clk sky130_fd_sc_hd__dlclkp_4
X1 clk write_cycle rst_n vss vss vdd vdd wr sky130_fd_sc_hd__dfrtp_1
X2 clk _01_ rst_n vss vss vdd vdd stale sky130_fd_sc_hd__dfstp_1
X3 clk _03_ rst_n vss vss vdd vdd rise_phase sky130_fd_sc_hd__dfrtp_1
X4 clk _02_ rst_n vss vss vdd vdd rep sky130_fd_sc_hd__dfrtp_1
X5 clk _04_ rst_n vss vss vdd vdd rd sky130_fd_sc_hd__dfrtp_1
X6 rise_phase vss vss vdd vdd net2 sky130_fd_sc_hd__buf_2
X7 clk net2 rst_n vss vss vdd vdd fall_phase sky130_fd_sc_hd__dfrtn_1
X8 write_clk din9 rst_n vss vss vdd vdd din_q9 sky130_fd_sc_hd__dfrtp_1
X9 write_clk din8 rst_n vss vss vdd vdd din_q8 sky130_fd_sc_hd__dfrtp_1
X10 write_clk din7 rst_n vss vss vdd vdd din_q7 sky130_fd_sc_hd__dfrtp_1
X11 write_clk din6 rst_n vss vss vdd vdd din_q6 sky130_fd_sc_hd__dfrtp_1
X12 write_clk din5 rst_n vss vss vdd vdd din_q5 sky130_fd_sc_hd__dfrtp_1
X13 write_clk din4 rst_n vss vss vdd vdd din_q4 sky130_fd_sc_hd__dfrtp_1
X14 write_clk din3 rst_n vss vss vdd vdd din_q3 sky130_fd_sc_hd__dfrtp_1
X15 write_clk din2 rst_n vss vss vdd vdd din_q2 sky130_fd_sc_hd__dfrtp_1
X16 write_clk din1 rst_n vss vss vdd vdd din_q1 sky130_fd_sc_hd__dfrtp_1
X17 write_clk din15 rst_n vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfrtp_1
X18 write_clk din14 rst_n vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfrtp_1
X19 write_clk din13 rst_n vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfrtp_1
X20 write_clk din12 rst_n vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfrtp_1
X21 write_clk din11 rst_n vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfrtp_1
X22 write_clk din10 rst_n vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfrtp_1
X23 write_clk din0 rst_n vss vss vdd vdd din_q0 sky130_fd_sc_hd__dfrtp_1
X24 count_clk _09_ rst_n vss vss vdd vdd cycle_count_7_ sky130_fd_sc_hd__dfrtp_1
X25 count_clk _11_ rst_n vss vss vdd vdd cycle_count_6_ sky130_fd_sc_hd__dfrtp_1
X26 count_clk _13_ rst_n vss vss vdd vdd cycle_count_5_ sky130_fd_sc_hd__dfrtp_1
X27 count_clk _15_ rst_n vss vss vdd vdd cycle_count_4_ sky130_fd_sc_hd__dfrtp_1
X28 count_clk _17_ rst_n vss vss vdd vdd cycle_count_3_ sky130_fd_sc_hd__dfrtp_1
X29 count_clk _19_ rst_n vss vss vdd vdd cycle_count_2_ sky130_fd_sc_hd__dfrtp_1
X30 count_clk _20_ rst_n vss vss vdd vdd cycle_count_1_ sky130_fd_sc_hd__dfrtp_1
X31 count_clk _05_ rst_n vss vss vdd vdd cycle_count_0_ sky130_fd_sc_hd__dfrtp_1
X32 clk _00_ vss vss vdd vdd count_clk sky130_fd_sc_hd__dlclkp_1
X33 clk addr3 rst_n vss vss vdd vdd addr_q3 sky130_fd_sc_hd__dfrtp_1
X34 clk addr2 rst_n vss vss vdd vdd addr_q2 sky130_fd_sc_hd__dfrtp_1
X35 clk addr1 rst_n vss vss vdd vdd addr_q1 sky130_fd_sc_hd__dfrtp_1
X36 clk addr0 rst_n vss vss vdd vdd addr_q0 sky130_fd_sc_hd__dfrtp_1
X37 cycle_count_0_ cycle_count_1_ vss vss vdd vdd _18_ _20_ sky130_fd_sc_hd__ha_1
X38 cycle_count_2_ _18_ vss vss vdd vdd _16_ _19_ sky130_fd_sc_hd__ha_1
X39 cycle_count_3_ _16_ vss vss vdd vdd _14_ _17_ sky130_fd_sc_hd__ha_1
X40 cycle_count_4_ _14_ vss vss vdd vdd _12_ _15_ sky130_fd_sc_hd__ha_1
X41 cycle_count_5_ _12_ vss vss vdd vdd _10_ _13_ sky130_fd_sc_hd__ha_1
X42 cycle_count_6_ _10_ vss vss vdd vdd _08_ _11_ sky130_fd_sc_hd__ha_1
X43 cycle_count_7_ _08_ vss vss vdd vdd _06_ _09_ sky130_fd_sc_hd__ha_1
X44 stale vss vss vdd vdd _00_ sky130_fd_sc_hd__inv_1
X45 csb web vss vss vdd vdd _04_ sky130_fd_sc_hd__and2b_2
X46 fall_phase rise_phase vss vss vdd vdd ready sky130_fd_sc_hd__xor2_2
X47 csb net2 vss vss vdd vdd _03_ sky130_fd_sc_hd__xnor2_1
X48 _02_ _07_ vss vss vdd vdd _01_ sky130_fd_sc_hd__nor2_1
X49 stale _06_ vss vss vdd vdd _07_ sky130_fd_sc_hd__nor2_1
X50 web csb stale vss vss vdd vdd _02_ sky130_fd_sc_hd__nor3b_2
X51 web csb vss vss vdd vdd write_cycle sky130_fd_sc_hd__nor2_1
X52 cycle_count_0_ vss vss vdd vdd _05_ sky130_fd_sc_hd__inv_1
.ENDS kls_ctrl
