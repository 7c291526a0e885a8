kaplinestore macro bench: checkerboard and inverse at 100 MHz

* =============================================================================
* macro.sp    whole macro writes and reads back every word
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply  vdd_source  0           {vdd}
rsupply  vdd_source  vdd         1
vwordln  vwl_source  0           {vwl}
rwordln  vwl_source  vwl         1

* -----------------------------------------------------------------------------
* Stimulus through kit inverters
* -----------------------------------------------------------------------------

.include macro_stimulus.sp

xiclk   s_clk    vss vss vdd vdd  clk    sky130_fd_sc_hd__inv_8
xirst   s_rst_n  vss vss vdd vdd  rst_n  sky130_fd_sc_hd__inv_2
xicsb   s_csb    vss vss vdd vdd  csb    sky130_fd_sc_hd__inv_2
xiweb   s_web    vss vss vdd vdd  web    sky130_fd_sc_hd__inv_2
xia0    s_addr0  vss vss vdd vdd  addr0  sky130_fd_sc_hd__inv_2
xia1    s_addr1  vss vss vdd vdd  addr1  sky130_fd_sc_hd__inv_2
xia2    s_addr2  vss vss vdd vdd  addr2  sky130_fd_sc_hd__inv_2
xia3    s_addr3  vss vss vdd vdd  addr3  sky130_fd_sc_hd__inv_2
xid0    s_din0   vss vss vdd vdd  din0   sky130_fd_sc_hd__inv_2
xid1    s_din1   vss vss vdd vdd  din1   sky130_fd_sc_hd__inv_2
xid2    s_din2   vss vss vdd vdd  din2   sky130_fd_sc_hd__inv_2
xid3    s_din3   vss vss vdd vdd  din3   sky130_fd_sc_hd__inv_2
xid4    s_din4   vss vss vdd vdd  din4   sky130_fd_sc_hd__inv_2
xid5    s_din5   vss vss vdd vdd  din5   sky130_fd_sc_hd__inv_2
xid6    s_din6   vss vss vdd vdd  din6   sky130_fd_sc_hd__inv_2
xid7    s_din7   vss vss vdd vdd  din7   sky130_fd_sc_hd__inv_2
xid8    s_din8   vss vss vdd vdd  din8   sky130_fd_sc_hd__inv_2
xid9    s_din9   vss vss vdd vdd  din9   sky130_fd_sc_hd__inv_2
xid10   s_din10  vss vss vdd vdd  din10  sky130_fd_sc_hd__inv_2
xid11   s_din11  vss vss vdd vdd  din11  sky130_fd_sc_hd__inv_2
xid12   s_din12  vss vss vdd vdd  din12  sky130_fd_sc_hd__inv_2
xid13   s_din13  vss vss vdd vdd  din13  sky130_fd_sc_hd__inv_2
xid14   s_din14  vss vss vdd vdd  din14  sky130_fd_sc_hd__inv_2
xid15   s_din15  vss vss vdd vdd  din15  sky130_fd_sc_hd__inv_2
vground vss 0 0

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

.include ../cells/kls_macro.sp

xmacro clk rst_n csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vwl vss kls_macro

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------

cl0   dout0   0  20f
cl1   dout1   0  20f
cl2   dout2   0  20f
cl3   dout3   0  20f
cl4   dout4   0  20f
cl5   dout5   0  20f
cl6   dout6   0  20f
cl7   dout7   0  20f
cl8   dout8   0  20f
cl9   dout9   0  20f
cl10  dout10  0  20f
cl11  dout11  0  20f
cl12  dout12  0  20f
cl13  dout13  0  20f
cl14  dout14  0  20f
cl15  dout15  0  20f

* -----------------------------------------------------------------------------
* Analysis (68 cycles; python/kls/sequence.py holds the schedule)
* -----------------------------------------------------------------------------

* At ngspice's default truncation-error tolerance sae rose up to 0.11 ns late,
* so access read 0.05 ns long and the margins up to 27 mV high. trtol 1
* removes this but takes twice the iterations. trtol 5 with a 1 ns largest
* step halves the error at tt and ff for slightly less time than the default.
.option trtol=5
.tran 100p 682n 0 1n

* -----------------------------------------------------------------------------
* Saved nodes
* -----------------------------------------------------------------------------

.save v(xmacro.sae) v(xmacro.ref)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3)
+ v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7)
+ v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11)
+ v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15)
+ v(xmacro.rwl_b0) v(xmacro.rwl_b1) v(xmacro.rwl_b2) v(xmacro.rwl_b3)
+ v(xmacro.rwl_b4) v(xmacro.rwl_b5) v(xmacro.rwl_b6) v(xmacro.rwl_b7)
+ v(xmacro.rwl_b8) v(xmacro.rwl_b9) v(xmacro.rwl_b10) v(xmacro.rwl_b11)
+ v(xmacro.rwl_b12) v(xmacro.rwl_b13) v(xmacro.rwl_b14) v(xmacro.rwl_b15)

.control
set num_threads=1
run
write macro.raw
.endc

.end
