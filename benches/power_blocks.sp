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
write power_blocks.raw i(vs_ctrl) i(vs_decoder) i(vs_core) i(vs_wdrv) i(vs_sense) i(vs_saegen) i(vw_decoder)
.endc

.end
