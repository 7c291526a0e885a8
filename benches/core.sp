kaplinestore core bench: a 1 and a 0 written, then read against the reference

* =============================================================================
* core.sp    drawn core with bench drivers and its sense loads
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply  vdd_source  0    {vdd}
rsupply  vdd_source  vdd  1
vwordln  vwl_source  0    {vwl}
rwordln  vwl_source  vwl  1
vground  vss         0    0

* -----------------------------------------------------------------------------
* Bench wordline driver
* -----------------------------------------------------------------------------

* Two thick-oxide inverters from a 0 to vwl edge, sized like a row driver
.subckt bench_wwl_driver in out vwl vss
xp1  mid  in   vwl  vwl  sky130_fd_pr__pfet_g5v0d10v5  w=2.0  l=0.5  ad=0.6  as=0.6  pd=4.6  ps=4.6
xn1  mid  in   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1.0  l=0.5  ad=0.3  as=0.3  pd=2.6  ps=2.6
xp2  out  mid  vwl  vwl  sky130_fd_pr__pfet_g5v0d10v5  w=4.0  l=0.5  ad=1.2  as=1.2  pd=8.6  ps=8.6
xn2  out  mid  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2.0  l=0.5  ad=0.6  as=0.6  pd=4.6  ps=4.6
.ends bench_wwl_driver

* -----------------------------------------------------------------------------
* Clock (rising edges at 2, 12, 22 and 32 ns)
* -----------------------------------------------------------------------------

vs_clk  s_clk  0  pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
xiclk   s_clk  vss vss vdd vdd  clk  sky130_fd_sc_hd__inv_8

* -----------------------------------------------------------------------------
* Write wordlines: row 0 in the first cycle, row 1 in the second
* -----------------------------------------------------------------------------

* As the decoder gives them: wwl from 0.85 ns after the rising clock edge to
* 1.55 ns after the falling one, and wwlr with every write until 2 ns after
* the data wordline. wrep is low for the first 2 ns of wwlr, which empties the
* replica cells before their 1 is written.
vs_wwl0  s_wwl0  0  pwl(0 0 2.55n 0 2.65n {vwl} 8.35n {vwl} 8.45n 0)
vs_wwl1  s_wwl1  0  pwl(0 0 12.55n 0 12.65n {vwl} 18.35n {vwl} 18.45n 0)
vs_wwlr  s_wwlr  0  pwl(0 0 2.55n 0 2.65n {vwl} 10.35n {vwl} 10.45n 0
+ 12.55n 0 12.65n {vwl} 20.35n {vwl} 20.45n 0)
vs_wrep  s_wrep  0  pwl(0 0 2.55n 0 2.65n {vdd} 4.55n {vdd} 4.65n 0
+ 12.55n 0 12.65n {vdd} 14.55n {vdd} 14.65n 0)
xiwrep   s_wrep  vss vss vdd vdd  wrep  sky130_fd_sc_hd__inv_2

xdw0  s_wwl0  wwl0  vwl  vss  bench_wwl_driver
xdw1  s_wwl1  wwl1  vwl  vss  bench_wwl_driver
xdwr  s_wwlr  wwlr  vwl  vss  bench_wwl_driver

* -----------------------------------------------------------------------------
* Read wordlines: row 0 in the third cycle, row 1 in the fourth, released by rel
* -----------------------------------------------------------------------------

vs_rd0  s_rd0  0  pwl(0 {vdd} 23.15n {vdd} 23.25n 0 26.95n 0 27.05n {vdd})
vs_rd1  s_rd1  0  pwl(0 {vdd} 33.15n {vdd} 33.25n 0 36.95n 0 37.05n {vdd})
vs_rdr  s_rdr  0  pwl(0 {vdd} 23.15n {vdd} 23.25n 0 26.95n 0 27.05n {vdd}
+ 33.15n {vdd} 33.25n 0 36.95n 0 37.05n {vdd})
xird0   s_rd0  vss vss vdd vdd  rd0    sky130_fd_sc_hd__inv_2
xird1   s_rd1  vss vss vdd vdd  rd1    sky130_fd_sc_hd__inv_2
xirdr   s_rdr  vss vss vdd vdd  rdr    sky130_fd_sc_hd__inv_2
xirel   rel    vss vss vdd vdd  rel_b  sky130_fd_sc_hd__inv_2
xnr0    rd0  rel_b  vss vss vdd vdd  rwl_b0  sky130_fd_sc_hd__nand2_8
xnr1    rd1  rel_b  vss vss vdd vdd  rwl_b1  sky130_fd_sc_hd__nand2_8
xnrr    rdr  rel_b  vss vss vdd vdd  rwlr_b  sky130_fd_sc_hd__nand2_8

* -----------------------------------------------------------------------------
* Write data: 0xAAAA for row 0, then 0x5555 for row 1, held through the reads
* -----------------------------------------------------------------------------

.include ../cells/kls_wdrv.sp

vs_odd   s_odd   0  pwl(0 0 12.55n 0 12.65n {vdd})
vs_even  s_even  0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)

xid0   s_even  vss vss vdd vdd  din_q0   sky130_fd_sc_hd__inv_2
xid1   s_odd   vss vss vdd vdd  din_q1   sky130_fd_sc_hd__inv_2
xid2   s_even  vss vss vdd vdd  din_q2   sky130_fd_sc_hd__inv_2
xid3   s_odd   vss vss vdd vdd  din_q3   sky130_fd_sc_hd__inv_2
xid4   s_even  vss vss vdd vdd  din_q4   sky130_fd_sc_hd__inv_2
xid5   s_odd   vss vss vdd vdd  din_q5   sky130_fd_sc_hd__inv_2
xid6   s_even  vss vss vdd vdd  din_q6   sky130_fd_sc_hd__inv_2
xid7   s_odd   vss vss vdd vdd  din_q7   sky130_fd_sc_hd__inv_2
xid8   s_even  vss vss vdd vdd  din_q8   sky130_fd_sc_hd__inv_2
xid9   s_odd   vss vss vdd vdd  din_q9   sky130_fd_sc_hd__inv_2
xid10  s_even  vss vss vdd vdd  din_q10  sky130_fd_sc_hd__inv_2
xid11  s_odd   vss vss vdd vdd  din_q11  sky130_fd_sc_hd__inv_2
xid12  s_even  vss vss vdd vdd  din_q12  sky130_fd_sc_hd__inv_2
xid13  s_odd   vss vss vdd vdd  din_q13  sky130_fd_sc_hd__inv_2
xid14  s_even  vss vss vdd vdd  din_q14  sky130_fd_sc_hd__inv_2
xid15  s_odd   vss vss vdd vdd  din_q15  sky130_fd_sc_hd__inv_2

xwdrv0   din_q0   wbl0   vdd  vss  kls_wdrv
xwdrv1   din_q1   wbl1   vdd  vss  kls_wdrv
xwdrv2   din_q2   wbl2   vdd  vss  kls_wdrv
xwdrv3   din_q3   wbl3   vdd  vss  kls_wdrv
xwdrv4   din_q4   wbl4   vdd  vss  kls_wdrv
xwdrv5   din_q5   wbl5   vdd  vss  kls_wdrv
xwdrv6   din_q6   wbl6   vdd  vss  kls_wdrv
xwdrv7   din_q7   wbl7   vdd  vss  kls_wdrv
xwdrv8   din_q8   wbl8   vdd  vss  kls_wdrv
xwdrv9   din_q9   wbl9   vdd  vss  kls_wdrv
xwdrv10  din_q10  wbl10  vdd  vss  kls_wdrv
xwdrv11  din_q11  wbl11  vdd  vss  kls_wdrv
xwdrv12  din_q12  wbl12  vdd  vss  kls_wdrv
xwdrv13  din_q13  wbl13  vdd  vss  kls_wdrv
xwdrv14  din_q14  wbl14  vdd  vss  kls_wdrv
xwdrv15  din_q15  wbl15  vdd  vss  kls_wdrv

* -----------------------------------------------------------------------------
* Core, rows 2 to 15 idle
* -----------------------------------------------------------------------------

.include ../cells/kls_core.sp

xcore clk rwl_b0 rwl_b1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wwl0 wwl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rwlr_b wwlr
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref trip wrep vdd vss kls_core

* -----------------------------------------------------------------------------
* Sense amplifiers and sense enable
* -----------------------------------------------------------------------------

.include ../cells/kls_sense.sp
.include ../cells/kls_saegen.sp

xsense0   rbl0   ref  sae  vdd  dout0   done0   vdd  vss  kls_sense
xsense1   rbl1   ref  sae  vdd  dout1   done1   vdd  vss  kls_sense
xsense2   rbl2   ref  sae  vdd  dout2   done2   vdd  vss  kls_sense
xsense3   rbl3   ref  sae  vdd  dout3   done3   vdd  vss  kls_sense
xsense4   rbl4   ref  sae  vdd  dout4   done4   vdd  vss  kls_sense
xsense5   rbl5   ref  sae  vdd  dout5   done5   vdd  vss  kls_sense
xsense6   rbl6   ref  sae  vdd  dout6   done6   vdd  vss  kls_sense
xsense7   rbl7   ref  sae  vdd  dout7   done7   vdd  vss  kls_sense
xsense8   rbl8   ref  sae  vdd  dout8   done8   vdd  vss  kls_sense
xsense9   rbl9   ref  sae  vdd  dout9   done9   vdd  vss  kls_sense
xsense10  rbl10  ref  sae  vdd  dout10  done10  vdd  vss  kls_sense
xsense11  rbl11  ref  sae  vdd  dout11  done11  vdd  vss  kls_sense
xsense12  rbl12  ref  sae  vdd  dout12  done12  vdd  vss  kls_sense
xsense13  rbl13  ref  sae  vdd  dout13  done13  vdd  vss  kls_sense
xsense14  rbl14  ref  sae  vdd  dout14  done14  vdd  vss  kls_sense
xsense15  rbl15  ref  sae  vdd  dout15  done15  vdd  vss  kls_sense

xsaegen clk trip done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10
+ done11 done12 done13 done14 done15 sae rel vdd vss kls_saegen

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

* The margins are taken at the sae edge, whose timing the default
* truncation-error tolerance left up to 20 mV off at a 50 ps step. trtol 1
* matches a 5 ps run within 3 mV on the column bench.
.option trtol=1
.tran 100p 42n

.save v(sae) v(ref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
+ v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(xcore.xarray.xc0_1.sn) v(xcore.xreplica.xref0.sn)

* -----------------------------------------------------------------------------
* Measures at sense enable: row 0 (0xAAAA) from 22 ns, row 1 (0x5555) from 32 ns
* -----------------------------------------------------------------------------

.meas tran ref_a     find v(ref)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a0    find v(rbl0)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a1    find v(rbl1)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a2    find v(rbl2)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a3    find v(rbl3)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a4    find v(rbl4)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a5    find v(rbl5)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a6    find v(rbl6)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a7    find v(rbl7)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a8    find v(rbl8)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a9    find v(rbl9)     when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a10   find v(rbl10)    when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a11   find v(rbl11)    when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a12   find v(rbl12)    when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a13   find v(rbl13)    when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a14   find v(rbl14)    when v(sae)={vdd/2} rise=1 from=22n to=32n
.meas tran rbl_a15   find v(rbl15)    when v(sae)={vdd/2} rise=1 from=22n to=32n

.meas tran ref_b     find v(ref)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b0    find v(rbl0)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b1    find v(rbl1)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b2    find v(rbl2)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b3    find v(rbl3)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b4    find v(rbl4)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b5    find v(rbl5)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b6    find v(rbl6)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b7    find v(rbl7)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b8    find v(rbl8)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b9    find v(rbl9)     when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b10   find v(rbl10)    when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b11   find v(rbl11)    when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b12   find v(rbl12)    when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b13   find v(rbl13)    when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b14   find v(rbl14)    when v(sae)={vdd/2} rise=1 from=32n to=42n
.meas tran rbl_b15   find v(rbl15)    when v(sae)={vdd/2} rise=1 from=32n to=42n

* stored 1s: odd columns of row 0, even columns of row 1
.meas tran margin_one_mv  param='1000*min(ref_a-max(max(max(rbl_a1,rbl_a3),max(rbl_a5,rbl_a7)),max(max(rbl_a9,rbl_a11),max(rbl_a13,rbl_a15))),
+ ref_b-max(max(max(rbl_b0,rbl_b2),max(rbl_b4,rbl_b6)),max(max(rbl_b8,rbl_b10),max(rbl_b12,rbl_b14))))'
.meas tran margin_zero_mv param='1000*min(min(min(min(rbl_a0,rbl_a2),min(rbl_a4,rbl_a6)),min(min(rbl_a8,rbl_a10),min(rbl_a12,rbl_a14)))-ref_a,
+ min(min(min(rbl_b1,rbl_b3),min(rbl_b5,rbl_b7)),min(min(rbl_b9,rbl_b11),min(rbl_b13,rbl_b15)))-ref_b)'
.meas tran margin_mv      param='min(margin_one_mv,margin_zero_mv)'

* storage nodes before the first read
.meas tran sn_one_v      find v(xcore.xarray.xc0_1.sn)    at=23n
.meas tran replica_sn_v  find v(xcore.xreplica.xref0.sn)  at=23n

.end
