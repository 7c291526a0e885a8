* =============================================================================
* kls_macro.sp    kaplinestore top level
* =============================================================================

.include kls_ctrl.sp
.include kls_decoder.sp
.include kls_core.sp
.include kls_wdrv.sp
.include kls_sense.sp
.include kls_saegen.sp

.subckt kls_macro clk rst_n csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vwl vss

* -----------------------------------------------------------------------------
* Control logic
* -----------------------------------------------------------------------------

xctrl clk rst_n csb web addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ rd wr rep ready addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd vss kls_ctrl

* -----------------------------------------------------------------------------
* Decoder and wordline drivers
* -----------------------------------------------------------------------------

xdecoder clk rd wr rep ready rel addr_q0 addr_q1 addr_q2 addr_q3
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd vwl vss kls_decoder

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

xcore clk
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref trip wrep vdd vss kls_core

* -----------------------------------------------------------------------------
* Write drivers
* -----------------------------------------------------------------------------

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
* Sense amplifiers
* -----------------------------------------------------------------------------

xsense0   rbl0   ref  sae  rst_n_sense  dout0   done0   vdd  vss  kls_sense
xsense1   rbl1   ref  sae  rst_n_sense  dout1   done1   vdd  vss  kls_sense
xsense2   rbl2   ref  sae  rst_n_sense  dout2   done2   vdd  vss  kls_sense
xsense3   rbl3   ref  sae  rst_n_sense  dout3   done3   vdd  vss  kls_sense
xsense4   rbl4   ref  sae  rst_n_sense  dout4   done4   vdd  vss  kls_sense
xsense5   rbl5   ref  sae  rst_n_sense  dout5   done5   vdd  vss  kls_sense
xsense6   rbl6   ref  sae  rst_n_sense  dout6   done6   vdd  vss  kls_sense
xsense7   rbl7   ref  sae  rst_n_sense  dout7   done7   vdd  vss  kls_sense
xsense8   rbl8   ref  sae  rst_n_sense  dout8   done8   vdd  vss  kls_sense
xsense9   rbl9   ref  sae  rst_n_sense  dout9   done9   vdd  vss  kls_sense
xsense10  rbl10  ref  sae  rst_n_sense  dout10  done10  vdd  vss  kls_sense
xsense11  rbl11  ref  sae  rst_n_sense  dout11  done11  vdd  vss  kls_sense
xsense12  rbl12  ref  sae  rst_n_sense  dout12  done12  vdd  vss  kls_sense
xsense13  rbl13  ref  sae  rst_n_sense  dout13  done13  vdd  vss  kls_sense
xsense14  rbl14  ref  sae  rst_n_sense  dout14  done14  vdd  vss  kls_sense
xsense15  rbl15  ref  sae  rst_n_sense  dout15  done15  vdd  vss  kls_sense

* -----------------------------------------------------------------------------
* Sense amplifier reset
* -----------------------------------------------------------------------------

* Two inverters carry rst_n to the 16 output latch clears (26 fF of gate
* and 12 fF of wire), so the port sees only 1.6 fF more than kls_ctrl. The
* 1.68 um pull-down clears dout within 1 ns of the reset at fs, where
* 0.84 um still left 0.24 V on it (powerup bench).
xmpr1  reset        rst_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnr1  reset        rst_n  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpr2  rst_n_sense  reset  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnr2  rst_n_sense  reset  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------

xsaegen clk trip
+ done0 done1 done2 done3 done4 done5 done6 done7
+ done8 done9 done10 done11 done12 done13 done14 done15
+ sae rel vdd vss kls_saegen

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

* sae, done, rel and rst_n_sense run along the 16 sense amplifiers (about 60 um each)
csae   sae          vss  12f
crst   rst_n_sense  vss  12f
crel   rel          vss  20f
ctrip  trip         vss  10f
cref   ref          vss  12f

.ends kls_macro
