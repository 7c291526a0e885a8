kaplinestore power-up bench: both supply orders with reset asserted

* =============================================================================
* powerup.sp    start-up of write-rail and output latches, both supply orders
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, ramped one after the other
* -----------------------------------------------------------------------------

* vdd_first = 1 ramps vdd from 0 to 20 ns and vwl from 40 to 60 ns; 0 swaps them.
.param vdd_first = 1
.param vdd_start = {40n * (1 - vdd_first)}
.param vwl_start = {40n * vdd_first}

vsupply  vdd_source  0   pwl(0 0 {vdd_start} 0 {vdd_start + 20n} {vdd})
rsupply  vdd_source  vdd         1
vwordln  vwl_source  0   pwl(0 0 {vwl_start} 0 {vwl_start + 20n} {vwl})
rwordln  vwl_source  vwl         1
vground  vss         0           0

* -----------------------------------------------------------------------------
* Stimulus through kit inverters on vdd
* -----------------------------------------------------------------------------

* clock from the start, rising edges at 2 ns + k x 10 ns
vs_clk   s_clk    0  pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)

* Reset is held through the clock-low phase from 67 to 72 ns, the first with
* both supplies up, and the edge at 72 ns, and released at 80.3 ns, so the
* edge at 82 ns is the first without it. It is asserted again at 113.3 ns, in
* the idle cycle after the read.
vs_rst_n s_rst_n  0  pwl(0 {vdd} 80.25n {vdd} 80.35n 0 113.25n 0 113.35n {vdd})

* idle at 82 ns, then a write of 0xA5C3 to word 5 at 92 ns, its read at
* 102 ns and idle again from 112 ns
vs_csb   s_csb    0  pwl(0 0 82.25n 0 82.35n {vdd} 102.25n {vdd} 102.35n 0)
vs_web   s_web    0  pwl(0 0 82.25n 0 82.35n {vdd} 92.25n {vdd} 92.35n 0)
vs_addr0 s_addr0  0  0
vs_addr1 s_addr1  0  {vdd}
vs_addr2 s_addr2  0  0
vs_addr3 s_addr3  0  {vdd}
vs_din0   s_din0   0  0
vs_din1   s_din1   0  0
vs_din2   s_din2   0  {vdd}
vs_din3   s_din3   0  {vdd}
vs_din4   s_din4   0  {vdd}
vs_din5   s_din5   0  {vdd}
vs_din6   s_din6   0  0
vs_din7   s_din7   0  0
vs_din8   s_din8   0  0
vs_din9   s_din9   0  {vdd}
vs_din10  s_din10  0  0
vs_din11  s_din11  0  {vdd}
vs_din12  s_din12  0  {vdd}
vs_din13  s_din13  0  0
vs_din14  s_din14  0  {vdd}
vs_din15  s_din15  0  0

xiclk   s_clk    vss vss vdd vdd  clk    sky130_fd_sc_hd__inv_8
xirst   s_rst_n  vss vss vdd vdd  rst_n  sky130_fd_sc_hd__inv_2
xicsb   s_csb    vss vss vdd vdd  csb    sky130_fd_sc_hd__inv_2
xiweb   s_web    vss vss vdd vdd  web    sky130_fd_sc_hd__inv_2
xia0    s_addr0  vss vss vdd vdd  addr0  sky130_fd_sc_hd__inv_2
xia1    s_addr1  vss vss vdd vdd  addr1  sky130_fd_sc_hd__inv_2
xia2    s_addr2  vss vss vdd vdd  addr2  sky130_fd_sc_hd__inv_2
xia3    s_addr3  vss vss vdd vdd  addr3  sky130_fd_sc_hd__inv_2
xid0   s_din0   vss vss vdd vdd  din0   sky130_fd_sc_hd__inv_2
xid1   s_din1   vss vss vdd vdd  din1   sky130_fd_sc_hd__inv_2
xid2   s_din2   vss vss vdd vdd  din2   sky130_fd_sc_hd__inv_2
xid3   s_din3   vss vss vdd vdd  din3   sky130_fd_sc_hd__inv_2
xid4   s_din4   vss vss vdd vdd  din4   sky130_fd_sc_hd__inv_2
xid5   s_din5   vss vss vdd vdd  din5   sky130_fd_sc_hd__inv_2
xid6   s_din6   vss vss vdd vdd  din6   sky130_fd_sc_hd__inv_2
xid7   s_din7   vss vss vdd vdd  din7   sky130_fd_sc_hd__inv_2
xid8   s_din8   vss vss vdd vdd  din8   sky130_fd_sc_hd__inv_2
xid9   s_din9   vss vss vdd vdd  din9   sky130_fd_sc_hd__inv_2
xid10  s_din10  vss vss vdd vdd  din10  sky130_fd_sc_hd__inv_2
xid11  s_din11  vss vss vdd vdd  din11  sky130_fd_sc_hd__inv_2
xid12  s_din12  vss vss vdd vdd  din12  sky130_fd_sc_hd__inv_2
xid13  s_din13  vss vss vdd vdd  din13  sky130_fd_sc_hd__inv_2
xid14  s_din14  vss vss vdd vdd  din14  sky130_fd_sc_hd__inv_2
xid15  s_din15  vss vss vdd vdd  din15  sky130_fd_sc_hd__inv_2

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
* Analysis
* -----------------------------------------------------------------------------

* The run ends 5.7 ns after the reset that follows the read. Under a 200 ps
* step limit the figures stay within 0.3 mV, and the wwl before 72 ns within
* 1.3 mV, of a run at trtol 1 and 20 ps (design failures, item 39).
.tran 100p 120n 0 200p
.save v(vdd) v(vwl) v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------

* The highest wwl is taken from the end of the first clock-low phase with both
* supplies up (72 ns) to the write edge, and dout at the end of the read
* cycle. The highest dout under reset is taken from the end of the vdd ramp
* to the release of rst_n (80.3 ns), and from 1 ns after rst_n falls again
* (113.3 ns), when the read has left eight dout bits high, to the end.
.csparam vdd_volts = {vdd}
.csparam word = 42435
.control
set num_threads=1
let wwl_max = 0
let dout_max = 0
let bits = 0
let runs = 0
foreach first 1 0
  alterparam vdd_first = $first
  reset
  run
  let runs = runs + 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran wwl_peak max v(xmacro.wwl$row) from=72n to=91.9n
    if wwl_peak > wwl_max
      let wwl_max = wwl_peak
    end
    unlet wwl_peak
  end
  let vdd_up = 20e-9 + 40e-9 * (1 - $first)
  let order_dout = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran dout_peak max v(dout$bit) from=$&vdd_up to=80.2n
    if dout_peak > order_dout
      let order_dout = dout_peak
    end
    unlet dout_peak
    meas tran dout_peak max v(dout$bit) from=114.3n to=120n
    if dout_peak > order_dout
      let order_dout = dout_peak
    end
    unlet dout_peak
  end
  if order_dout > dout_max
    let dout_max = order_dout
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(dout$bit) at=111.5n
    let expected = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    if (level > vdd_volts / 2) = expected
      let bits = bits + 1
    end
    unlet level
  end
  meas tran vdd_mid find v(vdd) at=30n
  meas tran vwl_mid find v(vwl) at=30n
  let early = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran wwl_peak max v(xmacro.wwl$row) from=0 to=72n
    if wwl_peak > early
      let early = wwl_peak
    end
    unlet wwl_peak
  end
  echo "order vdd_first $first: at 30 ns vdd $&vdd_mid V and vwl $&vwl_mid V, highest wwl before 72 ns $&early V, highest dout under reset $&order_dout V"
  unlet vdd_mid vwl_mid
end
echo "wwl_max_v = $&wwl_max"
echo "dout_reset_max_v = $&dout_max"
echo "bits_correct = $&bits"
.endc

.end
