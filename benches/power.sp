kaplinestore power bench: writes and reads alternating at 100 MHz

* =============================================================================
* power.sp    supply power of the macro at 100 MHz
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply  vdd_source  0           {vdd}
rsupply  vdd_source  vdd         1
vwordln  vwl_source  0           {vwl}
rwordln  vwl_source  vwl         1

* The input inverters run from their own supply, so only the macro is counted.
vbench   vdd_bench   0           {vdd}

* -----------------------------------------------------------------------------
* Stimulus through kit inverters
* -----------------------------------------------------------------------------

.include power_stimulus.sp

xiclk   s_clk    vss vss vdd_bench vdd_bench  clk    sky130_fd_sc_hd__inv_8
xirst   s_rst_n  vss vss vdd_bench vdd_bench  rst_n  sky130_fd_sc_hd__inv_2
xicsb   s_csb    vss vss vdd_bench vdd_bench  csb    sky130_fd_sc_hd__inv_2
xiweb   s_web    vss vss vdd_bench vdd_bench  web    sky130_fd_sc_hd__inv_2
xia0    s_addr0  vss vss vdd_bench vdd_bench  addr0  sky130_fd_sc_hd__inv_2
xia1    s_addr1  vss vss vdd_bench vdd_bench  addr1  sky130_fd_sc_hd__inv_2
xia2    s_addr2  vss vss vdd_bench vdd_bench  addr2  sky130_fd_sc_hd__inv_2
xia3    s_addr3  vss vss vdd_bench vdd_bench  addr3  sky130_fd_sc_hd__inv_2
xid0    s_din0   vss vss vdd_bench vdd_bench  din0   sky130_fd_sc_hd__inv_2
xid1    s_din1   vss vss vdd_bench vdd_bench  din1   sky130_fd_sc_hd__inv_2
xid2    s_din2   vss vss vdd_bench vdd_bench  din2   sky130_fd_sc_hd__inv_2
xid3    s_din3   vss vss vdd_bench vdd_bench  din3   sky130_fd_sc_hd__inv_2
xid4    s_din4   vss vss vdd_bench vdd_bench  din4   sky130_fd_sc_hd__inv_2
xid5    s_din5   vss vss vdd_bench vdd_bench  din5   sky130_fd_sc_hd__inv_2
xid6    s_din6   vss vss vdd_bench vdd_bench  din6   sky130_fd_sc_hd__inv_2
xid7    s_din7   vss vss vdd_bench vdd_bench  din7   sky130_fd_sc_hd__inv_2
xid8    s_din8   vss vss vdd_bench vdd_bench  din8   sky130_fd_sc_hd__inv_2
xid9    s_din9   vss vss vdd_bench vdd_bench  din9   sky130_fd_sc_hd__inv_2
xid10   s_din10  vss vss vdd_bench vdd_bench  din10  sky130_fd_sc_hd__inv_2
xid11   s_din11  vss vss vdd_bench vdd_bench  din11  sky130_fd_sc_hd__inv_2
xid12   s_din12  vss vss vdd_bench vdd_bench  din12  sky130_fd_sc_hd__inv_2
xid13   s_din13  vss vss vdd_bench vdd_bench  din13  sky130_fd_sc_hd__inv_2
xid14   s_din14  vss vss vdd_bench vdd_bench  din14  sky130_fd_sc_hd__inv_2
xid15   s_din15  vss vss vdd_bench vdd_bench  din15  sky130_fd_sc_hd__inv_2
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
* Analysis (20 cycles; 16 measured from the edge at 32 ns to the one at 192 ns)
* -----------------------------------------------------------------------------

.tran 100p 202n
.save i(vsupply) i(vwordln) v(dout0)

.csparam vdd_volts = {vdd}
.csparam vwl_volts = {vwl}

.control
set num_threads=1
run
meas tran current_vdd avg i(vsupply) from=32n to=192n
meas tran current_vwl avg i(vwordln) from=32n to=192n
let vdd_mw = -vdd_volts * current_vdd * 1e3
let vwl_mw = -vwl_volts * current_vwl * 1e3
let power_mw = vdd_mw + vwl_mw
echo "power_mw = $&power_mw"
echo "vdd_mw = $&vdd_mw"
echo "vwl_mw = $&vwl_mw"
.endc

.end
