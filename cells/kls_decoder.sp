* =============================================================================
* kls_decoder.sp    row decoder and wordline drivers
* =============================================================================

* -----------------------------------------------------------------------------
* Predecoder gate
* -----------------------------------------------------------------------------

* The literal inputs load the address flops, so their devices are small. wle
* arrives last and sits next to the output.
.subckt kls_decoder_predecoder a b wle wle_b y vdd vss
xp1   y_b     a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp2   y_b     b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp3   y_b     wle     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1   y_b     wle     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2   m1      a       m2    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xn3   m2      b       vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* m1 is held at 0 V while wle is low. When both literals fall together their
* channel charge would otherwise leave it at -0.45 V, 2.2 V below y_b.
xn9   m1      wle_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* line driver, four rows and 60 um of wire
xp4   y       y_b     vdd   vdd  sky130_fd_pr__pfet_01v8       w=12    l=0.15  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xn4   y       y_b     vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
.ends kls_decoder_predecoder

* -----------------------------------------------------------------------------
* Predecoder gate with a write line
* -----------------------------------------------------------------------------

* yw follows y in write cycles only. A second NAND takes the write enable
* wlew in place of wle and shares the literal stack, so the level shifters need
* no switched foot. y drives only the read row gates here.
.subckt kls_decoder_wpredecoder a b wle wle_b wlew y yw vdd vss
xp1   y_b     a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp2   y_b     b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp3   y_b     wle     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1   y_b     wle     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2   m1      a       m2    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
* In a write both NANDs discharge through this stack. The 3 um bottom device
* keeps wwl_delay at ss within 5 ps of the single-NAND gate. A 3 um device
* on a as well coupled more of m2's rise onto that literal, whose flop output
* then rose to 2.17 V at ff.
xn3   m2      b       vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58

* m1 is held at 0 V while wle is low. When both literals fall together their
* channel charge would otherwise leave it at -0.45 V, 2.2 V below y_b.
xn9   m1      wle_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* write NAND on the same literal stack
xp6   yw_b    a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp7   yw_b    b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp8   yw_b    wlew    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn6   yw_b    wlew    m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* read line driver, four read row gates and 60 um of wire
xp4   y       y_b     vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn4   y       y_b     vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* write line driver, four level-shifter pairs and 60 um of wire
xp5   yw      yw_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=16    l=0.15  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xn5   yw      yw_b    vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends kls_decoder_wpredecoder

* -----------------------------------------------------------------------------
* Replica predecoder gate
* -----------------------------------------------------------------------------

* The replica line pr is loaded like a pa line, so its read driver is full
* size. sel, its write line, drives the write replica row and the windows.
.subckt kls_decoder_rpredecoder a b wle wle_b wlew y yw vdd vss
xp1   y_b     a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp2   y_b     b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp3   y_b     wle     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1   y_b     wle     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2   m1      a       m2    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
* stack as in the write predecoder, so sel keeps step with the pw lines
xn3   m2      b       vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58

* m1 is held at 0 V while wle is low. When both literals fall together their
* channel charge would otherwise leave it at -0.45 V, 2.2 V below y_b.
xn9   m1      wle_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* write NAND on the same literal stack
xp6   yw_b    a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp7   yw_b    b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp8   yw_b    wlew    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn6   yw_b    wlew    m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* read line driver, the load of four rows and 60 um of wire
xp4   y       y_b     vdd   vdd  sky130_fd_pr__pfet_01v8       w=12    l=0.15  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xn4   y       y_b     vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58

* write line driver, one half-width pair, the window and wrep
xp5   yw      yw_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn5   yw      yw_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends kls_decoder_rpredecoder

* -----------------------------------------------------------------------------
* One row
* -----------------------------------------------------------------------------

.subckt kls_decoder_row pa pb pw ren rst rwl_b wwl vdd vwl vss

* read row gate
xp1   rsel_b  pa      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp2   rsel_b  pb      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp3   rsel_b  ren     vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xn1   rsel_b  ren     rm1   vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15        ad=0.487  as=0.487  pd=3.94   ps=3.94
xn2   rm1     pa      rm2   vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15        ad=0.487  as=0.487  pd=3.94   ps=3.94
xn3   rm2     pb      vss   vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15        ad=0.487  as=0.487  pd=3.94   ps=3.94
* About 15 fF on each inner node keeps the charge that pa and pb leave there
* from pulling it below vss while rsel_b sits at vdd.
xcm1  rm1     vss     sky130_fd_pr__cap_mim_m3_1  w=2.7  l=2.7
xcm2  rm2     vss     sky130_fd_pr__cap_mim_m3_1  w=2.7  l=2.7
xp4   rsel    rsel_b  vdd   vdd  sky130_fd_pr__pfet_01v8       w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58
xn4   rsel    rsel_b  vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* RWL driver
* 32 um holds 16 read devices (about 1 mA with stored 1s at ff) within
* 30 mV of vss, against the 50 mV allowed.
xp5   rwl_b   rsel    vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
xn5   rwl_b   rsel    vss   vss  sky130_fd_pr__nfet_01v8       w=32    l=0.15  nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74

* WWL level shifter
* The thin pair sits under a thick cascode whose gate is held at vdd, so the
* vwl side cannot pull its nodes above vdd. pw rises only in write cycles.
* drv_b falls only once pa and pw have both risen, fights nothing but the
* keeper, and is reset while rst is high.
* The 28 um cascode pulls the 24 um driver's gate down fast enough for
* wwl_delay at ss (1.167 ns against 1.2 ns).
xn6   drv_b   vdd     cas   vss  sky130_fd_pr__nfet_g5v0d10v5  w=28    l=0.5   nf=8  ad=7      as=8.75   pd=32     ps=40
xn7   cas     pa      smid  vss  sky130_fd_pr__nfet_01v8       w=10    l=0.15  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
xn8   smid    pw      vss   vss  sky130_fd_pr__nfet_01v8       w=10    l=0.15  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
xp6   drv_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
* 4 um returns drv_b to vwl within the clock-low phase. A wider reset
* overlaps the driver's nFET longer, which costs vwl charge in every write.
xp7   drv_b   rst_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=2      as=2      pd=9      ps=9

* WWL reset, only while wwl is high
* rst is a vdd-level line, so the thin device that takes it sits under a thick
* cascode held at vdd. The keeper holds rst_b while the row is selected and
* gives way as soon as drv_b starts to rise.
xp8   rst_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.5    as=0.5    pd=3      ps=3
xp9   rst_b   drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
xn9   rst_b   wwl     rsm   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn10  rsm     vdd     rsc   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn12  rsc     rst     vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* WWL driver
* 24 um takes 16 write-device gates and 60 um of wire past vdd + 1 V (87 %
* of vwl at ss). A wider driver is no faster, because its gate slows the
* cascode by as much as it gains, and it costs vwl energy in every write.
xp10  wwl     drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=24    l=0.5   nf=8  ad=6      as=7.5    pd=28     ps=35
xn11  wwl     drv_b   vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5         ad=3      as=3      pd=13     ps=13
.ends kls_decoder_row

* -----------------------------------------------------------------------------
* Write replica row
* -----------------------------------------------------------------------------

* The write path of a row at half its widths, for the eight replica cells,
* so wwlr has the edges of a data wwl with sixteen.
.subckt kls_decoder_wrow pa pw rst wwl vdd vwl vss

* WWL level shifter
xn6   drv_b   vdd     cas   vss  sky130_fd_pr__nfet_g5v0d10v5  w=14    l=0.5   nf=4  ad=3.5    as=5.25   pd=16     ps=24
xn7   cas     pa      smid  vss  sky130_fd_pr__nfet_01v8       w=5     l=0.15  nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16
xn8   smid    pw      vss   vss  sky130_fd_pr__nfet_01v8       w=5     l=0.15  nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16
xp6   drv_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
xp7   drv_b   rst_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5

* WWL reset, only while wwl is high
xp8   rst_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.5    as=0.5    pd=3      ps=3
xp9   rst_b   drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
xn9   rst_b   wwl     rsm   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn10  rsm     vdd     rsc   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn12  rsc     rst     vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* WWL driver
xp10  wwl     drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=12    l=0.5   nf=4  ad=3      as=4.5    pd=14     ps=21
xn11  wwl     drv_b   vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=1.5    as=1.5    pd=7      ps=7
.ends kls_decoder_wrow

* -----------------------------------------------------------------------------
* Decoder
* -----------------------------------------------------------------------------

.subckt kls_decoder clk rd wr rel addr_q0 addr_q1 addr_q2 addr_q3
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd vwl vss

* address complements
* The flop outputs drive the predecoders directly as the true literals, so
* no literal is more than one gate from its flop. The strong pull-down lets
* a complement fall early on the slow rising edge of a flop output.
xpa0  a0_b    addr_q0 vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xna0  a0_b    addr_q0 vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpa1  a1_b    addr_q1 vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xna1  a1_b    addr_q1 vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpa2  a2_b    addr_q2 vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xna2  a2_b    addr_q2 vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpa3  a3_b    addr_q3 vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xna3  a3_b    addr_q3 vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58

* predecoders
xpd0  a0_b     a1_b     wle  wle_b  pa0  vdd  vss  kls_decoder_predecoder
xpd1  addr_q0  a1_b     wle  wle_b  pa1  vdd  vss  kls_decoder_predecoder
xpd2  a0_b     addr_q1  wle  wle_b  pa2  vdd  vss  kls_decoder_predecoder
xpd3  addr_q0  addr_q1  wle  wle_b  pa3  vdd  vss  kls_decoder_predecoder
xpd4  a2_b     a3_b     wle  wle_b  wlew  pb0  pw0  vdd  vss  kls_decoder_wpredecoder
xpd5  addr_q2  a3_b     wle  wle_b  wlew  pb1  pw1  vdd  vss  kls_decoder_wpredecoder
xpd6  a2_b     addr_q3  wle  wle_b  wlew  pb2  pw2  vdd  vss  kls_decoder_wpredecoder
xpd7  addr_q2  addr_q3  wle  wle_b  wlew  pb3  pw3  vdd  vss  kls_decoder_wpredecoder

* predecoder lines, estimated wire load of 60 um each
cwire_pa0  pa0  vss  10f
cwire_pa1  pa1  vss  10f
cwire_pa2  pa2  vss  10f
cwire_pa3  pa3  vss  10f
cwire_pb0  pb0  vss  10f
cwire_pb1  pb1  vss  10f
cwire_pb2  pb2  vss  10f
cwire_pb3  pb3  vss  10f
cwire_pw0  pw0  vss  10f
cwire_pw1  pw1  vss  10f
cwire_pw2  pw2  vss  10f
cwire_pw3  pw3  vss  10f

* -----------------------------------------------------------------------------
* Wordline enable
* -----------------------------------------------------------------------------

* delay chain
* Ten stages put wle 30 to 80 ps after the last address literal settles at
* every corner. The chain is thin logic like the flops, so it tracks their
* clock-to-q delay. The last stage is scaled with the wle_b gate it drives.
xpc1  c1      clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc1  c1      clk     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc2  c2      c1      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc2  c2      c1      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc3  c3      c2      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc3  c3      c2      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc4  c4      c3      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc4  c4      c3      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc5  c5      c4      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc5  c5      c4      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc6  c6      c5      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc6  c6      c5      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc7  c7      c6      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc7  c7      c6      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc8  c8      c7      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc8  c8      c7      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc9  c9      c8      vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnc9  c9      c8      vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpc10 clk_d   c9      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1.8   l=0.15        ad=0.522  as=0.522  pd=3.98   ps=3.98
xnc10 clk_d   c9      vss   vss  sky130_fd_pr__nfet_01v8       w=0.9   l=0.15        ad=0.261  as=0.261  pd=2.38   ps=2.38

* wle: clk and clk_d, to the predecoders
* wle_b also drives the nine inner-node keepers and the 16 um top of the wlew
* gate, so its gate is sized up. The 3 um clk pull-up ends every write soon
* after clk falls, since the write lines fight the row reset until they fall.
xpw1  wle_b   clk_d   vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xpw2  wle_b   clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnw1  wle_b   clk_d   wm    vss  sky130_fd_pr__nfet_01v8       w=4.5   l=0.15        ad=1.305  as=1.305  pd=9.58   ps=9.58
xnw2  wm      clk     vss   vss  sky130_fd_pr__nfet_01v8       w=4.5   l=0.15        ad=1.305  as=1.305  pd=9.58   ps=9.58
xpw3  wle     wle_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
xnw3  wle     wle_b   vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
cwire_wle  wle  vss  10f

* -----------------------------------------------------------------------------
* Read and write qualifiers
* -----------------------------------------------------------------------------

* wlew: wle and wr, to the write NANDs
* wr_b settles one small gate after its flop, like the address complements,
* so it is at its level before wle_b falls and wlew never rises in a read or
* idle cycle. Write lines that took their pull-up from a buffered wr, which
* settled about 0.2 ns after wr, rose in the first read after a write at ff
* and raised the read row's wwl (design failures, item 35).
* The 16 and 20 um pull-up is the width that brought wwl_delay at ss back
* to 1.173 ns from 1.196 ns with the first sizing.
* en1 is cut off at vdd when wle_b rises after a read, and the gate charge of
* the 16 um device lifted it 0.14 V above vdd at tt before xce1 was added.
xpe1  wr_b    wr      vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xne1  wr_b    wr      vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpe2  en1     wle_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=16    l=0.15  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xpe3  wlew    wr_b    en1   vdd  sky130_fd_pr__pfet_01v8       w=20    l=0.15  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xce1  en1     vss     sky130_fd_pr__cap_mim_m3_1  w=2.3  l=2.3
xne2  wlew    wle_b   vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xne3  wlew    wr_b    vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
cwire_wlew  wlew  vss  10f

* clk and rd and not rel, to 17 read row gates
* The clock term ends the read at once when clk falls, before rel is cleared.
xpq3  rel_b   rel     vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnq3  rel_b   rel     vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpq4  ren_b   clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpq5  ren_b   rd      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpq6  ren_b   rel_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnq4  ren_b   clk     qm1   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnq5  qm1     rel_b   qm2   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnq6  qm2     rd      vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xpq7  ren     ren_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
xnq7  ren     ren_b   vss   vss  sky130_fd_pr__nfet_01v8       w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58
cwire_ren  ren  vss  10f

* -----------------------------------------------------------------------------
* Row reset
* -----------------------------------------------------------------------------

* rst is high while clk is low, except in read cycles, and stays at vdd level.
* Write cycles need it to end the write. Idle and reset cycles take it too, so
* a row left high at power-up is cleared in the first clock-low phase.
xps1  rst_a   clk     rs1   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xps2  rs1     rd      vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
* rs1 is left at vdd when clk and then rd rise, and their channel charge
* lifted it 0.15 V above vdd before this capacitor was added.
xcs1  rs1     vss     sky130_fd_pr__cap_mim_m3_1  w=2.3  l=2.3
xns1  rst_a   clk     vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xns2  rst_a   rd      vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xps3  rst_b   rst_a   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xns3  rst_b   rst_a   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xps4  rst     rst_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xns4  rst     rst_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
cwire_rst  rst  vss  10f

* -----------------------------------------------------------------------------
* Replica write timing
* -----------------------------------------------------------------------------

* The replica cells are emptied for one window after their row is selected,
* and the row is reset about one window after the data rows, so the replica 1
* is written from 0 for about as long as a data 1 at every corner.

* window after sel, sel_d is sel inverted and delayed
* Each window is one slow node, a capacitor discharged by a long nFET and read
* by a small inverter. Chains of long inverters here drove each other's large
* gates and pushed their nodes 0.35 V past the rails.
xpl1  sd1     sel     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl1  sd1     sel     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=1           ad=0.122  as=0.122  pd=1.42   ps=1.42
xcl1  sd1     vss     sky130_fd_pr__cap_mim_m3_1  w=5  l=5
xpl2  sd2     sd1     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xnl2  sd2     sd1     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpl3  sel_d   sd2     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl3  sel_d   sd2     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42

* wrep, low from sel rising until sel_d falls, with the replica column's wire
xpm1  wrep    sel     vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xpm2  wrep    sel_d   vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnm1  wrep    sel     wm1   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnm2  wm1     sel_d   vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* window after rst, rst_d is rst inverted and delayed, built as the one above
* Its capacitor is smaller. With equal capacitors the replica 1 was written
* about 85 ps longer than a data 1, because the replica reset also passes
* rstr, and sat 32 mV above it at ff.
xpl4  rd1     rst     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl4  rd1     rst     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=1           ad=0.122  as=0.122  pd=1.42   ps=1.42
xcl4  rd1     vss     sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4
xpl5  rd2     rd1     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xnl5  rd2     rd1     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpl6  rst_d   rd2     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl6  rst_d   rd2     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42

* rstr, high from rst_d falling until rst falls
xpm3  rm1     rst_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xpm4  rstr    rst_d   rm1   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnm3  rstr    rst_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xnm4  rstr    rst_d   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* -----------------------------------------------------------------------------
* Rows
* -----------------------------------------------------------------------------

xrow0   pa0  pb0  pw0  ren  rst  rwl_b0   wwl0   vdd  vwl  vss  kls_decoder_row
xrow1   pa1  pb0  pw0  ren  rst  rwl_b1   wwl1   vdd  vwl  vss  kls_decoder_row
xrow2   pa2  pb0  pw0  ren  rst  rwl_b2   wwl2   vdd  vwl  vss  kls_decoder_row
xrow3   pa3  pb0  pw0  ren  rst  rwl_b3   wwl3   vdd  vwl  vss  kls_decoder_row
xrow4   pa0  pb1  pw1  ren  rst  rwl_b4   wwl4   vdd  vwl  vss  kls_decoder_row
xrow5   pa1  pb1  pw1  ren  rst  rwl_b5   wwl5   vdd  vwl  vss  kls_decoder_row
xrow6   pa2  pb1  pw1  ren  rst  rwl_b6   wwl6   vdd  vwl  vss  kls_decoder_row
xrow7   pa3  pb1  pw1  ren  rst  rwl_b7   wwl7   vdd  vwl  vss  kls_decoder_row
xrow8   pa0  pb2  pw2  ren  rst  rwl_b8   wwl8   vdd  vwl  vss  kls_decoder_row
xrow9   pa1  pb2  pw2  ren  rst  rwl_b9   wwl9   vdd  vwl  vss  kls_decoder_row
xrow10  pa2  pb2  pw2  ren  rst  rwl_b10  wwl10  vdd  vwl  vss  kls_decoder_row
xrow11  pa3  pb2  pw2  ren  rst  rwl_b11  wwl11  vdd  vwl  vss  kls_decoder_row
xrow12  pa0  pb3  pw3  ren  rst  rwl_b12  wwl12  vdd  vwl  vss  kls_decoder_row
xrow13  pa1  pb3  pw3  ren  rst  rwl_b13  wwl13  vdd  vwl  vss  kls_decoder_row
xrow14  pa2  pb3  pw3  ren  rst  rwl_b14  wwl14  vdd  vwl  vss  kls_decoder_row
xrow15  pa3  pb3  pw3  ren  rst  rwl_b15  wwl15  vdd  vwl  vss  kls_decoder_row

* -----------------------------------------------------------------------------
* Replica rows
* -----------------------------------------------------------------------------

* Both hang on the replica predecoder line pr, which a copy of a predecoder
* gate drives with the load of four rows like any other line. The read
* replica is a copy of a row and follows wle and ren, so rwlr_b falls with the
* selected rwl_b. The write replica takes pr and sel, which follows wlew, so
* wwlr rises with the selected wwl of every write cycle, falls one window
* after it, and never moves in a read.
xpdr    vdd    vdd    wle  wle_b  wlew  pr    sel   vdd   vss  kls_decoder_rpredecoder
xrowr   pr     pr     vss   ren  rst   rwlr_b  wwl_rr  vdd  vwl  vss  kls_decoder_row
xroww   pr     sel    rstr  wwlr  vdd   vwl   vss  kls_decoder_wrow
cwire_sel  sel  vss  5f

* the rest of a pa line's load of four rows, less the gates of xrowr and
* xroww: 25 um for the level-shifter inputs (xdr1, xdr5), two read row gates
* and one pFET gate, one pFET gate short of a pa line
xdr1  vss     pr      vss   vss  sky130_fd_pr__nfet_01v8       w=10    l=0.15  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
xdr5  vss     pr      vss   vss  sky130_fd_pr__nfet_01v8       w=15    l=0.15  nf=6  ad=2.175  as=2.9    pd=16.74  ps=22.32
xdr2  vss     pr      vss   vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15        ad=0.487  as=0.487  pd=3.94   ps=3.94
xdr3  vss     pr      vss   vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15        ad=0.487  as=0.487  pd=3.94   ps=3.94
xdr4  vdd     pr      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
cwire_pr  pr  vss  10f

.ends kls_decoder
