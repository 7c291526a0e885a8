* =============================================================================
* kls_ctrl.sp    kls_ctrl as routed by the stock flow, in sky130_fd_sc_hd cells
* =============================================================================
* Generated from rtl/kls_ctrl.sv by make build/logic/kls_ctrl.sp: the OpenROAD
* flow of benches/flow.py with flow/, Yosys write_spice in logic/spice.tcl on
* its final Verilog, the port order of logic/port_order.py and the routed
* wire capacitance of logic/wire_caps.py.
* Edit the sources and rebuild, never this file.

.SUBCKT kls_ctrl clk rst_n csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rd wr rep ready addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss
X0 clk write_cycle vss vss vdd vdd write_clk sky130_fd_sc_hd__dlclkp_4
X1 clk write_cycle rst_n vss vss vdd vdd wr sky130_fd_sc_hd__dfrtp_1
X2 clk _01_ rst_n vss vss vdd vdd stale sky130_fd_sc_hd__dfstp_1
X3 clk _03_ rst_n vss vss vdd vdd rise_phase sky130_fd_sc_hd__dfrtp_1
X4 clk _02_ rst_n vss vss vdd vdd rep sky130_fd_sc_hd__dfrtp_1
X5 rise_phase vss vss vdd vdd net3 sky130_fd_sc_hd__buf_2
X6 clk _04_ rst_n vss vss vdd vdd rd sky130_fd_sc_hd__dfrtp_1
X7 net3 vss vss vdd vdd net2 sky130_fd_sc_hd__buf_2
X8 clk net2 rst_n vss vss vdd vdd fall_phase sky130_fd_sc_hd__dfrtn_1
X9 write_clk din9 rst_n vss vss vdd vdd din_q9 sky130_fd_sc_hd__dfrtp_1
X10 write_clk din8 rst_n vss vss vdd vdd din_q8 sky130_fd_sc_hd__dfrtp_1
X11 write_clk din7 rst_n vss vss vdd vdd din_q7 sky130_fd_sc_hd__dfrtp_1
X12 write_clk din6 rst_n vss vss vdd vdd din_q6 sky130_fd_sc_hd__dfrtp_1
X13 write_clk din5 rst_n vss vss vdd vdd din_q5 sky130_fd_sc_hd__dfrtp_1
X14 write_clk din4 rst_n vss vss vdd vdd din_q4 sky130_fd_sc_hd__dfrtp_1
X15 write_clk din3 rst_n vss vss vdd vdd din_q3 sky130_fd_sc_hd__dfrtp_1
X16 write_clk din2 rst_n vss vss vdd vdd din_q2 sky130_fd_sc_hd__dfrtp_1
X17 write_clk din1 rst_n vss vss vdd vdd din_q1 sky130_fd_sc_hd__dfrtp_1
X18 write_clk din15 rst_n vss vss vdd vdd din_q15 sky130_fd_sc_hd__dfrtp_1
X19 write_clk din14 rst_n vss vss vdd vdd din_q14 sky130_fd_sc_hd__dfrtp_1
X20 write_clk din13 rst_n vss vss vdd vdd din_q13 sky130_fd_sc_hd__dfrtp_1
X21 write_clk din12 rst_n vss vss vdd vdd din_q12 sky130_fd_sc_hd__dfrtp_1
X22 write_clk din11 rst_n vss vss vdd vdd din_q11 sky130_fd_sc_hd__dfrtp_1
X23 write_clk din10 rst_n vss vss vdd vdd din_q10 sky130_fd_sc_hd__dfrtp_1
X24 write_clk din0 rst_n vss vss vdd vdd din_q0 sky130_fd_sc_hd__dfrtp_1
X25 count_clk _19_ rst_n vss vss vdd vdd count_low_1_ sky130_fd_sc_hd__dfrtp_1
X26 count_clk _06_ rst_n vss vss vdd vdd count_low_0_ sky130_fd_sc_hd__dfrtp_1
X27 carry_clk _15_ rst_n vss vss vdd vdd count_high_5_ sky130_fd_sc_hd__dfrtp_1
X28 carry_clk _12_ rst_n vss vss vdd vdd count_high_4_ sky130_fd_sc_hd__dfrtp_1
X29 carry_clk _14_ rst_n vss vss vdd vdd count_high_3_ sky130_fd_sc_hd__dfrtp_1
X30 carry_clk _17_ rst_n vss vss vdd vdd count_high_2_ sky130_fd_sc_hd__dfrtp_1
X31 carry_clk _18_ rst_n vss vss vdd vdd count_high_1_ sky130_fd_sc_hd__dfrtp_1
X32 carry_clk _05_ rst_n vss vss vdd vdd count_high_0_ sky130_fd_sc_hd__dfrtp_1
X33 clk _00_ vss vss vdd vdd count_clk sky130_fd_sc_hd__dlclkp_1
X34 count_clk _08_ vss vss vdd vdd carry_clk sky130_fd_sc_hd__dlclkp_1
X35 clk addr3 rst_n vss vss vdd vdd addr_q3 sky130_fd_sc_hd__dfrtp_1
X36 clk addr2 rst_n vss vss vdd vdd addr_q2 sky130_fd_sc_hd__dfrtp_1
X37 clk addr1 rst_n vss vss vdd vdd addr_q1 sky130_fd_sc_hd__dfrtp_1
X38 clk addr0 rst_n vss vss vdd vdd addr_q0 sky130_fd_sc_hd__dfrtp_1
X39 count_low_0_ count_low_1_ vss vss vdd vdd _08_ _19_ sky130_fd_sc_hd__ha_1
X40 count_high_0_ count_high_1_ vss vss vdd vdd _16_ _18_ sky130_fd_sc_hd__ha_1
X41 count_high_2_ _16_ vss vss vdd vdd _13_ _17_ sky130_fd_sc_hd__ha_1
X42 count_high_5_ _11_ vss vss vdd vdd _07_ _15_ sky130_fd_sc_hd__ha_1
X43 count_high_3_ _13_ vss vss vdd vdd _10_ _14_ sky130_fd_sc_hd__ha_1
X44 count_high_4_ _10_ vss vss vdd vdd _11_ _12_ sky130_fd_sc_hd__ha_1
X45 count_low_0_ vss vss vdd vdd _06_ sky130_fd_sc_hd__inv_1
X46 csb web vss vss vdd vdd _04_ sky130_fd_sc_hd__nor2b_1
X47 fall_phase rise_phase vss vss vdd vdd ready sky130_fd_sc_hd__xor2_2
X48 csb net2 vss vss vdd vdd _03_ sky130_fd_sc_hd__xnor2_1
X49 _00_ write_cycle _09_ vss vss vdd vdd _01_ sky130_fd_sc_hd__o21ai_2
X50 stale _07_ _08_ vss vss vdd vdd _09_ sky130_fd_sc_hd__nand3b_1
X51 _00_ web csb vss vss vdd vdd _02_ sky130_fd_sc_hd__nor3_1
X52 web csb vss vss vdd vdd write_cycle sky130_fd_sc_hd__nor2_1
X53 stale vss vss vdd vdd _00_ sky130_fd_sc_hd__inv_2
X54 count_high_0_ vss vss vdd vdd _05_ sky130_fd_sc_hd__inv_1
* -----------------------------------------------------------------------------
* Routed wire
* -----------------------------------------------------------------------------

* Total capacitance of each routed net from OpenRCX (6_final.spef), to vss
cw__00_           _00_           vss  3.11f
cw__01_           _01_           vss  0.72f
cw__02_           _02_           vss  0.21f
cw__03_           _03_           vss  0.51f
cw__04_           _04_           vss  1.34f
cw__05_           _05_           vss  0.24f
cw__06_           _06_           vss  1.83f
cw__07_           _07_           vss  3.69f
cw__08_           _08_           vss  2.71f
cw__09_           _09_           vss  1.20f
cw__10_           _10_           vss  0.95f
cw__11_           _11_           vss  0.64f
cw__12_           _12_           vss  0.78f
cw__13_           _13_           vss  0.85f
cw__14_           _14_           vss  0.57f
cw__15_           _15_           vss  1.00f
cw__16_           _16_           vss  0.62f
cw__17_           _17_           vss  0.43f
cw__18_           _18_           vss  0.98f
cw__19_           _19_           vss  0.89f
cw_addr0          addr0          vss  1.70f
cw_addr1          addr1          vss  1.00f
cw_addr2          addr2          vss  1.97f
cw_addr3          addr3          vss  2.00f
cw_addr_q0        addr_q0        vss  1.22f
cw_addr_q1        addr_q1        vss  1.29f
cw_addr_q2        addr_q2        vss  1.51f
cw_addr_q3        addr_q3        vss  1.48f
cw_carry_clk      carry_clk      vss  5.22f
cw_clk            clk            vss  12.08f
cw_count_clk      count_clk      vss  1.17f
cw_count_high_0_  count_high_0_  vss  1.20f
cw_count_high_1_  count_high_1_  vss  0.41f
cw_count_high_2_  count_high_2_  vss  0.87f
cw_count_high_3_  count_high_3_  vss  0.79f
cw_count_high_4_  count_high_4_  vss  0.32f
cw_count_high_5_  count_high_5_  vss  0.59f
cw_count_low_0_   count_low_0_   vss  1.14f
cw_count_low_1_   count_low_1_   vss  0.66f
cw_csb            csb            vss  3.53f
cw_din0           din0           vss  2.04f
cw_din1           din1           vss  2.23f
cw_din10          din10          vss  1.56f
cw_din11          din11          vss  2.53f
cw_din12          din12          vss  1.80f
cw_din13          din13          vss  1.83f
cw_din14          din14          vss  1.87f
cw_din15          din15          vss  3.99f
cw_din2           din2           vss  1.92f
cw_din3           din3           vss  1.84f
cw_din4           din4           vss  2.30f
cw_din5           din5           vss  2.07f
cw_din6           din6           vss  1.78f
cw_din7           din7           vss  2.89f
cw_din8           din8           vss  2.06f
cw_din9           din9           vss  1.81f
cw_din_q0         din_q0         vss  1.07f
cw_din_q1         din_q1         vss  1.20f
cw_din_q10        din_q10        vss  3.15f
cw_din_q11        din_q11        vss  2.74f
cw_din_q12        din_q12        vss  0.76f
cw_din_q13        din_q13        vss  1.10f
cw_din_q14        din_q14        vss  1.47f
cw_din_q15        din_q15        vss  1.41f
cw_din_q2         din_q2         vss  1.16f
cw_din_q3         din_q3         vss  1.31f
cw_din_q4         din_q4         vss  1.87f
cw_din_q5         din_q5         vss  3.67f
cw_din_q6         din_q6         vss  1.02f
cw_din_q7         din_q7         vss  2.20f
cw_din_q8         din_q8         vss  1.43f
cw_din_q9         din_q9         vss  1.30f
cw_fall_phase     fall_phase     vss  0.64f
cw_net2           net2           vss  1.14f
cw_net3           net3           vss  2.53f
cw_rd             rd             vss  2.03f
cw_ready          ready          vss  0.88f
cw_rep            rep            vss  2.02f
cw_rise_phase     rise_phase     vss  0.77f
cw_rst_n          rst_n          vss  25.79f
cw_stale          stale          vss  1.12f
cw_web            web            vss  3.15f
cw_wr             wr             vss  2.27f
cw_write_clk      write_clk      vss  13.31f
cw_write_cycle    write_cycle    vss  3.77f

.ENDS kls_ctrl
