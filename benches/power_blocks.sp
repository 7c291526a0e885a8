kaplinestore power breakdown: each block on its own supply source

* =============================================================================
* power_blocks.sp    supply power of each block of the macro
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The nets are those of kls_macro, with one source a block and rail. The
* core is the extracted kls_core, as in the power bench.
vs_ctrl      vdd_ctrl_source      0              {vdd}
rs_ctrl      vdd_ctrl_source      vdd_ctrl       1
vs_decoder   vdd_decoder_source   0              {vdd}
rs_decoder   vdd_decoder_source   vdd_decoder    1
vs_core      vdd_core_source      0              {vdd}
rs_core      vdd_core_source      vdd_core       1
vs_wdrv      vdd_wdrv_source      0              {vdd}
rs_wdrv      vdd_wdrv_source      vdd_wdrv       1
vs_sense     vdd_sense_source     0              {vdd}
rs_sense     vdd_sense_source     vdd_sense      1
vs_saegen    vdd_saegen_source    0              {vdd}
rs_saegen    vdd_saegen_source    vdd_saegen     1
vw_decoder   vwl_decoder_source   0              {vwl}
rw_decoder   vwl_decoder_source   vwl_decoder    1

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
* Macro, block by block
* -----------------------------------------------------------------------------

.include ../cells/kls_ctrl.sp
.include ../cells/kls_decoder.sp
.include ../cells/kls_core.sp
.include ../cells/kls_wdrv.sp
.include ../cells/kls_sense.sp
.include ../cells/kls_saegen.sp

xctrl clk rst_n csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ rd wr rep ready addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd_ctrl vss kls_ctrl

xdecoder clk rd wr rep ready rel addr_q0 addr_q1 addr_q2 addr_q3
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd_decoder vwl_decoder vss kls_decoder

xcore clk
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref trip wrep vdd_core vss kls_core

xwdrv0   din_q0   wbl0   vdd_wdrv  vss  kls_wdrv
xwdrv1   din_q1   wbl1   vdd_wdrv  vss  kls_wdrv
xwdrv2   din_q2   wbl2   vdd_wdrv  vss  kls_wdrv
xwdrv3   din_q3   wbl3   vdd_wdrv  vss  kls_wdrv
xwdrv4   din_q4   wbl4   vdd_wdrv  vss  kls_wdrv
xwdrv5   din_q5   wbl5   vdd_wdrv  vss  kls_wdrv
xwdrv6   din_q6   wbl6   vdd_wdrv  vss  kls_wdrv
xwdrv7   din_q7   wbl7   vdd_wdrv  vss  kls_wdrv
xwdrv8   din_q8   wbl8   vdd_wdrv  vss  kls_wdrv
xwdrv9   din_q9   wbl9   vdd_wdrv  vss  kls_wdrv
xwdrv10  din_q10  wbl10  vdd_wdrv  vss  kls_wdrv
xwdrv11  din_q11  wbl11  vdd_wdrv  vss  kls_wdrv
xwdrv12  din_q12  wbl12  vdd_wdrv  vss  kls_wdrv
xwdrv13  din_q13  wbl13  vdd_wdrv  vss  kls_wdrv
xwdrv14  din_q14  wbl14  vdd_wdrv  vss  kls_wdrv
xwdrv15  din_q15  wbl15  vdd_wdrv  vss  kls_wdrv

xsense0   rbl0   ref  sae  rst_n_sense  dout0   done0   vdd_sense  vss  kls_sense
xsense1   rbl1   ref  sae  rst_n_sense  dout1   done1   vdd_sense  vss  kls_sense
xsense2   rbl2   ref  sae  rst_n_sense  dout2   done2   vdd_sense  vss  kls_sense
xsense3   rbl3   ref  sae  rst_n_sense  dout3   done3   vdd_sense  vss  kls_sense
xsense4   rbl4   ref  sae  rst_n_sense  dout4   done4   vdd_sense  vss  kls_sense
xsense5   rbl5   ref  sae  rst_n_sense  dout5   done5   vdd_sense  vss  kls_sense
xsense6   rbl6   ref  sae  rst_n_sense  dout6   done6   vdd_sense  vss  kls_sense
xsense7   rbl7   ref  sae  rst_n_sense  dout7   done7   vdd_sense  vss  kls_sense
xsense8   rbl8   ref  sae  rst_n_sense  dout8   done8   vdd_sense  vss  kls_sense
xsense9   rbl9   ref  sae  rst_n_sense  dout9   done9   vdd_sense  vss  kls_sense
xsense10  rbl10  ref  sae  rst_n_sense  dout10  done10  vdd_sense  vss  kls_sense
xsense11  rbl11  ref  sae  rst_n_sense  dout11  done11  vdd_sense  vss  kls_sense
xsense12  rbl12  ref  sae  rst_n_sense  dout12  done12  vdd_sense  vss  kls_sense
xsense13  rbl13  ref  sae  rst_n_sense  dout13  done13  vdd_sense  vss  kls_sense
xsense14  rbl14  ref  sae  rst_n_sense  dout14  done14  vdd_sense  vss  kls_sense
xsense15  rbl15  ref  sae  rst_n_sense  dout15  done15  vdd_sense  vss  kls_sense

* reset buffer of the sense amplifiers, counted with them
xmpr1  reset        rst_n  vdd_sense  vdd_sense  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnr1  reset        rst_n  vss        vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpr2  rst_n_sense  reset  vdd_sense  vdd_sense  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnr2  rst_n_sense  reset  vss        vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

xsaegen clk trip
+ done0 done1 done2 done3 done4 done5 done6 done7
+ done8 done9 done10 done11 done12 done13 done14 done15
+ sae rel vdd_saegen vss kls_saegen

* wire loads of kls_macro
csae   sae          vss  12f
crst   rst_n_sense  vss  12f
crel   rel          vss  20f
ctrip  trip         vss  10f
cref   ref          vss  12f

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
* Analysis (the cycles of the power bench)
* -----------------------------------------------------------------------------

.tran 100p 202n
.save i(vs_ctrl) i(vs_decoder) i(vs_core) i(vs_wdrv) i(vs_sense) i(vs_saegen) i(vw_decoder)

* nets whose swings python/kls/loads.py takes
.save i(vs_ctrl) i(vs_decoder) i(vs_core) i(vs_wdrv) i(vs_sense) i(vs_saegen) i(vw_decoder)
.save v(clk) v(rst_n) v(csb) v(web) v(rd) v(wr) v(rep) v(ready)
.save v(rel) v(sae) v(rst_n_sense) v(trip) v(ref) v(rwlr_b) v(wwlr) v(wrep)
.save v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(addr0) v(addr1) v(addr2) v(addr3)
.save v(din_q0) v(din_q1) v(din_q2) v(din_q3) v(din_q4) v(din_q5) v(din_q6) v(din_q7)
.save v(din_q8) v(din_q9) v(din_q10) v(din_q11) v(din_q12) v(din_q13) v(din_q14) v(din_q15)
.save v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
.save v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
.save v(rwl_b0) v(rwl_b1) v(rwl_b2) v(rwl_b3) v(rwl_b4) v(rwl_b5) v(rwl_b6) v(rwl_b7)
.save v(rwl_b8) v(rwl_b9) v(rwl_b10) v(rwl_b11) v(rwl_b12) v(rwl_b13) v(rwl_b14) v(rwl_b15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
.save v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7)
.save v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15)
.save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
.save v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(done0) v(done1) v(done2) v(done3) v(done4) v(done5) v(done6) v(done7)
.save v(done8) v(done9) v(done10) v(done11) v(done12) v(done13) v(done14) v(done15)
.save v(xcore.rblt) v(xcore.xprecharge_pre_b) v(xcore.xprecharge_clkb) v(xcore.xreplica_wblr) v(xcore.xreplica_wrep_b) v(xcore.xreplica_tr1) v(xcore.xreplica_tr2) v(xdecoder.pan0)
.save v(xdecoder.pan1) v(xdecoder.pan2) v(xdecoder.pan3) v(xdecoder.pb0) v(xdecoder.pb1) v(xdecoder.pb2) v(xdecoder.pb3) v(xdecoder.pbn0)
.save v(xdecoder.pbn1) v(xdecoder.pbn2) v(xdecoder.pbn3) v(xdecoder.wa0) v(xdecoder.wa1) v(xdecoder.wa2) v(xdecoder.wa3) v(xdecoder.wb0)
.save v(xdecoder.wb1) v(xdecoder.wb2) v(xdecoder.wb3) v(xdecoder.ren) v(xdecoder.ren_b) v(xdecoder.rel_b) v(xdecoder.wen) v(xdecoder.wen_b)
.save v(xdecoder.rst) v(xdecoder.rst_b) v(xdecoder.rst_a) v(xdecoder.sel) v(xdecoder.sel_b) v(xdecoder.sd1) v(xdecoder.sd2) v(xdecoder.sel_d)
.save v(xdecoder.rd1) v(xdecoder.rd2) v(xdecoder.rst_d) v(xdecoder.rstr) v(xdecoder.prn) v(xdecoder.pr) v(xdecoder.rd_i) v(xdecoder.wr_i)
.save v(xdecoder.rd_b) v(xdecoder.wr_b) v(xdecoder.busy) v(xdecoder.rs1) v(xdecoder.a0) v(xdecoder.a1) v(xdecoder.a2) v(xdecoder.a3)
.save v(xdecoder.a0_b) v(xdecoder.a1_b) v(xdecoder.a2_b) v(xdecoder.a3_b) v(xdecoder.rq) v(xdecoder.rq_b) v(xdecoder.clk_b) v(xdecoder.ready_b)
.save v(xdecoder.rep_i) v(xdecoder.rep_b) v(xdecoder.wd1) v(xdecoder.wd2) v(xdecoder.em1) v(xdecoder.em2) v(xdecoder.rm1) v(xdecoder.rm2)
.save v(xdecoder.xpd0.yw_b) v(xdecoder.xpd1.yw_b) v(xdecoder.xpd2.yw_b) v(xdecoder.xpd3.yw_b) v(xdecoder.xpd4.yw_b) v(xdecoder.xpd5.yw_b) v(xdecoder.xpd6.yw_b) v(xdecoder.xpd7.yw_b)
.save v(xdecoder.xpd0.m0) v(xdecoder.xpd1.m0) v(xdecoder.xpd2.m0) v(xdecoder.xpd3.m0) v(xdecoder.xrs0.rsel) v(xdecoder.xrs1.rsel) v(xdecoder.xrs2.rsel) v(xdecoder.xrs3.rsel)
.save v(xdecoder.xrs4.rsel) v(xdecoder.xrs5.rsel) v(xdecoder.xrs6.rsel) v(xdecoder.xrs7.rsel) v(xdecoder.xrs8.rsel) v(xdecoder.xrs9.rsel) v(xdecoder.xrs10.rsel) v(xdecoder.xrs11.rsel)
.save v(xdecoder.xrs12.rsel) v(xdecoder.xrs13.rsel) v(xdecoder.xrs14.rsel) v(xdecoder.xrs15.rsel) v(xdecoder.xrsr.rsel) v(xdecoder.xrw0.drv_b) v(xdecoder.xrw0.rst_b) v(xdecoder.xrw0.cas)
.save v(xdecoder.xrw0.smid) v(xdecoder.xrw1.drv_b) v(xdecoder.xrw1.rst_b) v(xdecoder.xrw1.cas) v(xdecoder.xrw1.smid) v(xdecoder.xrw2.drv_b) v(xdecoder.xrw2.rst_b) v(xdecoder.xrw2.cas)
.save v(xdecoder.xrw2.smid) v(xdecoder.xrw3.drv_b) v(xdecoder.xrw3.rst_b) v(xdecoder.xrw3.cas) v(xdecoder.xrw3.smid) v(xdecoder.xrw4.drv_b) v(xdecoder.xrw4.rst_b) v(xdecoder.xrw4.cas)
.save v(xdecoder.xrw4.smid) v(xdecoder.xrw5.drv_b) v(xdecoder.xrw5.rst_b) v(xdecoder.xrw5.cas) v(xdecoder.xrw5.smid) v(xdecoder.xrw6.drv_b) v(xdecoder.xrw6.rst_b) v(xdecoder.xrw6.cas)
.save v(xdecoder.xrw6.smid) v(xdecoder.xrw7.drv_b) v(xdecoder.xrw7.rst_b) v(xdecoder.xrw7.cas) v(xdecoder.xrw7.smid) v(xdecoder.xrw8.drv_b) v(xdecoder.xrw8.rst_b) v(xdecoder.xrw8.cas)
.save v(xdecoder.xrw8.smid) v(xdecoder.xrw9.drv_b) v(xdecoder.xrw9.rst_b) v(xdecoder.xrw9.cas) v(xdecoder.xrw9.smid) v(xdecoder.xrw10.drv_b) v(xdecoder.xrw10.rst_b) v(xdecoder.xrw10.cas)
.save v(xdecoder.xrw10.smid) v(xdecoder.xrw11.drv_b) v(xdecoder.xrw11.rst_b) v(xdecoder.xrw11.cas) v(xdecoder.xrw11.smid) v(xdecoder.xrw12.drv_b) v(xdecoder.xrw12.rst_b) v(xdecoder.xrw12.cas)
.save v(xdecoder.xrw12.smid) v(xdecoder.xrw13.drv_b) v(xdecoder.xrw13.rst_b) v(xdecoder.xrw13.cas) v(xdecoder.xrw13.smid) v(xdecoder.xrw14.drv_b) v(xdecoder.xrw14.rst_b) v(xdecoder.xrw14.cas)
.save v(xdecoder.xrw14.smid) v(xdecoder.xrw15.drv_b) v(xdecoder.xrw15.rst_b) v(xdecoder.xrw15.cas) v(xdecoder.xrw15.smid) v(xdecoder.xrwr.drv_b) v(xdecoder.xrwr.rst_b) v(xdecoder.xrwr.cas)
.save v(xsense0.saeb) v(xsense0.en) v(xsense0.rbls) v(xsense0.refs) v(xsense0.prbl) v(xsense0.pref) v(xsense0.tail) v(xsense0.orbl)
.save v(xsense0.oref) v(xsense0.setr) v(xsense0.setb) v(xsense0.q) v(xsense0.qb) v(xsense0.doneb) v(xsense0.donex) v(xsense0.donen)
.save v(xsense1.saeb) v(xsense1.en) v(xsense1.rbls) v(xsense1.refs) v(xsense1.prbl) v(xsense1.pref) v(xsense1.tail) v(xsense1.orbl)
.save v(xsense1.oref) v(xsense1.setr) v(xsense1.setb) v(xsense1.q) v(xsense1.qb) v(xsense1.doneb) v(xsense1.donex) v(xsense1.donen)
.save v(xsense2.saeb) v(xsense2.en) v(xsense2.rbls) v(xsense2.refs) v(xsense2.prbl) v(xsense2.pref) v(xsense2.tail) v(xsense2.orbl)
.save v(xsense2.oref) v(xsense2.setr) v(xsense2.setb) v(xsense2.q) v(xsense2.qb) v(xsense2.doneb) v(xsense2.donex) v(xsense2.donen)
.save v(xsense3.saeb) v(xsense3.en) v(xsense3.rbls) v(xsense3.refs) v(xsense3.prbl) v(xsense3.pref) v(xsense3.tail) v(xsense3.orbl)
.save v(xsense3.oref) v(xsense3.setr) v(xsense3.setb) v(xsense3.q) v(xsense3.qb) v(xsense3.doneb) v(xsense3.donex) v(xsense3.donen)
.save v(xsense4.saeb) v(xsense4.en) v(xsense4.rbls) v(xsense4.refs) v(xsense4.prbl) v(xsense4.pref) v(xsense4.tail) v(xsense4.orbl)
.save v(xsense4.oref) v(xsense4.setr) v(xsense4.setb) v(xsense4.q) v(xsense4.qb) v(xsense4.doneb) v(xsense4.donex) v(xsense4.donen)
.save v(xsense5.saeb) v(xsense5.en) v(xsense5.rbls) v(xsense5.refs) v(xsense5.prbl) v(xsense5.pref) v(xsense5.tail) v(xsense5.orbl)
.save v(xsense5.oref) v(xsense5.setr) v(xsense5.setb) v(xsense5.q) v(xsense5.qb) v(xsense5.doneb) v(xsense5.donex) v(xsense5.donen)
.save v(xsense6.saeb) v(xsense6.en) v(xsense6.rbls) v(xsense6.refs) v(xsense6.prbl) v(xsense6.pref) v(xsense6.tail) v(xsense6.orbl)
.save v(xsense6.oref) v(xsense6.setr) v(xsense6.setb) v(xsense6.q) v(xsense6.qb) v(xsense6.doneb) v(xsense6.donex) v(xsense6.donen)
.save v(xsense7.saeb) v(xsense7.en) v(xsense7.rbls) v(xsense7.refs) v(xsense7.prbl) v(xsense7.pref) v(xsense7.tail) v(xsense7.orbl)
.save v(xsense7.oref) v(xsense7.setr) v(xsense7.setb) v(xsense7.q) v(xsense7.qb) v(xsense7.doneb) v(xsense7.donex) v(xsense7.donen)
.save v(xsense8.saeb) v(xsense8.en) v(xsense8.rbls) v(xsense8.refs) v(xsense8.prbl) v(xsense8.pref) v(xsense8.tail) v(xsense8.orbl)
.save v(xsense8.oref) v(xsense8.setr) v(xsense8.setb) v(xsense8.q) v(xsense8.qb) v(xsense8.doneb) v(xsense8.donex) v(xsense8.donen)
.save v(xsense9.saeb) v(xsense9.en) v(xsense9.rbls) v(xsense9.refs) v(xsense9.prbl) v(xsense9.pref) v(xsense9.tail) v(xsense9.orbl)
.save v(xsense9.oref) v(xsense9.setr) v(xsense9.setb) v(xsense9.q) v(xsense9.qb) v(xsense9.doneb) v(xsense9.donex) v(xsense9.donen)
.save v(xsense10.saeb) v(xsense10.en) v(xsense10.rbls) v(xsense10.refs) v(xsense10.prbl) v(xsense10.pref) v(xsense10.tail) v(xsense10.orbl)
.save v(xsense10.oref) v(xsense10.setr) v(xsense10.setb) v(xsense10.q) v(xsense10.qb) v(xsense10.doneb) v(xsense10.donex) v(xsense10.donen)
.save v(xsense11.saeb) v(xsense11.en) v(xsense11.rbls) v(xsense11.refs) v(xsense11.prbl) v(xsense11.pref) v(xsense11.tail) v(xsense11.orbl)
.save v(xsense11.oref) v(xsense11.setr) v(xsense11.setb) v(xsense11.q) v(xsense11.qb) v(xsense11.doneb) v(xsense11.donex) v(xsense11.donen)
.save v(xsense12.saeb) v(xsense12.en) v(xsense12.rbls) v(xsense12.refs) v(xsense12.prbl) v(xsense12.pref) v(xsense12.tail) v(xsense12.orbl)
.save v(xsense12.oref) v(xsense12.setr) v(xsense12.setb) v(xsense12.q) v(xsense12.qb) v(xsense12.doneb) v(xsense12.donex) v(xsense12.donen)
.save v(xsense13.saeb) v(xsense13.en) v(xsense13.rbls) v(xsense13.refs) v(xsense13.prbl) v(xsense13.pref) v(xsense13.tail) v(xsense13.orbl)
.save v(xsense13.oref) v(xsense13.setr) v(xsense13.setb) v(xsense13.q) v(xsense13.qb) v(xsense13.doneb) v(xsense13.donex) v(xsense13.donen)
.save v(xsense14.saeb) v(xsense14.en) v(xsense14.rbls) v(xsense14.refs) v(xsense14.prbl) v(xsense14.pref) v(xsense14.tail) v(xsense14.orbl)
.save v(xsense14.oref) v(xsense14.setr) v(xsense14.setb) v(xsense14.q) v(xsense14.qb) v(xsense14.doneb) v(xsense14.donex) v(xsense14.donen)
.save v(xsense15.saeb) v(xsense15.en) v(xsense15.rbls) v(xsense15.refs) v(xsense15.prbl) v(xsense15.pref) v(xsense15.tail) v(xsense15.orbl)
.save v(xsense15.oref) v(xsense15.setr) v(xsense15.setb) v(xsense15.q) v(xsense15.qb) v(xsense15.doneb) v(xsense15.donex) v(xsense15.donen)
.save v(reset) v(xsaegen.any0) v(xsaegen.any1) v(xsaegen.any2) v(xsaegen.any3) v(xsaegen.lo0) v(xsaegen.lo1) v(xsaegen.lo0x)
.save v(xsaegen.lo1x) v(xsaegen.finb) v(xsaegen.fin) v(xsaegen.finbx) v(xsaegen.finx) v(xsaegen.finy) v(xsaegen.saeb) v(xsaegen.sx1)
.save v(xsaegen.sx2) v(xsaegen.relx) v(xctrl.write_clk) v(xctrl.count_clk) v(xctrl.carry_clk) v(xctrl.stale) v(xctrl.rise_phase) v(xctrl.fall_phase) v(xctrl.net2)
.save v(xctrl.write_cycle) v(xctrl._00_) v(xctrl._01_) v(xctrl._02_) v(xctrl._03_) v(xctrl._04_) v(xctrl._06_) v(xctrl._07_)
.save v(xwdrv0.mid) v(xwdrv1.mid) v(xwdrv2.mid) v(xwdrv3.mid) v(xwdrv4.mid) v(xwdrv5.mid) v(xwdrv6.mid) v(xwdrv7.mid)
.save v(xwdrv8.mid) v(xwdrv9.mid) v(xwdrv10.mid) v(xwdrv11.mid) v(xwdrv12.mid) v(xwdrv13.mid) v(xwdrv14.mid) v(xwdrv15.mid)
.save v(xcore.xarray_xc0_0_sn) v(xcore.xarray_xc0_1_sn) v(xcore.xarray_xc0_2_sn) v(xcore.xarray_xc0_3_sn) v(xcore.xarray_xc0_4_sn) v(xcore.xarray_xc0_5_sn) v(xcore.xarray_xc0_6_sn) v(xcore.xarray_xc0_7_sn)
.save v(xcore.xarray_xc0_8_sn) v(xcore.xarray_xc0_9_sn) v(xcore.xarray_xc0_10_sn) v(xcore.xarray_xc0_11_sn) v(xcore.xarray_xc0_12_sn) v(xcore.xarray_xc0_13_sn) v(xcore.xarray_xc0_14_sn) v(xcore.xarray_xc0_15_sn)
.save v(xcore.xarray_xc1_0_sn) v(xcore.xarray_xc1_1_sn) v(xcore.xarray_xc1_2_sn) v(xcore.xarray_xc1_3_sn) v(xcore.xarray_xc1_4_sn) v(xcore.xarray_xc1_5_sn) v(xcore.xarray_xc1_6_sn) v(xcore.xarray_xc1_7_sn)
.save v(xcore.xarray_xc1_8_sn) v(xcore.xarray_xc1_9_sn) v(xcore.xarray_xc1_10_sn) v(xcore.xarray_xc1_11_sn) v(xcore.xarray_xc1_12_sn) v(xcore.xarray_xc1_13_sn) v(xcore.xarray_xc1_14_sn) v(xcore.xarray_xc1_15_sn)
.save v(xcore.xarray_xc2_0_sn) v(xcore.xarray_xc2_1_sn) v(xcore.xarray_xc2_2_sn) v(xcore.xarray_xc2_3_sn) v(xcore.xarray_xc2_4_sn) v(xcore.xarray_xc2_5_sn) v(xcore.xarray_xc2_6_sn) v(xcore.xarray_xc2_7_sn)
.save v(xcore.xarray_xc2_8_sn) v(xcore.xarray_xc2_9_sn) v(xcore.xarray_xc2_10_sn) v(xcore.xarray_xc2_11_sn) v(xcore.xarray_xc2_12_sn) v(xcore.xarray_xc2_13_sn) v(xcore.xarray_xc2_14_sn) v(xcore.xarray_xc2_15_sn)
.save v(xcore.xarray_xc3_0_sn) v(xcore.xarray_xc3_1_sn) v(xcore.xarray_xc3_2_sn) v(xcore.xarray_xc3_3_sn) v(xcore.xarray_xc3_4_sn) v(xcore.xarray_xc3_5_sn) v(xcore.xarray_xc3_6_sn) v(xcore.xarray_xc3_7_sn)
.save v(xcore.xarray_xc3_8_sn) v(xcore.xarray_xc3_9_sn) v(xcore.xarray_xc3_10_sn) v(xcore.xarray_xc3_11_sn) v(xcore.xarray_xc3_12_sn) v(xcore.xarray_xc3_13_sn) v(xcore.xarray_xc3_14_sn) v(xcore.xarray_xc3_15_sn)
.save v(xcore.xarray_xc4_0_sn) v(xcore.xarray_xc4_1_sn) v(xcore.xarray_xc4_2_sn) v(xcore.xarray_xc4_3_sn) v(xcore.xarray_xc4_4_sn) v(xcore.xarray_xc4_5_sn) v(xcore.xarray_xc4_6_sn) v(xcore.xarray_xc4_7_sn)
.save v(xcore.xarray_xc4_8_sn) v(xcore.xarray_xc4_9_sn) v(xcore.xarray_xc4_10_sn) v(xcore.xarray_xc4_11_sn) v(xcore.xarray_xc4_12_sn) v(xcore.xarray_xc4_13_sn) v(xcore.xarray_xc4_14_sn) v(xcore.xarray_xc4_15_sn)
.save v(xcore.xarray_xc5_0_sn) v(xcore.xarray_xc5_1_sn) v(xcore.xarray_xc5_2_sn) v(xcore.xarray_xc5_3_sn) v(xcore.xarray_xc5_4_sn) v(xcore.xarray_xc5_5_sn) v(xcore.xarray_xc5_6_sn) v(xcore.xarray_xc5_7_sn)
.save v(xcore.xarray_xc5_8_sn) v(xcore.xarray_xc5_9_sn) v(xcore.xarray_xc5_10_sn) v(xcore.xarray_xc5_11_sn) v(xcore.xarray_xc5_12_sn) v(xcore.xarray_xc5_13_sn) v(xcore.xarray_xc5_14_sn) v(xcore.xarray_xc5_15_sn)
.save v(xcore.xarray_xc6_0_sn) v(xcore.xarray_xc6_1_sn) v(xcore.xarray_xc6_2_sn) v(xcore.xarray_xc6_3_sn) v(xcore.xarray_xc6_4_sn) v(xcore.xarray_xc6_5_sn) v(xcore.xarray_xc6_6_sn) v(xcore.xarray_xc6_7_sn)
.save v(xcore.xarray_xc6_8_sn) v(xcore.xarray_xc6_9_sn) v(xcore.xarray_xc6_10_sn) v(xcore.xarray_xc6_11_sn) v(xcore.xarray_xc6_12_sn) v(xcore.xarray_xc6_13_sn) v(xcore.xarray_xc6_14_sn) v(xcore.xarray_xc6_15_sn)
.save v(xcore.xarray_xc7_0_sn) v(xcore.xarray_xc7_1_sn) v(xcore.xarray_xc7_2_sn) v(xcore.xarray_xc7_3_sn) v(xcore.xarray_xc7_4_sn) v(xcore.xarray_xc7_5_sn) v(xcore.xarray_xc7_6_sn) v(xcore.xarray_xc7_7_sn)
.save v(xcore.xarray_xc7_8_sn) v(xcore.xarray_xc7_9_sn) v(xcore.xarray_xc7_10_sn) v(xcore.xarray_xc7_11_sn) v(xcore.xarray_xc7_12_sn) v(xcore.xarray_xc7_13_sn) v(xcore.xarray_xc7_14_sn) v(xcore.xarray_xc7_15_sn)
.save v(xcore.xarray_xc8_0_sn) v(xcore.xarray_xc8_1_sn) v(xcore.xarray_xc8_2_sn) v(xcore.xarray_xc8_3_sn) v(xcore.xarray_xc8_4_sn) v(xcore.xarray_xc8_5_sn) v(xcore.xarray_xc8_6_sn) v(xcore.xarray_xc8_7_sn)
.save v(xcore.xarray_xc8_8_sn) v(xcore.xarray_xc8_9_sn) v(xcore.xarray_xc8_10_sn) v(xcore.xarray_xc8_11_sn) v(xcore.xarray_xc8_12_sn) v(xcore.xarray_xc8_13_sn) v(xcore.xarray_xc8_14_sn) v(xcore.xarray_xc8_15_sn)
.save v(xcore.xarray_xc9_0_sn) v(xcore.xarray_xc9_1_sn) v(xcore.xarray_xc9_2_sn) v(xcore.xarray_xc9_3_sn) v(xcore.xarray_xc9_4_sn) v(xcore.xarray_xc9_5_sn) v(xcore.xarray_xc9_6_sn) v(xcore.xarray_xc9_7_sn)
.save v(xcore.xarray_xc9_8_sn) v(xcore.xarray_xc9_9_sn) v(xcore.xarray_xc9_10_sn) v(xcore.xarray_xc9_11_sn) v(xcore.xarray_xc9_12_sn) v(xcore.xarray_xc9_13_sn) v(xcore.xarray_xc9_14_sn) v(xcore.xarray_xc9_15_sn)
.save v(xcore.xarray_xc10_0_sn) v(xcore.xarray_xc10_1_sn) v(xcore.xarray_xc10_2_sn) v(xcore.xarray_xc10_3_sn) v(xcore.xarray_xc10_4_sn) v(xcore.xarray_xc10_5_sn) v(xcore.xarray_xc10_6_sn) v(xcore.xarray_xc10_7_sn)
.save v(xcore.xarray_xc10_8_sn) v(xcore.xarray_xc10_9_sn) v(xcore.xarray_xc10_10_sn) v(xcore.xarray_xc10_11_sn) v(xcore.xarray_xc10_12_sn) v(xcore.xarray_xc10_13_sn) v(xcore.xarray_xc10_14_sn) v(xcore.xarray_xc10_15_sn)
.save v(xcore.xarray_xc11_0_sn) v(xcore.xarray_xc11_1_sn) v(xcore.xarray_xc11_2_sn) v(xcore.xarray_xc11_3_sn) v(xcore.xarray_xc11_4_sn) v(xcore.xarray_xc11_5_sn) v(xcore.xarray_xc11_6_sn) v(xcore.xarray_xc11_7_sn)
.save v(xcore.xarray_xc11_8_sn) v(xcore.xarray_xc11_9_sn) v(xcore.xarray_xc11_10_sn) v(xcore.xarray_xc11_11_sn) v(xcore.xarray_xc11_12_sn) v(xcore.xarray_xc11_13_sn) v(xcore.xarray_xc11_14_sn) v(xcore.xarray_xc11_15_sn)
.save v(xcore.xarray_xc12_0_sn) v(xcore.xarray_xc12_1_sn) v(xcore.xarray_xc12_2_sn) v(xcore.xarray_xc12_3_sn) v(xcore.xarray_xc12_4_sn) v(xcore.xarray_xc12_5_sn) v(xcore.xarray_xc12_6_sn) v(xcore.xarray_xc12_7_sn)
.save v(xcore.xarray_xc12_8_sn) v(xcore.xarray_xc12_9_sn) v(xcore.xarray_xc12_10_sn) v(xcore.xarray_xc12_11_sn) v(xcore.xarray_xc12_12_sn) v(xcore.xarray_xc12_13_sn) v(xcore.xarray_xc12_14_sn) v(xcore.xarray_xc12_15_sn)
.save v(xcore.xarray_xc13_0_sn) v(xcore.xarray_xc13_1_sn) v(xcore.xarray_xc13_2_sn) v(xcore.xarray_xc13_3_sn) v(xcore.xarray_xc13_4_sn) v(xcore.xarray_xc13_5_sn) v(xcore.xarray_xc13_6_sn) v(xcore.xarray_xc13_7_sn)
.save v(xcore.xarray_xc13_8_sn) v(xcore.xarray_xc13_9_sn) v(xcore.xarray_xc13_10_sn) v(xcore.xarray_xc13_11_sn) v(xcore.xarray_xc13_12_sn) v(xcore.xarray_xc13_13_sn) v(xcore.xarray_xc13_14_sn) v(xcore.xarray_xc13_15_sn)
.save v(xcore.xarray_xc14_0_sn) v(xcore.xarray_xc14_1_sn) v(xcore.xarray_xc14_2_sn) v(xcore.xarray_xc14_3_sn) v(xcore.xarray_xc14_4_sn) v(xcore.xarray_xc14_5_sn) v(xcore.xarray_xc14_6_sn) v(xcore.xarray_xc14_7_sn)
.save v(xcore.xarray_xc14_8_sn) v(xcore.xarray_xc14_9_sn) v(xcore.xarray_xc14_10_sn) v(xcore.xarray_xc14_11_sn) v(xcore.xarray_xc14_12_sn) v(xcore.xarray_xc14_13_sn) v(xcore.xarray_xc14_14_sn) v(xcore.xarray_xc14_15_sn)
.save v(xcore.xarray_xc15_0_sn) v(xcore.xarray_xc15_1_sn) v(xcore.xarray_xc15_2_sn) v(xcore.xarray_xc15_3_sn) v(xcore.xarray_xc15_4_sn) v(xcore.xarray_xc15_5_sn) v(xcore.xarray_xc15_6_sn) v(xcore.xarray_xc15_7_sn)
.save v(xcore.xarray_xc15_8_sn) v(xcore.xarray_xc15_9_sn) v(xcore.xarray_xc15_10_sn) v(xcore.xarray_xc15_11_sn) v(xcore.xarray_xc15_12_sn) v(xcore.xarray_xc15_13_sn) v(xcore.xarray_xc15_14_sn) v(xcore.xarray_xc15_15_sn)

.csparam vdd_volts = {vdd}
.csparam vwl_volts = {vwl}

.control
set num_threads=1
run
meas tran i_ctrl avg i(vs_ctrl) from=32n to=192n
meas tran i_decoder avg i(vs_decoder) from=32n to=192n
meas tran i_core avg i(vs_core) from=32n to=192n
meas tran i_wdrv avg i(vs_wdrv) from=32n to=192n
meas tran i_sense avg i(vs_sense) from=32n to=192n
meas tran i_saegen avg i(vs_saegen) from=32n to=192n
meas tran i_decoder_vwl avg i(vw_decoder) from=32n to=192n
let ctrl_mw = -vdd_volts * i_ctrl * 1e3
let decoder_mw = -vdd_volts * i_decoder * 1e3
let core_mw = -vdd_volts * i_core * 1e3
let wdrv_mw = -vdd_volts * i_wdrv * 1e3
let sense_mw = -vdd_volts * i_sense * 1e3
let saegen_mw = -vdd_volts * i_saegen * 1e3
let decoder_vwl_mw = -vwl_volts * i_decoder_vwl * 1e3
let total_mw = ctrl_mw + decoder_mw + core_mw + wdrv_mw + sense_mw + saegen_mw + decoder_vwl_mw
echo "ctrl_mw = $&ctrl_mw"
echo "decoder_mw = $&decoder_mw"
echo "core_mw = $&core_mw"
echo "wdrv_mw = $&wdrv_mw"
echo "sense_mw = $&sense_mw"
echo "saegen_mw = $&saegen_mw"
echo "decoder_vwl_mw = $&decoder_vwl_mw"
echo "total_mw = $&total_mw"
write power_blocks.raw
.endc

.end
