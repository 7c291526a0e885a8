* =============================================================================
* kls_ctrl.sp    kls_ctrl as routed by the stock flow, in sky130_fd_sc_hd cells
* =============================================================================
* Generated from rtl/kls_ctrl.sv by Yosys write_spice in logic/spice.tcl.
* Edit the source and rebuild, never this file.

.SUBCKT kls_ctrl clk rst_n csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rd wr ready addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss
X0 clknet_1_1__leaf_clk net2 net3 vss vss vdd vdd wr sky130_fd_sc_hd__dfrtp_1
X1 clknet_1_0__leaf_clk _00_ net3 vss vss vdd vdd rise_phase sky130_fd_sc_hd__dfrtp_1
X2 clknet_1_0__leaf_clk _01_ net3 vss vss vdd vdd rd sky130_fd_sc_hd__dfrtp_1
X3 _18_ vss vss vdd vdd net2 sky130_fd_sc_hd__buf_2
X4 din14 vss vss vdd vdd net9 sky130_fd_sc_hd__dlygate4sd3_1
X5 addr0 vss vss vdd vdd net8 sky130_fd_sc_hd__dlygate4sd3_1
X6 addr1 vss vss vdd vdd net7 sky130_fd_sc_hd__dlygate4sd3_1
X7 addr2 vss vss vdd vdd net6 sky130_fd_sc_hd__dlygate4sd3_1
X8 addr3 vss vss vdd vdd net5 sky130_fd_sc_hd__dlygate4sd3_1
X9 rst_n vss vss vdd vdd net4 sky130_fd_sc_hd__dlygate4sd3_1
X10 net4 vss vss vdd vdd net3 sky130_fd_sc_hd__buf_8
X11 din4 vss vss vdd vdd net25 sky130_fd_sc_hd__dlygate4sd3_1
X12 csb vss vss vdd vdd net24 sky130_fd_sc_hd__dlygate4sd3_1
X13 din0 vss vss vdd vdd net23 sky130_fd_sc_hd__dlygate4sd3_1
X14 din3 vss vss vdd vdd net22 sky130_fd_sc_hd__dlygate4sd3_1
X15 din11 vss vss vdd vdd net21 sky130_fd_sc_hd__dlygate4sd3_1
X16 din10 vss vss vdd vdd net20 sky130_fd_sc_hd__dlygate4sd3_1
X17 din6 vss vss vdd vdd net19 sky130_fd_sc_hd__dlygate4sd3_1
X18 din7 vss vss vdd vdd net18 sky130_fd_sc_hd__dlygate4sd3_1
X19 din5 vss vss vdd vdd net17 sky130_fd_sc_hd__dlygate4sd3_1
X20 din8 vss vss vdd vdd net16 sky130_fd_sc_hd__dlygate4sd3_1
X21 din9 vss vss vdd vdd net15 sky130_fd_sc_hd__dlygate4sd3_1
X22 din1 vss vss vdd vdd net14 sky130_fd_sc_hd__dlygate4sd3_1
X23 din12 vss vss vdd vdd net13 sky130_fd_sc_hd__dlygate4sd3_1
X24 din13 vss vss vdd vdd net12 sky130_fd_sc_hd__dlygate4sd3_1
X25 din2 vss vss vdd vdd net11 sky130_fd_sc_hd__dlygate4sd3_1
X26 din15 vss vss vdd vdd net10 sky130_fd_sc_hd__dlygate4sd3_1
X27 clknet_1_0__leaf_clk rise_phase rst_n vss vss vdd vdd fall_phase sky130_fd_sc_hd__dfrtn_1
X28 clknet_1_1__leaf_clk _04_ net3 vss vss vdd vdd din_q9 sky130_fd_sc_hd__dfrtp_1
X29 clknet_1_1__leaf_clk _05_ net3 vss vss vdd vdd din_q8 sky130_fd_sc_hd__dfrtp_1
X30 clknet_1_1__leaf_clk _06_ net3 vss vss vdd vdd din_q7 sky130_fd_sc_hd__dfrtp_1
X31 clknet_1_1__leaf_clk _07_ net3 vss vss vdd vdd din_q6 sky130_fd_sc_hd__dfrtp_1
X32 clknet_1_1__leaf_clk _08_ net3 vss vss vdd vdd din_q5 sky130_fd_sc_hd__dfrtp_1
X33 clknet_1_1__leaf_clk _09_ net3 vss vss vdd vdd din_q4 sky130_fd_sc_hd__dfrtp_1
X34 clknet_1_1__leaf_clk _10_ net3 vss vss vdd vdd din_q3 sky130_fd_sc_hd__dfrtp_1
X35 clknet_1_0__leaf_clk _11_ net3 vss vss vdd vdd din_q2 sky130_fd_sc_hd__dfrtp_1
X36 clknet_1_1__leaf_clk _12_ net3 vss vss vdd vdd din_q1 sky130_fd_sc_hd__dfrtp_1
X37 clknet_1_0__leaf_clk _17_ net3 vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfrtp_1
X38 clknet_1_0__leaf_clk _14_ net3 vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfrtp_1
X39 clknet_1_0__leaf_clk _15_ net3 vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfrtp_1
X40 clknet_1_0__leaf_clk _16_ net3 vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfrtp_1
X41 clknet_1_1__leaf_clk _02_ net3 vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfrtp_1
X42 clknet_1_1__leaf_clk _03_ net3 vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfrtp_1
X43 clknet_1_0__leaf_clk _13_ net3 vss vss vdd vdd din_q0 sky130_fd_sc_hd__dfrtp_1
X44 clknet_1_1__leaf_clk vss vss vdd vdd open_0 sky130_fd_sc_hd__clkinv_1
X45 clknet_0_clk vss vss vdd vdd clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_8
X46 clknet_0_clk vss vss vdd vdd clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_8
X47 clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8
X48 clknet_1_0__leaf_clk net5 net3 vss vss vdd vdd addr_q3 sky130_fd_sc_hd__dfrtp_1
X49 clknet_1_0__leaf_clk net6 net3 vss vss vdd vdd addr_q2 sky130_fd_sc_hd__dfrtp_1
X50 clknet_1_0__leaf_clk net7 net3 vss vss vdd vdd addr_q1 sky130_fd_sc_hd__dfrtp_1
X51 clknet_1_0__leaf_clk net8 net3 vss vss vdd vdd addr_q0 sky130_fd_sc_hd__dfrtp_1
X52 rise_phase fall_phase vss vss vdd vdd ready sky130_fd_sc_hd__xor2_2
X53 din_q15 net10 net2 vss vss vdd vdd _17_ sky130_fd_sc_hd__mux2_2
X54 din_q12 net13 net2 vss vss vdd vdd _16_ sky130_fd_sc_hd__mux2_2
X55 din_q13 net12 net2 vss vss vdd vdd _15_ sky130_fd_sc_hd__mux2_2
X56 din_q14 net9 net2 vss vss vdd vdd _14_ sky130_fd_sc_hd__mux2_2
X57 din_q0 net23 net2 vss vss vdd vdd _13_ sky130_fd_sc_hd__mux2_2
X58 din_q1 net14 net2 vss vss vdd vdd _12_ sky130_fd_sc_hd__mux2_2
X59 din_q2 net11 net2 vss vss vdd vdd _11_ sky130_fd_sc_hd__mux2_2
X60 din_q3 net22 net2 vss vss vdd vdd _10_ sky130_fd_sc_hd__mux2_4
X61 din_q4 net25 net2 vss vss vdd vdd _09_ sky130_fd_sc_hd__mux2_4
X62 din_q5 net17 net2 vss vss vdd vdd _08_ sky130_fd_sc_hd__mux2_4
X63 din_q6 net19 net2 vss vss vdd vdd _07_ sky130_fd_sc_hd__mux2_4
X64 din_q7 net18 net2 vss vss vdd vdd _06_ sky130_fd_sc_hd__mux2_4
X65 din_q8 net16 net2 vss vss vdd vdd _05_ sky130_fd_sc_hd__mux2_4
X66 din_q9 net15 net2 vss vss vdd vdd _04_ sky130_fd_sc_hd__mux2_4
X67 din_q10 net20 net2 vss vss vdd vdd _03_ sky130_fd_sc_hd__mux2_4
X68 din_q11 net21 net2 vss vss vdd vdd _02_ sky130_fd_sc_hd__mux2_4
X69 csb web vss vss vdd vdd _01_ sky130_fd_sc_hd__and2b_2
X70 csb web vss vss vdd vdd _18_ sky130_fd_sc_hd__nor2_4
X71 rise_phase net24 vss vss vdd vdd _00_ sky130_fd_sc_hd__xnor2_1
.ENDS kls_ctrl
