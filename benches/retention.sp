kaplinestore retention bench: 10 us and 50 us holds with opposite write data

* =============================================================================
* retention.sp    stored 1 and 0 read after long holds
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

* Two thick-oxide inverters from a 0 to vwl edge, sized like a row driver.
.subckt bench_wwl_driver in out vwl vss
xp1  mid  in   vwl  vwl  sky130_fd_pr__pfet_g5v0d10v5  w=2.0  l=0.5  ad=0.6  as=0.6  pd=4.6  ps=4.6
xn1  mid  in   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1.0  l=0.5  ad=0.3  as=0.3  pd=2.6  ps=2.6
xp2  out  mid  vwl  vwl  sky130_fd_pr__pfet_g5v0d10v5  w=4.0  l=0.5  ad=1.2  as=1.2  pd=8.6  ps=8.6
xn2  out  mid  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2.0  l=0.5  ad=0.6  as=0.6  pd=4.6  ps=4.6
.ends bench_wwl_driver

* -----------------------------------------------------------------------------
* Clock: writes at 2 and 12 ns, reads at 10.012 and 50.022 us, stopped low between
* -----------------------------------------------------------------------------

vs_clk  s_clk  0  pwl(0 {vdd} 1.95n {vdd} 2.05n 0 6.95n 0 7.05n {vdd} 11.95n {vdd} 12.05n 0 16.95n 0 17.05n {vdd}
+ 10.01195u {vdd} 10.01205u 0 10.01695u 0 10.01705u {vdd}
+ 50.02195u {vdd} 50.02205u 0 50.02695u 0 50.02705u {vdd})
xiclk   s_clk     vss vss vdd vdd  clk       sky130_fd_sc_hd__inv_8

* -----------------------------------------------------------------------------
* Write wordlines: row 0 at 2 ns, row 1 at 12 ns, replica with each of them
* -----------------------------------------------------------------------------

* As the decoder gives them, wrep empties the replica cells for 2 ns after
* wwlr rises, and wwlr falls 2 ns after the data wordline.
vs_wwl0  s_wwl0  0  pwl(0 0 3.15n 0 3.25n {vwl} 6.95n {vwl} 7.05n 0)
vs_wwl1  s_wwl1  0  pwl(0 0 13.15n 0 13.25n {vwl} 16.95n {vwl} 17.05n 0)
vs_wwlr  s_wwlr  0  pwl(0 0 3.15n 0 3.25n {vwl} 8.95n {vwl} 9.05n 0
+ 13.15n 0 13.25n {vwl} 18.95n {vwl} 19.05n 0)
vs_wrep  s_wrep  0  pwl(0 0 3.15n 0 3.25n {vdd} 5.15n {vdd} 5.25n 0
+ 13.15n 0 13.25n {vdd} 15.15n {vdd} 15.25n 0)
xiwrep  s_wrep  vss vss vdd vdd  wrep  sky130_fd_sc_hd__inv_2

xdw0  s_wwl0  wwl0  vwl  vss  bench_wwl_driver
xdw1  s_wwl1  wwl1  vwl  vss  bench_wwl_driver
xdwr  s_wwlr  wwlr  vwl  vss  bench_wwl_driver

* -----------------------------------------------------------------------------
* Read wordlines: row 0 after 10 us, row 1 after 50 us, released by rel
* -----------------------------------------------------------------------------

vs_rd0  s_rd0  0  pwl(0 {vdd} 10.01315u {vdd} 10.01325u 0 10.01695u 0 10.01705u {vdd})
vs_rd1  s_rd1  0  pwl(0 {vdd} 50.02315u {vdd} 50.02325u 0 50.02695u 0 50.02705u {vdd})
vs_rdr  s_rdr  0  pwl(0 {vdd} 10.01315u {vdd} 10.01325u 0 10.01695u 0 10.01705u {vdd}
+ 50.02315u {vdd} 50.02325u 0 50.02695u 0 50.02705u {vdd})
xird0   s_rd0     vss vss vdd vdd  rd0       sky130_fd_sc_hd__inv_2
xird1   s_rd1     vss vss vdd vdd  rd1       sky130_fd_sc_hd__inv_2
xirdr   s_rdr     vss vss vdd vdd  rdr       sky130_fd_sc_hd__inv_2
xirel   rel       vss vss vdd vdd  rel_b     sky130_fd_sc_hd__inv_2
xnr0    rd0       rel_b  vss vss vdd vdd  rwl_b0    sky130_fd_sc_hd__nand2_8
xnr1    rd1       rel_b  vss vss vdd vdd  rwl_b1    sky130_fd_sc_hd__nand2_8
xnrr    rdr       rel_b  vss vss vdd vdd  rwlr_b    sky130_fd_sc_hd__nand2_8

* -----------------------------------------------------------------------------
* Write data: 0x5555 into rows 0 and 1, then the opposite word on wbl for the holds
* -----------------------------------------------------------------------------

vs_din0   s_din0    0  pwl(0 0 21.95n 0 22.05n {vdd})
xid0    s_din0    vss vss vdd vdd  din_q0    sky130_fd_sc_hd__inv_2
xwdrv0    din_q0     wbl0     vdd  vss  kls_wdrv
vs_din1   s_din1    0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid1    s_din1    vss vss vdd vdd  din_q1    sky130_fd_sc_hd__inv_2
xwdrv1    din_q1     wbl1     vdd  vss  kls_wdrv
vs_din2   s_din2    0  pwl(0 0 21.95n 0 22.05n {vdd})
xid2    s_din2    vss vss vdd vdd  din_q2    sky130_fd_sc_hd__inv_2
xwdrv2    din_q2     wbl2     vdd  vss  kls_wdrv
vs_din3   s_din3    0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid3    s_din3    vss vss vdd vdd  din_q3    sky130_fd_sc_hd__inv_2
xwdrv3    din_q3     wbl3     vdd  vss  kls_wdrv
vs_din4   s_din4    0  pwl(0 0 21.95n 0 22.05n {vdd})
xid4    s_din4    vss vss vdd vdd  din_q4    sky130_fd_sc_hd__inv_2
xwdrv4    din_q4     wbl4     vdd  vss  kls_wdrv
vs_din5   s_din5    0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid5    s_din5    vss vss vdd vdd  din_q5    sky130_fd_sc_hd__inv_2
xwdrv5    din_q5     wbl5     vdd  vss  kls_wdrv
vs_din6   s_din6    0  pwl(0 0 21.95n 0 22.05n {vdd})
xid6    s_din6    vss vss vdd vdd  din_q6    sky130_fd_sc_hd__inv_2
xwdrv6    din_q6     wbl6     vdd  vss  kls_wdrv
vs_din7   s_din7    0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid7    s_din7    vss vss vdd vdd  din_q7    sky130_fd_sc_hd__inv_2
xwdrv7    din_q7     wbl7     vdd  vss  kls_wdrv
vs_din8   s_din8    0  pwl(0 0 21.95n 0 22.05n {vdd})
xid8    s_din8    vss vss vdd vdd  din_q8    sky130_fd_sc_hd__inv_2
xwdrv8    din_q8     wbl8     vdd  vss  kls_wdrv
vs_din9   s_din9    0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid9    s_din9    vss vss vdd vdd  din_q9    sky130_fd_sc_hd__inv_2
xwdrv9    din_q9     wbl9     vdd  vss  kls_wdrv
vs_din10  s_din10   0  pwl(0 0 21.95n 0 22.05n {vdd})
xid10   s_din10   vss vss vdd vdd  din_q10   sky130_fd_sc_hd__inv_2
xwdrv10   din_q10    wbl10    vdd  vss  kls_wdrv
vs_din11  s_din11   0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid11   s_din11   vss vss vdd vdd  din_q11   sky130_fd_sc_hd__inv_2
xwdrv11   din_q11    wbl11    vdd  vss  kls_wdrv
vs_din12  s_din12   0  pwl(0 0 21.95n 0 22.05n {vdd})
xid12   s_din12   vss vss vdd vdd  din_q12   sky130_fd_sc_hd__inv_2
xwdrv12   din_q12    wbl12    vdd  vss  kls_wdrv
vs_din13  s_din13   0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid13   s_din13   vss vss vdd vdd  din_q13   sky130_fd_sc_hd__inv_2
xwdrv13   din_q13    wbl13    vdd  vss  kls_wdrv
vs_din14  s_din14   0  pwl(0 0 21.95n 0 22.05n {vdd})
xid14   s_din14   vss vss vdd vdd  din_q14   sky130_fd_sc_hd__inv_2
xwdrv14   din_q14    wbl14    vdd  vss  kls_wdrv
vs_din15  s_din15   0  pwl(0 {vdd} 21.95n {vdd} 22.05n 0)
xid15   s_din15   vss vss vdd vdd  din_q15   sky130_fd_sc_hd__inv_2
xwdrv15   din_q15    wbl15    vdd  vss  kls_wdrv

* -----------------------------------------------------------------------------
* Core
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

xsense0   rbl0     ref  sae  vdd  dout0    done0    vdd  vss  kls_sense
xsense1   rbl1     ref  sae  vdd  dout1    done1    vdd  vss  kls_sense
xsense2   rbl2     ref  sae  vdd  dout2    done2    vdd  vss  kls_sense
xsense3   rbl3     ref  sae  vdd  dout3    done3    vdd  vss  kls_sense
xsense4   rbl4     ref  sae  vdd  dout4    done4    vdd  vss  kls_sense
xsense5   rbl5     ref  sae  vdd  dout5    done5    vdd  vss  kls_sense
xsense6   rbl6     ref  sae  vdd  dout6    done6    vdd  vss  kls_sense
xsense7   rbl7     ref  sae  vdd  dout7    done7    vdd  vss  kls_sense
xsense8   rbl8     ref  sae  vdd  dout8    done8    vdd  vss  kls_sense
xsense9   rbl9     ref  sae  vdd  dout9    done9    vdd  vss  kls_sense
xsense10  rbl10    ref  sae  vdd  dout10   done10   vdd  vss  kls_sense
xsense11  rbl11    ref  sae  vdd  dout11   done11   vdd  vss  kls_sense
xsense12  rbl12    ref  sae  vdd  dout12   done12   vdd  vss  kls_sense
xsense13  rbl13    ref  sae  vdd  dout13   done13   vdd  vss  kls_sense
xsense14  rbl14    ref  sae  vdd  dout14   done14   vdd  vss  kls_sense
xsense15  rbl15    ref  sae  vdd  dout15   done15   vdd  vss  kls_sense

xsaegen clk trip done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13 done14 done15 sae rel vdd vss kls_saegen

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

cl0    dout0    0  20f
cl1    dout1    0  20f
cl2    dout2    0  20f
cl3    dout3    0  20f
cl4    dout4    0  20f
cl5    dout5    0  20f
cl6    dout6    0  20f
cl7    dout7    0  20f
cl8    dout8    0  20f
cl9    dout9    0  20f
cl10   dout10   0  20f
cl11   dout11   0  20f
cl12   dout12   0  20f
cl13   dout13   0  20f
cl14   dout14   0  20f
cl15   dout15   0  20f

* -----------------------------------------------------------------------------
* Write-device off current (Vgs 0, Vds vdd)
* -----------------------------------------------------------------------------

xoff  vdd  vss  off_source  vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4.0  ad=0.29  as=0.29  pd=2.16  ps=2.16
voff  off_source  vss  0

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.tran 10n 50.032u

.save i(voff) v(sae) v(ref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(dout0) v(dout1) v(xcore.xarray.xc0_0.sn) v(xcore.xarray.xc0_1.sn)
+ v(xcore.xarray.xc1_0.sn) v(xcore.xarray.xc1_1.sn)

.control
set num_threads=1
run
write retention.raw

* The off current lies below the transient's current tolerance, so it is
* taken from an operating point with a tighter one.
option abstol=1e-17
op
let write_off_pa = i(voff) * 1e12
echo "write_off_pa = $&write_off_pa"
.endc

.end
