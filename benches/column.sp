kaplinestore column bench: read margins, kick and storage levels

* =============================================================================
* column.sp    core with its decoder and all 16 sense loads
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
* Clock (edges at 2, 12, 22 and 32 ns)
* -----------------------------------------------------------------------------

vs_clk  s_clk  0  pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
xiclk   s_clk     vss vss vdd vdd  clk       sky130_fd_sc_hd__inv_8

* -----------------------------------------------------------------------------
* Registered controls, changing 0.3 ns after each edge like the flops
* -----------------------------------------------------------------------------

* writes to rows 0 and 1, then reads of rows 0 and 1
vs_wr     s_wr     0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0 22.25n 0 22.35n {vdd})
vs_rd     s_rd     0  pwl(0 {vdd} 22.25n {vdd} 22.35n 0)
vs_addr0  s_addr0  0  pwl(0 {vdd} 12.25n {vdd} 12.35n 0 22.25n 0 22.35n {vdd} 32.25n {vdd} 32.35n 0)
xiwr    s_wr      vss vss vdd vdd  wr        sky130_fd_sc_hd__inv_2
xird    s_rd      vss vss vdd vdd  rd        sky130_fd_sc_hd__inv_2
xia0    s_addr0   vss vss vdd vdd  addr_q0   sky130_fd_sc_hd__inv_2

* rep with wr, high in both writes, so the replica is rewritten in the write
* just before the reads
xirep   s_wr      vss vss vdd vdd  rep       sky130_fd_sc_hd__inv_2

* ready as kls_ctrl gives it in a read or write cycle: high from 0.15 ns
* after the controls change until 0.45 ns after clk falls
vs_ready  s_ready  0  pulse({vdd} 0 2.4n 100p 100p 4.9n 10n)
xiready s_ready   vss vss vdd vdd  ready     sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Decoder
* -----------------------------------------------------------------------------

.include ../cells/kls_decoder.sp

xdecoder clk rd wr rep ready rel addr_q0 vss vss vss
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd vwl vss kls_decoder

* -----------------------------------------------------------------------------
* Write data through the write drivers (row 0 0xAAAA, row 1 0x5555)
* -----------------------------------------------------------------------------

vs_din0   s_din0    0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid0    s_din0    vss vss vdd vdd  din_q0    sky130_fd_sc_hd__inv_2
xwdrv0    din_q0     wbl0     vdd  vss  kls_wdrv
vs_din1   s_din1    0  pwl(0 0 12.55n 0 12.65n {vdd})
xid1    s_din1    vss vss vdd vdd  din_q1    sky130_fd_sc_hd__inv_2
xwdrv1    din_q1     wbl1     vdd  vss  kls_wdrv
vs_din2   s_din2    0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid2    s_din2    vss vss vdd vdd  din_q2    sky130_fd_sc_hd__inv_2
xwdrv2    din_q2     wbl2     vdd  vss  kls_wdrv
vs_din3   s_din3    0  pwl(0 0 12.55n 0 12.65n {vdd})
xid3    s_din3    vss vss vdd vdd  din_q3    sky130_fd_sc_hd__inv_2
xwdrv3    din_q3     wbl3     vdd  vss  kls_wdrv
vs_din4   s_din4    0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid4    s_din4    vss vss vdd vdd  din_q4    sky130_fd_sc_hd__inv_2
xwdrv4    din_q4     wbl4     vdd  vss  kls_wdrv
vs_din5   s_din5    0  pwl(0 0 12.55n 0 12.65n {vdd})
xid5    s_din5    vss vss vdd vdd  din_q5    sky130_fd_sc_hd__inv_2
xwdrv5    din_q5     wbl5     vdd  vss  kls_wdrv
vs_din6   s_din6    0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid6    s_din6    vss vss vdd vdd  din_q6    sky130_fd_sc_hd__inv_2
xwdrv6    din_q6     wbl6     vdd  vss  kls_wdrv
vs_din7   s_din7    0  pwl(0 0 12.55n 0 12.65n {vdd})
xid7    s_din7    vss vss vdd vdd  din_q7    sky130_fd_sc_hd__inv_2
xwdrv7    din_q7     wbl7     vdd  vss  kls_wdrv
vs_din8   s_din8    0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid8    s_din8    vss vss vdd vdd  din_q8    sky130_fd_sc_hd__inv_2
xwdrv8    din_q8     wbl8     vdd  vss  kls_wdrv
vs_din9   s_din9    0  pwl(0 0 12.55n 0 12.65n {vdd})
xid9    s_din9    vss vss vdd vdd  din_q9    sky130_fd_sc_hd__inv_2
xwdrv9    din_q9     wbl9     vdd  vss  kls_wdrv
vs_din10  s_din10   0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid10   s_din10   vss vss vdd vdd  din_q10   sky130_fd_sc_hd__inv_2
xwdrv10   din_q10    wbl10    vdd  vss  kls_wdrv
vs_din11  s_din11   0  pwl(0 0 12.55n 0 12.65n {vdd})
xid11   s_din11   vss vss vdd vdd  din_q11   sky130_fd_sc_hd__inv_2
xwdrv11   din_q11    wbl11    vdd  vss  kls_wdrv
vs_din12  s_din12   0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid12   s_din12   vss vss vdd vdd  din_q12   sky130_fd_sc_hd__inv_2
xwdrv12   din_q12    wbl12    vdd  vss  kls_wdrv
vs_din13  s_din13   0  pwl(0 0 12.55n 0 12.65n {vdd})
xid13   s_din13   vss vss vdd vdd  din_q13   sky130_fd_sc_hd__inv_2
xwdrv13   din_q13    wbl13    vdd  vss  kls_wdrv
vs_din14  s_din14   0  pwl(0 {vdd} 12.55n {vdd} 12.65n 0)
xid14   s_din14   vss vss vdd vdd  din_q14   sky130_fd_sc_hd__inv_2
xwdrv14   din_q14    wbl14    vdd  vss  kls_wdrv
vs_din15  s_din15   0  pwl(0 0 12.55n 0 12.65n {vdd})
xid15   s_din15   vss vss vdd vdd  din_q15   sky130_fd_sc_hd__inv_2
xwdrv15   din_q15    wbl15    vdd  vss  kls_wdrv

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

.include ../cells/kls_core.sp

xcore clk rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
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
* Data background
* -----------------------------------------------------------------------------

* Rows 2 to 15 hold a 1 in every column. Once rbl falls below sn - Vth
* they conduct from rwl_b = vdd and slow a stored-1 read. The other written
* row holds the opposite value, because the write of row 1 drives each wbl
* to the opposite level and couples the held 1 of row 0 down, which costs a
* stored-1 read far more than one more unselected 1. For a stored 0 both
* rwl_b and rbl stay near vdd, so no unselected cell conducts, whatever it
* holds. vone lies above the highest held 1 of the five corners.
.param vone = 1.3
.ic
+ v(xcore.xarray.xc2_0.sn)={vone} v(xcore.xarray.xc2_1.sn)={vone} v(xcore.xarray.xc2_2.sn)={vone} v(xcore.xarray.xc2_3.sn)={vone} v(xcore.xarray.xc2_4.sn)={vone} v(xcore.xarray.xc2_5.sn)={vone} v(xcore.xarray.xc2_6.sn)={vone} v(xcore.xarray.xc2_7.sn)={vone} v(xcore.xarray.xc2_8.sn)={vone} v(xcore.xarray.xc2_9.sn)={vone} v(xcore.xarray.xc2_10.sn)={vone} v(xcore.xarray.xc2_11.sn)={vone} v(xcore.xarray.xc2_12.sn)={vone} v(xcore.xarray.xc2_13.sn)={vone} v(xcore.xarray.xc2_14.sn)={vone} v(xcore.xarray.xc2_15.sn)={vone}
+ v(xcore.xarray.xc3_0.sn)={vone} v(xcore.xarray.xc3_1.sn)={vone} v(xcore.xarray.xc3_2.sn)={vone} v(xcore.xarray.xc3_3.sn)={vone} v(xcore.xarray.xc3_4.sn)={vone} v(xcore.xarray.xc3_5.sn)={vone} v(xcore.xarray.xc3_6.sn)={vone} v(xcore.xarray.xc3_7.sn)={vone} v(xcore.xarray.xc3_8.sn)={vone} v(xcore.xarray.xc3_9.sn)={vone} v(xcore.xarray.xc3_10.sn)={vone} v(xcore.xarray.xc3_11.sn)={vone} v(xcore.xarray.xc3_12.sn)={vone} v(xcore.xarray.xc3_13.sn)={vone} v(xcore.xarray.xc3_14.sn)={vone} v(xcore.xarray.xc3_15.sn)={vone}
+ v(xcore.xarray.xc4_0.sn)={vone} v(xcore.xarray.xc4_1.sn)={vone} v(xcore.xarray.xc4_2.sn)={vone} v(xcore.xarray.xc4_3.sn)={vone} v(xcore.xarray.xc4_4.sn)={vone} v(xcore.xarray.xc4_5.sn)={vone} v(xcore.xarray.xc4_6.sn)={vone} v(xcore.xarray.xc4_7.sn)={vone} v(xcore.xarray.xc4_8.sn)={vone} v(xcore.xarray.xc4_9.sn)={vone} v(xcore.xarray.xc4_10.sn)={vone} v(xcore.xarray.xc4_11.sn)={vone} v(xcore.xarray.xc4_12.sn)={vone} v(xcore.xarray.xc4_13.sn)={vone} v(xcore.xarray.xc4_14.sn)={vone} v(xcore.xarray.xc4_15.sn)={vone}
+ v(xcore.xarray.xc5_0.sn)={vone} v(xcore.xarray.xc5_1.sn)={vone} v(xcore.xarray.xc5_2.sn)={vone} v(xcore.xarray.xc5_3.sn)={vone} v(xcore.xarray.xc5_4.sn)={vone} v(xcore.xarray.xc5_5.sn)={vone} v(xcore.xarray.xc5_6.sn)={vone} v(xcore.xarray.xc5_7.sn)={vone} v(xcore.xarray.xc5_8.sn)={vone} v(xcore.xarray.xc5_9.sn)={vone} v(xcore.xarray.xc5_10.sn)={vone} v(xcore.xarray.xc5_11.sn)={vone} v(xcore.xarray.xc5_12.sn)={vone} v(xcore.xarray.xc5_13.sn)={vone} v(xcore.xarray.xc5_14.sn)={vone} v(xcore.xarray.xc5_15.sn)={vone}
+ v(xcore.xarray.xc6_0.sn)={vone} v(xcore.xarray.xc6_1.sn)={vone} v(xcore.xarray.xc6_2.sn)={vone} v(xcore.xarray.xc6_3.sn)={vone} v(xcore.xarray.xc6_4.sn)={vone} v(xcore.xarray.xc6_5.sn)={vone} v(xcore.xarray.xc6_6.sn)={vone} v(xcore.xarray.xc6_7.sn)={vone} v(xcore.xarray.xc6_8.sn)={vone} v(xcore.xarray.xc6_9.sn)={vone} v(xcore.xarray.xc6_10.sn)={vone} v(xcore.xarray.xc6_11.sn)={vone} v(xcore.xarray.xc6_12.sn)={vone} v(xcore.xarray.xc6_13.sn)={vone} v(xcore.xarray.xc6_14.sn)={vone} v(xcore.xarray.xc6_15.sn)={vone}
+ v(xcore.xarray.xc7_0.sn)={vone} v(xcore.xarray.xc7_1.sn)={vone} v(xcore.xarray.xc7_2.sn)={vone} v(xcore.xarray.xc7_3.sn)={vone} v(xcore.xarray.xc7_4.sn)={vone} v(xcore.xarray.xc7_5.sn)={vone} v(xcore.xarray.xc7_6.sn)={vone} v(xcore.xarray.xc7_7.sn)={vone} v(xcore.xarray.xc7_8.sn)={vone} v(xcore.xarray.xc7_9.sn)={vone} v(xcore.xarray.xc7_10.sn)={vone} v(xcore.xarray.xc7_11.sn)={vone} v(xcore.xarray.xc7_12.sn)={vone} v(xcore.xarray.xc7_13.sn)={vone} v(xcore.xarray.xc7_14.sn)={vone} v(xcore.xarray.xc7_15.sn)={vone}
+ v(xcore.xarray.xc8_0.sn)={vone} v(xcore.xarray.xc8_1.sn)={vone} v(xcore.xarray.xc8_2.sn)={vone} v(xcore.xarray.xc8_3.sn)={vone} v(xcore.xarray.xc8_4.sn)={vone} v(xcore.xarray.xc8_5.sn)={vone} v(xcore.xarray.xc8_6.sn)={vone} v(xcore.xarray.xc8_7.sn)={vone} v(xcore.xarray.xc8_8.sn)={vone} v(xcore.xarray.xc8_9.sn)={vone} v(xcore.xarray.xc8_10.sn)={vone} v(xcore.xarray.xc8_11.sn)={vone} v(xcore.xarray.xc8_12.sn)={vone} v(xcore.xarray.xc8_13.sn)={vone} v(xcore.xarray.xc8_14.sn)={vone} v(xcore.xarray.xc8_15.sn)={vone}
+ v(xcore.xarray.xc9_0.sn)={vone} v(xcore.xarray.xc9_1.sn)={vone} v(xcore.xarray.xc9_2.sn)={vone} v(xcore.xarray.xc9_3.sn)={vone} v(xcore.xarray.xc9_4.sn)={vone} v(xcore.xarray.xc9_5.sn)={vone} v(xcore.xarray.xc9_6.sn)={vone} v(xcore.xarray.xc9_7.sn)={vone} v(xcore.xarray.xc9_8.sn)={vone} v(xcore.xarray.xc9_9.sn)={vone} v(xcore.xarray.xc9_10.sn)={vone} v(xcore.xarray.xc9_11.sn)={vone} v(xcore.xarray.xc9_12.sn)={vone} v(xcore.xarray.xc9_13.sn)={vone} v(xcore.xarray.xc9_14.sn)={vone} v(xcore.xarray.xc9_15.sn)={vone}
+ v(xcore.xarray.xc10_0.sn)={vone} v(xcore.xarray.xc10_1.sn)={vone} v(xcore.xarray.xc10_2.sn)={vone} v(xcore.xarray.xc10_3.sn)={vone} v(xcore.xarray.xc10_4.sn)={vone} v(xcore.xarray.xc10_5.sn)={vone} v(xcore.xarray.xc10_6.sn)={vone} v(xcore.xarray.xc10_7.sn)={vone} v(xcore.xarray.xc10_8.sn)={vone} v(xcore.xarray.xc10_9.sn)={vone} v(xcore.xarray.xc10_10.sn)={vone} v(xcore.xarray.xc10_11.sn)={vone} v(xcore.xarray.xc10_12.sn)={vone} v(xcore.xarray.xc10_13.sn)={vone} v(xcore.xarray.xc10_14.sn)={vone} v(xcore.xarray.xc10_15.sn)={vone}
+ v(xcore.xarray.xc11_0.sn)={vone} v(xcore.xarray.xc11_1.sn)={vone} v(xcore.xarray.xc11_2.sn)={vone} v(xcore.xarray.xc11_3.sn)={vone} v(xcore.xarray.xc11_4.sn)={vone} v(xcore.xarray.xc11_5.sn)={vone} v(xcore.xarray.xc11_6.sn)={vone} v(xcore.xarray.xc11_7.sn)={vone} v(xcore.xarray.xc11_8.sn)={vone} v(xcore.xarray.xc11_9.sn)={vone} v(xcore.xarray.xc11_10.sn)={vone} v(xcore.xarray.xc11_11.sn)={vone} v(xcore.xarray.xc11_12.sn)={vone} v(xcore.xarray.xc11_13.sn)={vone} v(xcore.xarray.xc11_14.sn)={vone} v(xcore.xarray.xc11_15.sn)={vone}
+ v(xcore.xarray.xc12_0.sn)={vone} v(xcore.xarray.xc12_1.sn)={vone} v(xcore.xarray.xc12_2.sn)={vone} v(xcore.xarray.xc12_3.sn)={vone} v(xcore.xarray.xc12_4.sn)={vone} v(xcore.xarray.xc12_5.sn)={vone} v(xcore.xarray.xc12_6.sn)={vone} v(xcore.xarray.xc12_7.sn)={vone} v(xcore.xarray.xc12_8.sn)={vone} v(xcore.xarray.xc12_9.sn)={vone} v(xcore.xarray.xc12_10.sn)={vone} v(xcore.xarray.xc12_11.sn)={vone} v(xcore.xarray.xc12_12.sn)={vone} v(xcore.xarray.xc12_13.sn)={vone} v(xcore.xarray.xc12_14.sn)={vone} v(xcore.xarray.xc12_15.sn)={vone}
+ v(xcore.xarray.xc13_0.sn)={vone} v(xcore.xarray.xc13_1.sn)={vone} v(xcore.xarray.xc13_2.sn)={vone} v(xcore.xarray.xc13_3.sn)={vone} v(xcore.xarray.xc13_4.sn)={vone} v(xcore.xarray.xc13_5.sn)={vone} v(xcore.xarray.xc13_6.sn)={vone} v(xcore.xarray.xc13_7.sn)={vone} v(xcore.xarray.xc13_8.sn)={vone} v(xcore.xarray.xc13_9.sn)={vone} v(xcore.xarray.xc13_10.sn)={vone} v(xcore.xarray.xc13_11.sn)={vone} v(xcore.xarray.xc13_12.sn)={vone} v(xcore.xarray.xc13_13.sn)={vone} v(xcore.xarray.xc13_14.sn)={vone} v(xcore.xarray.xc13_15.sn)={vone}
+ v(xcore.xarray.xc14_0.sn)={vone} v(xcore.xarray.xc14_1.sn)={vone} v(xcore.xarray.xc14_2.sn)={vone} v(xcore.xarray.xc14_3.sn)={vone} v(xcore.xarray.xc14_4.sn)={vone} v(xcore.xarray.xc14_5.sn)={vone} v(xcore.xarray.xc14_6.sn)={vone} v(xcore.xarray.xc14_7.sn)={vone} v(xcore.xarray.xc14_8.sn)={vone} v(xcore.xarray.xc14_9.sn)={vone} v(xcore.xarray.xc14_10.sn)={vone} v(xcore.xarray.xc14_11.sn)={vone} v(xcore.xarray.xc14_12.sn)={vone} v(xcore.xarray.xc14_13.sn)={vone} v(xcore.xarray.xc14_14.sn)={vone} v(xcore.xarray.xc14_15.sn)={vone}
+ v(xcore.xarray.xc15_0.sn)={vone} v(xcore.xarray.xc15_1.sn)={vone} v(xcore.xarray.xc15_2.sn)={vone} v(xcore.xarray.xc15_3.sn)={vone} v(xcore.xarray.xc15_4.sn)={vone} v(xcore.xarray.xc15_5.sn)={vone} v(xcore.xarray.xc15_6.sn)={vone} v(xcore.xarray.xc15_7.sn)={vone} v(xcore.xarray.xc15_8.sn)={vone} v(xcore.xarray.xc15_9.sn)={vone} v(xcore.xarray.xc15_10.sn)={vone} v(xcore.xarray.xc15_11.sn)={vone} v(xcore.xarray.xc15_12.sn)={vone} v(xcore.xarray.xc15_13.sn)={vone} v(xcore.xarray.xc15_14.sn)={vone} v(xcore.xarray.xc15_15.sn)={vone}

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

* The kick and the margins are taken within 100 ps of sae, where the default
* truncation-error tolerance left errors of up to 50 mV at a 50 ps step. With
* trtol 1 every figure is within 3 mV of a 10 ps run. A 1 ns maximum step
* saved no time, and trtol 7 through the writes saved 8 % but moved the kick
* at ff by 10 mV.
.option trtol=1
.tran 100p 42n

* Operating point
* Each forced node of the .ic above costs a search of the whole matrix in
* every iteration of the operating point, so an iteration there costs about
* six of the transient. Gmin stepping took up to 1700 of them, two thirds of
* the run at tt. Guesses for the stacked nodes of the decoder and the sense
* amplifiers and for the output latches let the direct iteration converge in
* under 80, and itl1 leaves room for that. Only the output latch settles
* elsewhere, with q low instead of metastable, and it drives no figure.
* Some mismatch samples still miss: sample 2 at tt spent 166 s in ngspice's
* dynamic gmin stepping and 33 s with itl1 at 100 and eight fixed gmin steps,
* which reach the same solution (design failures, item 88).
.option itl1=100 gminsteps=8
.nodeset
+ v(xsense0.q)=0 v(xsense1.q)=0 v(xsense2.q)=0 v(xsense3.q)=0 v(xsense4.q)=0 v(xsense5.q)=0 v(xsense6.q)=0 v(xsense7.q)=0 v(xsense8.q)=0 v(xsense9.q)=0 v(xsense10.q)=0 v(xsense11.q)=0 v(xsense12.q)=0 v(xsense13.q)=0 v(xsense14.q)=0 v(xsense15.q)=0
+ v(xsense0.qb)={vdd} v(xsense1.qb)={vdd} v(xsense2.qb)={vdd} v(xsense3.qb)={vdd} v(xsense4.qb)={vdd} v(xsense5.qb)={vdd} v(xsense6.qb)={vdd} v(xsense7.qb)={vdd} v(xsense8.qb)={vdd} v(xsense9.qb)={vdd} v(xsense10.qb)={vdd} v(xsense11.qb)={vdd} v(xsense12.qb)={vdd} v(xsense13.qb)={vdd} v(xsense14.qb)={vdd} v(xsense15.qb)={vdd}
+ v(xsense0.tail)={vdd-0.3} v(xsense1.tail)={vdd-0.3} v(xsense2.tail)={vdd-0.3} v(xsense3.tail)={vdd-0.3} v(xsense4.tail)={vdd-0.3} v(xsense5.tail)={vdd-0.3} v(xsense6.tail)={vdd-0.3} v(xsense7.tail)={vdd-0.3} v(xsense8.tail)={vdd-0.3} v(xsense9.tail)={vdd-0.3} v(xsense10.tail)={vdd-0.3} v(xsense11.tail)={vdd-0.3} v(xsense12.tail)={vdd-0.3} v(xsense13.tail)={vdd-0.3} v(xsense14.tail)={vdd-0.3} v(xsense15.tail)={vdd-0.3}
+ v(xsense0.donen)=0 v(xsense1.donen)=0 v(xsense2.donen)=0 v(xsense3.donen)=0 v(xsense4.donen)=0 v(xsense5.donen)=0 v(xsense6.donen)=0 v(xsense7.donen)=0 v(xsense8.donen)=0 v(xsense9.donen)=0 v(xsense10.donen)=0 v(xsense11.donen)=0 v(xsense12.donen)=0 v(xsense13.donen)=0 v(xsense14.donen)=0 v(xsense15.donen)=0
+ v(xdecoder.xrw0.cas)={vdd-0.3} v(xdecoder.xrw1.cas)={vdd-0.3} v(xdecoder.xrw2.cas)={vdd-0.3} v(xdecoder.xrw3.cas)={vdd-0.3} v(xdecoder.xrw4.cas)={vdd-0.3} v(xdecoder.xrw5.cas)={vdd-0.3} v(xdecoder.xrw6.cas)={vdd-0.3} v(xdecoder.xrw7.cas)={vdd-0.3}
+ v(xdecoder.xrw8.cas)={vdd-0.3} v(xdecoder.xrw9.cas)={vdd-0.3} v(xdecoder.xrw10.cas)={vdd-0.3} v(xdecoder.xrw11.cas)={vdd-0.3} v(xdecoder.xrw12.cas)={vdd-0.3} v(xdecoder.xrw13.cas)={vdd-0.3} v(xdecoder.xrw14.cas)={vdd-0.3} v(xdecoder.xrw15.cas)={vdd-0.3} v(xdecoder.xrwr.cas)={vdd-0.3}
+ v(xdecoder.xrw0.smid)=0 v(xdecoder.xrw0.rsm)=0 v(xdecoder.xrw0.rsc)=0 v(xdecoder.xrw1.smid)=0 v(xdecoder.xrw1.rsm)=0 v(xdecoder.xrw1.rsc)=0 v(xdecoder.xrw2.smid)=0 v(xdecoder.xrw2.rsm)=0 v(xdecoder.xrw2.rsc)=0 v(xdecoder.xrw3.smid)=0 v(xdecoder.xrw3.rsm)=0 v(xdecoder.xrw3.rsc)=0 v(xdecoder.xrw4.smid)=0 v(xdecoder.xrw4.rsm)=0 v(xdecoder.xrw4.rsc)=0 v(xdecoder.xrw5.smid)=0 v(xdecoder.xrw5.rsm)=0 v(xdecoder.xrw5.rsc)=0 v(xdecoder.xrw6.smid)=0 v(xdecoder.xrw6.rsm)=0 v(xdecoder.xrw6.rsc)=0 v(xdecoder.xrw7.smid)=0 v(xdecoder.xrw7.rsm)=0 v(xdecoder.xrw7.rsc)=0
+ v(xdecoder.xrw8.smid)=0 v(xdecoder.xrw8.rsm)=0 v(xdecoder.xrw8.rsc)=0 v(xdecoder.xrw9.smid)=0 v(xdecoder.xrw9.rsm)=0 v(xdecoder.xrw9.rsc)=0 v(xdecoder.xrw10.smid)=0 v(xdecoder.xrw10.rsm)=0 v(xdecoder.xrw10.rsc)=0 v(xdecoder.xrw11.smid)=0 v(xdecoder.xrw11.rsm)=0 v(xdecoder.xrw11.rsc)=0 v(xdecoder.xrw12.smid)=0 v(xdecoder.xrw12.rsm)=0 v(xdecoder.xrw12.rsc)=0 v(xdecoder.xrw13.smid)=0 v(xdecoder.xrw13.rsm)=0 v(xdecoder.xrw13.rsc)=0 v(xdecoder.xrw14.smid)=0 v(xdecoder.xrw14.rsm)=0 v(xdecoder.xrw14.rsc)=0 v(xdecoder.xrw15.smid)=0 v(xdecoder.xrw15.rsm)=0 v(xdecoder.xrw15.rsc)=0 v(xdecoder.xrwr.rsm)=0 v(xdecoder.xrwr.rsc)=0

.save v(sae) v(ref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(xcore.xarray.xc0_1.sn) v(xcore.xarray.xc0_0.sn) v(xcore.xarray.xc1_1.sn) v(xcore.xreplica.xref0.sn)
+ v(xcore.xreplica.xtim0.sn) v(wwl0) v(rwl_b0) v(wwlr)
+ v(xsense0.rbls) v(xsense0.refs) v(xsense0.orbl) v(xsense0.oref)
+ v(xsense1.rbls) v(xsense1.refs) v(xsense1.orbl) v(xsense1.oref)
+ v(xsense2.rbls) v(xsense2.refs) v(xsense2.orbl) v(xsense2.oref)
+ v(xsense3.rbls) v(xsense3.refs) v(xsense3.orbl) v(xsense3.oref)
+ v(xsense4.rbls) v(xsense4.refs) v(xsense4.orbl) v(xsense4.oref)
+ v(xsense5.rbls) v(xsense5.refs) v(xsense5.orbl) v(xsense5.oref)
+ v(xsense6.rbls) v(xsense6.refs) v(xsense6.orbl) v(xsense6.oref)
+ v(xsense7.rbls) v(xsense7.refs) v(xsense7.orbl) v(xsense7.oref)
+ v(xsense8.rbls) v(xsense8.refs) v(xsense8.orbl) v(xsense8.oref)
+ v(xsense9.rbls) v(xsense9.refs) v(xsense9.orbl) v(xsense9.oref)
+ v(xsense10.rbls) v(xsense10.refs) v(xsense10.orbl) v(xsense10.oref)
+ v(xsense11.rbls) v(xsense11.refs) v(xsense11.orbl) v(xsense11.oref)
+ v(xsense12.rbls) v(xsense12.refs) v(xsense12.orbl) v(xsense12.oref)
+ v(xsense13.rbls) v(xsense13.refs) v(xsense13.orbl) v(xsense13.oref)
+ v(xsense14.rbls) v(xsense14.refs) v(xsense14.orbl) v(xsense14.oref)
+ v(xsense15.rbls) v(xsense15.refs) v(xsense15.orbl) v(xsense15.oref)

.control
set num_threads=1
run
write column.raw
.endc

.end
