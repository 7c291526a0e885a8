kaplinestore stopped-clock bench: reads after the clock stands low for 105 ns

* =============================================================================
* stopped.sp    reads after a clock stopped low
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply  vdd_source  0           {vdd}
rsupply  vdd_source  vdd         1
vwordln  vwl_source  0           {vwl}
rwordln  vwl_source  vwl         1
vground  vss         0           0

* -----------------------------------------------------------------------------
* Stimulus through kit inverters (inverted levels)
* -----------------------------------------------------------------------------

* Rising clock edges at 2, 12, 22 and 32 ns, then low from 37 to 142 ns, then
* edges at 142 and 152 ns. Word 3 takes 0xAAAA at 12 ns and is read at 22 ns.
* Word 4 takes 0x5555 at 32 ns, the last cycle before the stop, because only a
* write moves wwlr. Words 4 and 3 are read after the stop.
vs_clk   s_clk    0  pwl(0 {vdd} 1.95n {vdd} 2.05n 0 6.95n 0 7.05n {vdd} 11.95n {vdd} 12.05n 0 16.95n 0 17.05n {vdd}
+ 21.95n {vdd} 22.05n 0 26.95n 0 27.05n {vdd} 31.95n {vdd} 32.05n 0 36.95n 0 37.05n {vdd}
+ 141.95n {vdd} 142.05n 0 146.95n 0 147.05n {vdd} 151.95n {vdd} 152.05n 0 156.95n 0 157.05n {vdd})
vs_rst_n s_rst_n  0  pwl(0 {vdd} 0.95n {vdd} 1.05n 0)
vs_csb   s_csb    0  pwl(0 0 2.25n 0 2.35n {vdd})
vs_web   s_web    0  pwl(0 {vdd} 12.25n {vdd} 12.35n 0 22.25n 0 22.35n {vdd} 32.25n {vdd} 32.35n 0)
vs_addr0 s_addr0  0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd} 142.25n {vdd} 142.35n 0)
vs_addr1 s_addr1  0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd} 142.25n {vdd} 142.35n 0)
vs_addr2 s_addr2  0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0 142.25n 0 142.35n {vdd})
vs_addr3 s_addr3  0  {vdd}
vs_din0  s_din0   0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din1  s_din1   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din2  s_din2   0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din3  s_din3   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din4  s_din4   0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din5  s_din5   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din6  s_din6   0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din7  s_din7   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din8  s_din8   0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din9  s_din9   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din10 s_din10  0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din11 s_din11  0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din12 s_din12  0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din13 s_din13  0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_din14 s_din14  0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_din15 s_din15  0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})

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

cl0    dout0   0  20f
cl1    dout1   0  20f
cl2    dout2   0  20f
cl3    dout3   0  20f
cl4    dout4   0  20f
cl5    dout5   0  20f
cl6    dout6   0  20f
cl7    dout7   0  20f
cl8    dout8   0  20f
cl9    dout9   0  20f
cl10   dout10  0  20f
cl11   dout11  0  20f
cl12   dout12  0  20f
cl13   dout13  0  20f
cl14   dout14  0  20f
cl15   dout15  0  20f

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.tran 100p 160n
.save v(xmacro.sae) v(xmacro.ref) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.wwlr)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------

* Word 4 (0x5555) is read first after the stop, so rbl0 holds a 1 and rbl1 a 0
* at its sense enable. dout is taken at the end of each read cycle.
.csparam vdd_volts = {vdd}
.control
set num_threads=1
run
meas tran wwlr_end when v(xmacro.wwlr)=1.0 fall=1 from=32n to=141n
meas tran wwlr_stopped max v(xmacro.wwlr) from=60n to=141n
meas tran sae_rise when v(xmacro.sae)={vdd_volts / 2} rise=1 from=142n to=147n
meas tran ref_at find v(xmacro.ref) at=sae_rise
meas tran one_at find v(xmacro.rbl0) at=sae_rise
meas tran zero_at find v(xmacro.rbl1) at=sae_rise
let margin = 1e3 * min(ref_at - one_at, zero_at - ref_at)
let bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(dout$bit) at=151.5n
  let expected = 1 - $bit + 2 * floor($bit / 2)
  if (level > vdd_volts / 2) = expected
    let bits = bits + 1
  end
  unlet level
  meas tran level find v(dout$bit) at=159.5n
  if (level > vdd_volts / 2) = (1 - expected)
    let bits = bits + 1
  end
  unlet level
end
let wwlr_ns = (wwlr_end - 37n) * 1e9
echo "wwlr_end_ns = $&wwlr_ns"
echo "wwlr_stopped_v = $&wwlr_stopped"
echo "bits_correct = $&bits"
echo "margin_mv = $&margin"
.endc

.end
