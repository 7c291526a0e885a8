* =============================================================================
* kls_ctrl.sp    kls_ctrl synthesised to sky130_fd_sc_hd cells
* =============================================================================
* Generated from rtl/kls_ctrl.sv by Yosys write_spice in logic/spice.tcl.
* Edit the source and rebuild, never this file.

.SUBCKT kls_ctrl clk rst_n csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rd wr addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss
X0 clk addr2 rst_n vss vss vdd vdd addr_q2 sky130_fd_sc_hd__dfrtp_1
X1 clk addr1 rst_n vss vss vdd vdd addr_q1 sky130_fd_sc_hd__dfrtp_1
X2 clk addr0 rst_n vss vss vdd vdd addr_q0 sky130_fd_sc_hd__dfrtp_1
X3 clk write_cycle rst_n vss vss vdd vdd wr sky130_fd_sc_hd__dfrtp_1
X4 clk _00_ rst_n vss vss vdd vdd rd sky130_fd_sc_hd__dfrtp_1
X5 clk _15_ rst_n vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfrtp_1
X6 clk _16_ rst_n vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfrtp_1
X7 clk _01_ rst_n vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfrtp_1
X8 clk _02_ rst_n vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfrtp_1
X9 clk _03_ rst_n vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfrtp_1
X10 clk _04_ rst_n vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfrtp_1
X11 clk _05_ rst_n vss vss vdd vdd din_q9 sky130_fd_sc_hd__dfrtp_1
X12 clk _06_ rst_n vss vss vdd vdd din_q8 sky130_fd_sc_hd__dfrtp_1
X13 clk _07_ rst_n vss vss vdd vdd din_q7 sky130_fd_sc_hd__dfrtp_1
X14 clk _08_ rst_n vss vss vdd vdd din_q6 sky130_fd_sc_hd__dfrtp_1
X15 clk _09_ rst_n vss vss vdd vdd din_q5 sky130_fd_sc_hd__dfrtp_1
X16 clk _10_ rst_n vss vss vdd vdd din_q4 sky130_fd_sc_hd__dfrtp_1
X17 clk _11_ rst_n vss vss vdd vdd din_q3 sky130_fd_sc_hd__dfrtp_1
X18 clk _12_ rst_n vss vss vdd vdd din_q2 sky130_fd_sc_hd__dfrtp_1
X19 clk _13_ rst_n vss vss vdd vdd din_q1 sky130_fd_sc_hd__dfrtp_1
X20 clk _14_ rst_n vss vss vdd vdd din_q0 sky130_fd_sc_hd__dfrtp_1
X21 clk addr3 rst_n vss vss vdd vdd addr_q3 sky130_fd_sc_hd__dfrtp_1
X22 din_q14 din14 write_cycle vss vss vdd vdd _16_ sky130_fd_sc_hd__mux2_1
X23 din_q15 din15 write_cycle vss vss vdd vdd _15_ sky130_fd_sc_hd__mux2_1
X24 din_q0 din0 write_cycle vss vss vdd vdd _14_ sky130_fd_sc_hd__mux2_1
X25 din_q1 din1 write_cycle vss vss vdd vdd _13_ sky130_fd_sc_hd__mux2_1
X26 din_q2 din2 write_cycle vss vss vdd vdd _12_ sky130_fd_sc_hd__mux2_1
X27 din_q3 din3 write_cycle vss vss vdd vdd _11_ sky130_fd_sc_hd__mux2_1
X28 din_q4 din4 write_cycle vss vss vdd vdd _10_ sky130_fd_sc_hd__mux2_1
X29 din_q5 din5 write_cycle vss vss vdd vdd _09_ sky130_fd_sc_hd__mux2_1
X30 din_q6 din6 write_cycle vss vss vdd vdd _08_ sky130_fd_sc_hd__mux2_1
X31 din_q7 din7 write_cycle vss vss vdd vdd _07_ sky130_fd_sc_hd__mux2_1
X32 din_q8 din8 write_cycle vss vss vdd vdd _06_ sky130_fd_sc_hd__mux2_1
X33 din_q9 din9 write_cycle vss vss vdd vdd _05_ sky130_fd_sc_hd__mux2_1
X34 din_q10 din10 write_cycle vss vss vdd vdd _04_ sky130_fd_sc_hd__mux2_1
X35 din_q11 din11 write_cycle vss vss vdd vdd _03_ sky130_fd_sc_hd__mux2_1
X36 din_q12 din12 write_cycle vss vss vdd vdd _02_ sky130_fd_sc_hd__mux2_1
X37 din_q13 din13 write_cycle vss vss vdd vdd _01_ sky130_fd_sc_hd__mux2_1
X38 web csb vss vss vdd vdd write_cycle sky130_fd_sc_hd__nor2_1
X39 csb web vss vss vdd vdd _00_ sky130_fd_sc_hd__nor2b_1
.ENDS kls_ctrl
