* =============================================================================
* kls_decoder.sp    row decoder and wordline drivers
* =============================================================================

* -----------------------------------------------------------------------------
* Predecoder gate, a group
* -----------------------------------------------------------------------------

* The read and write NANDs share one literal stack, so each literal sees one
* nFET. The enables ren and wen arrive last and sit next to the outputs,
* with the release rel_b above ren.
* The read output y_b is itself the line pan that the rows' select pFETs
* take. The write output is buffered onto wa, which only the level shifters
* take. m1 and m2 are held at 0 V while ready is low, so two literals
* falling together cannot leave them at -0.45 V under an output at vdd.
.subckt kls_decoder_apredecoder a b ren ren_b rel_b wen ready_b y_b yw vdd vss

* read NAND, pan line of four row selects and 60 um of wire
* rel_b cuts the stack at its top and raises pan itself, so a read row is
* released four gates after rel, without waiting for ren to fall. m0 is
* pulled up through an nFET while ren is low, because ren falling after
* rel_b would otherwise leave it cut off at 0 V and kick it below ground.
* A pFET held it at vdd, and ren rising kicked it 0.11 V above.
* The ren devices are small, since they load ren in every read and the read
* has time to spare. The pull-up on ren only holds pan between reads, as
* rel_b has raised it before ren falls.
xp1   y_b     a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp2   y_b     b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp3   y_b     ren     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp4   y_b     rel_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn12  vdd     ren_b   m0    vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xn4   y_b     rel_b   m0    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn1   m0      ren     m1    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58

* write NAND
xp6   yw_b    a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp7   yw_b    b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp8   yw_b    wen     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn6   yw_b    wen     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* shared literal stack
xn2   m1      a       m2    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xn3   m2      b       vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn9   m1      ready_b vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn11  m2      ready_b vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* wa driver, four level-shifter inputs and 60 um of wire
xp5   yw      yw_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=16    l=0.15  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xn5   yw      yw_b    vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
.ends kls_decoder_apredecoder

* -----------------------------------------------------------------------------
* Predecoder gate, b group
* -----------------------------------------------------------------------------

* The read output y_b is the line pbn, which holds unselected rows low, and
* its buffer drives pb, the source of the rows' select pFETs.
.subckt kls_decoder_bpredecoder a b ren wen ready_b y_b y yw vdd vss

* read NAND
* pbn rises only after the a group has released the row, so the pull-up on
* ren need not be fast. The ren nFET is small for the a group's reason: it
* loads ren in every read, and the read has time to spare.
xp1   y_b     a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp2   y_b     b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp3   y_b     ren     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1   y_b     ren     m1    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* write NAND
xp6   yw_b    a       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp7   yw_b    b       vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xp8   yw_b    wen     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn6   yw_b    wen     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* shared literal stack
xn2   m1      a       m2    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xn3   m2      b       vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn9   m1      ready_b vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xn11  m2      ready_b vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* pb driver, the select pFET of the selected row and 60 um of wire
xp10  y       y_b     vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
xn10  y       y_b     vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* wb driver, four level-shifter inputs and 60 um of wire
xp5   yw      yw_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=16    l=0.15  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xn5   yw      yw_b    vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
.ends kls_decoder_bpredecoder

* -----------------------------------------------------------------------------
* Replica predecoder gate
* -----------------------------------------------------------------------------

* The read half of a b-group gate, with both literals tied high and the
* release of an a-group gate, so pr and prn follow a selected pb and pbn in
* every read and rise with pan at the release. The release nFET is wider
* than in the a group, so rwlr_b falls within about 10 ps of the selected
* rwl_b. The tied literals hold m1 and m2 at 0 V, so the stack needs no
* keepers. The ren pull-up is 1 um, as in the a group, since it only holds
* prn between reads.
.subckt kls_decoder_rpredecoder ren ren_b rel_b y_b y vdd vss
xp3   y_b     ren     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xp4   y_b     rel_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xn12  vdd     ren_b   m0    vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xn4   y_b     rel_b   m0    vss  sky130_fd_pr__nfet_01v8       w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xn1   m0      ren     m1    vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2   m1      vdd     m2    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xn3   m2      vdd     vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* pr driver
* The pull-up is half the b group's, for the smaller replica select. The
* pull-down takes pr from the feedthrough of prn rising at the release,
* which lifted pr 100 mV above vdd at fs with 1 um.
xp10  y       y_b     vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn10  y       y_b     vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends kls_decoder_rpredecoder

* -----------------------------------------------------------------------------
* Read row select
* -----------------------------------------------------------------------------

* rsel is pb passed by a pFET that pan opens, and is held low through an nFET
* whenever pan or pbn is high. No node of the gate is ever left floating, so
* nothing can be pushed past the rails.
.subckt kls_decoder_select pan pb pbn rwl_b vdd vss
xp1   rsel    pan     pb    vdd  sky130_fd_pr__pfet_01v8       w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58
xn1   rsel    pan     vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xn2   rsel    pbn     vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* RWL driver
* 28 um holds 16 read devices (about 1 mA with stored 1s at ff) within
* 40 mV of vss, against the 50 mV allowed. Its gate is charged in every
* read, so it is no wider.
xp5   rwl_b   rsel    vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
xn5   rwl_b   rsel    vss   vss  sky130_fd_pr__nfet_01v8       w=28    l=0.15  nf=4  ad=4.06   as=6.09   pd=29.16  ps=43.74
.ends kls_decoder_select

* -----------------------------------------------------------------------------
* Write wordline
* -----------------------------------------------------------------------------

.subckt kls_decoder_write wa wb rst wwl vdd vwl vss

* WWL level shifter
* The thin pair sits under a thick cascode whose gate is held at vdd, so the
* vwl side cannot pull its nodes above vdd. wa and wb rise only in write
* cycles. drv_b falls once both have risen, fights nothing but the keeper,
* and is reset while rst is high.
xn6   drv_b   vdd     cas   vss  sky130_fd_pr__nfet_g5v0d10v5  w=28    l=0.5   nf=8  ad=7      as=8.75   pd=32     ps=40
xn7   cas     wa      smid  vss  sky130_fd_pr__nfet_01v8       w=10    l=0.15  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
xn8   smid    wb      vss   vss  sky130_fd_pr__nfet_01v8       w=10    l=0.15  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
xp6   drv_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
xp7   drv_b   rst_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=2      as=2      pd=9      ps=9

* WWL reset, only while wwl is high
* rst is a vdd-level line, so the thin device that takes it sits under a thick
* cascode held at vdd. The keeper holds rst_b while the row is selected and
* gives way as soon as drv_b starts to rise. xp8 fights the reset stack
* while wwl falls through mid-rail and has the rest of the clock-low phase
* to restore rst_b, so it is the smallest width.
xp8   rst_b   wwl     vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5         ad=0.21   as=0.21   pd=1.84   ps=1.84
xp9   rst_b   drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1           ad=0.21   as=0.21   pd=1.84   ps=1.84
xn9   rst_b   wwl     rsm   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn10  rsm     vdd     rsc   vss  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=1      as=1      pd=5      ps=5
xn12  rsc     rst     vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* WWL driver
* 24 um takes 16 write-device gates and 60 um of wire past vdd + 1 V (87 %
* of vwl at ss). The 1.5 um pull-down shortens the crowbar as drv_b rises
* and slows the fall of wwl to about 1 ns (design failures, item 57).
xp10  wwl     drv_b   vwl   vwl  sky130_fd_pr__pfet_g5v0d10v5  w=24    l=0.5   nf=8  ad=6      as=7.5    pd=28     ps=35
xn11  wwl     drv_b   vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1.5   l=0.5         ad=0.75   as=0.75   pd=4      ps=4
.ends kls_decoder_write

* -----------------------------------------------------------------------------
* Write replica row
* -----------------------------------------------------------------------------

* The write path of a row at half its widths, for the eight replica cells,
* so wwlr has the edges of a data wwl with sixteen. The series pair becomes
* one device on sel, at half the width of a single device of equal drive.
.subckt kls_decoder_wrow sel rst wwl vdd vwl vss

* WWL level shifter
xn6   drv_b   vdd     cas   vss  sky130_fd_pr__nfet_g5v0d10v5  w=14    l=0.5   nf=4  ad=3.5    as=5.25   pd=16     ps=24
xn7   cas     sel     vss   vss  sky130_fd_pr__nfet_01v8       w=2.5   l=0.15        ad=0.725  as=0.725  pd=5.58   ps=5.58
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
xn11  wwl     drv_b   vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.75  l=0.5         ad=0.375  as=0.375  pd=2.5    ps=2.5
.ends kls_decoder_wrow

* -----------------------------------------------------------------------------
* Replica read select
* -----------------------------------------------------------------------------

* The read select of a row at about half its widths, for the eight replica
* cells. prn stands for both pan and pbn, so one hold nFET does. The 20 um
* pull-down keeps rwlr_b below a data rwl_b, as the full-width select did.
* At 14 um the replica cells conducted less, ref stood 5 mV higher at sae,
* and the column bench's kick at tt rose from 11.7 to 14.6 mV.
.subckt kls_decoder_rselect prn pr rwl_b vdd vss
xp1   rsel    prn     pr    vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn1   rsel    prn     vss   vss  sky130_fd_pr__nfet_01v8       w=2.5   l=0.15        ad=0.725  as=0.725  pd=5.58   ps=5.58

* RWL driver
xp5   rwl_b   rsel    vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xn5   rwl_b   rsel    vss   vss  sky130_fd_pr__nfet_01v8       w=20    l=0.15  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
.ends kls_decoder_rselect

* -----------------------------------------------------------------------------
* Decoder
* -----------------------------------------------------------------------------

.subckt kls_decoder clk rd wr rep ready rel addr_q0 addr_q1 addr_q2 addr_q3
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd vwl vss

* address literals
* Each flop output of kls_ctrl drives one small inverter only. Its output is
* the complement literal and drives a second inverter for the true literal.
* The stacks' inner nodes kick a literal that is high when they charge, so
* both literals are driven by 3 um pull-ups rather than by the flops. The
* 1 um pull-downs slow each falling literal, which would otherwise kick the
* stack nodes below 0 V faster than their keepers can hold them. At 0.5 um
* the falling literals took 40 ps of the write enable's margin at ff.
xpb0  a0_b    addr_q0 vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnb0  a0_b    addr_q0 vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu0  a0      a0_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnu0  a0      a0_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb1  a1_b    addr_q1 vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnb1  a1_b    addr_q1 vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu1  a1      a1_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnu1  a1      a1_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb2  a2_b    addr_q2 vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnb2  a2_b    addr_q2 vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu2  a2      a2_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnu2  a2      a2_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb3  a3_b    addr_q3 vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnb3  a3_b    addr_q3 vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpu3  a3      a3_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnu3  a3      a3_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* predecoders
xpd0  a0_b     a1_b     ren  ren_b  rel_b  wen  ready_b  pan0  wa0  vdd  vss  kls_decoder_apredecoder
xpd1  a0       a1_b     ren  ren_b  rel_b  wen  ready_b  pan1  wa1  vdd  vss  kls_decoder_apredecoder
xpd2  a0_b     a1       ren  ren_b  rel_b  wen  ready_b  pan2  wa2  vdd  vss  kls_decoder_apredecoder
xpd3  a0       a1       ren  ren_b  rel_b  wen  ready_b  pan3  wa3  vdd  vss  kls_decoder_apredecoder
xpd4  a2_b     a3_b     ren  wen  ready_b  pbn0  pb0  wb0  vdd  vss  kls_decoder_bpredecoder
xpd5  a2       a3_b     ren  wen  ready_b  pbn1  pb1  wb1  vdd  vss  kls_decoder_bpredecoder
xpd6  a2_b     a3       ren  wen  ready_b  pbn2  pb2  wb2  vdd  vss  kls_decoder_bpredecoder
xpd7  a2       a3       ren  wen  ready_b  pbn3  pb3  wb3  vdd  vss  kls_decoder_bpredecoder

* predecoder lines, estimated wire load of 60 um each
cwire_pan0  pan0  vss  10f
cwire_pan1  pan1  vss  10f
cwire_pan2  pan2  vss  10f
cwire_pan3  pan3  vss  10f
cwire_pbn0  pbn0  vss  10f
cwire_pbn1  pbn1  vss  10f
cwire_pbn2  pbn2  vss  10f
cwire_pbn3  pbn3  vss  10f
cwire_pb0   pb0   vss  10f
cwire_pb1   pb1   vss  10f
cwire_pb2   pb2   vss  10f
cwire_pb3   pb3   vss  10f
cwire_wa0   wa0   vss  10f
cwire_wa1   wa1   vss  10f
cwire_wa2   wa2   vss  10f
cwire_wa3   wa3   vss  10f
cwire_wb0   wb0   vss  10f
cwire_wb1   wb1   vss  10f
cwire_wb2   wb2   vss  10f
cwire_wb3   wb3   vss  10f

* -----------------------------------------------------------------------------
* Read and write enables
* -----------------------------------------------------------------------------

* ready rises one gate after the command and address flops of kls_ctrl
* switch, on the same clock tree, and falls after clk falls. wen follows it
* by two gates and ren by four, so both rise after the last literal has
* settled, and both fall at once with clk. clk sits at the top of each
* stack, so when it falls the inner nodes stay at 0 V under rd, wr and ready
* instead of charging under their gates, and ready sits at the bottom, so
* its fall kicks both inner nodes together.

* ready_b, the inner-node keepers of the predecoders
* 1 um devices, and 0.5 um pFETs on ready in the enable NANDs, keep the load
* on ready small, since its edge sets the write enable at ss (item 85).
xpk1  ready_b ready   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnk1  ready_b ready   vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* rd and wr, buffered
* The flop outputs of kls_ctrl would be kicked above vdd by the stack nodes
* below them, so they drive one small inverter each, like the addresses.
* The capacitors keep the fast edge of the first inverter from carrying the
* lightly loaded second one 0.1 V past vdd at ss.
xpx1  rd_b    rd      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnx1  rd_b    rd      vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpx6  rd_i    rd_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnx6  rd_i    rd_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpx7  wr_b    wr      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnx7  wr_b    wr      vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpx8  wr_i    wr_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnx8  wr_i    wr_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xcx2  rd_i    vss     sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5
xcx3  wr_i    vss     sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5

* wen: clk and ready and wr, to the write NANDs
* ready comes from an XOR of the routed kls_ctrl, whose edge takes about
* 0.5 ns at ss under this load, so its pFETs are small and the write enable
* takes it on a low-threshold nFET, which conducts early in the edge.
xpe1  wen_b   clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xpe2  wen_b   ready   vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpe3  wen_b   wr_i    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xne1  wen_b   clk     em1   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xne2  em1     wr_i    em2   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xne3  em2     ready   vss   vss  sky130_fd_pr__nfet_01v8_lvt   w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xpe4  wen     wen_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
xne4  wen     wen_b   vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
cwire_wen  wen  vss  10f

* em1 and rm1 are held at 0 V while clk is low, so ready falling does not
* leave the stacks below 0 V under an off clk device.
xpc1  clk_b   clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnc1  clk_b   clk     vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xnk2  em1     clk_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xnk3  rm1     clk_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* ren: clk and ready and rd and not rel, to the read NANDs
* rq_b is buffered before rel joins it. A NOR of rq_b and rel with 12 um
* pFETs here kicked rq_b 0.1 V below 0 V, or its inner node 0.2 V above vdd,
* whichever pFET sat at the output end. The rows are released earlier by
* rel_b at the predecoders, and ren falling then holds them off until clk
* falls, when rel falls with it. ren drives nine read NANDs, each through a
* 1 um pFET and a 2 to 4 um nFET, and 10 fF of wire, so its 8/4 um driver
* and the 1.5 to 3 um stages before it are sized to that load; the read has
* time to spare, so they are no wider.
* rel_b, ten release gates in the predecoders and the ren_b NAND
xpv1  rel_b   rel     vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnv1  rel_b   rel     vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
cwire_rel_b  rel_b  vss  10f
xpr1  rq_b    clk     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpr2  rq_b    ready   vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpr3  rq_b    rd_i    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnr1  rq_b    clk     rm1   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnr2  rm1     rd_i    rm2   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnr3  rm2     ready   vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xpr4  rq      rq_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnr4  rq      rq_b    vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpr5  ren_b   rq      vdd   vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xpr6  ren_b   rel_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
xnr5  ren_b   rq      rn1   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xnr6  rn1     rel_b   vss   vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xpr7  ren     ren_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xnr7  ren     ren_b   vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
cwire_ren  ren  vss  10f

* -----------------------------------------------------------------------------
* Row reset
* -----------------------------------------------------------------------------

* rst is high while clk is low, except in read cycles, and stays at vdd level.
* Write cycles need it to end the write. Idle and reset cycles take it too, so
* a row left high at power-up is cleared in the first clock-low phase. busy
* holds it low until two gates after wen has fallen, by which time the write
* lines are down, so the drv_b reset does not fight a level shifter that is
* still on.
xpx4  wd1     wen_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xnx4  wd1     wen_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpx5  wd2     wd1     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xnx5  wd2     wd1     vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpx2  busy    rd_b    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpx3  busy    wd2     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnx2  busy    rd_b    xm1   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnx3  xm1     wd2     vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
* busy, rst_a and rst_d drive little more than one gate each, so the edges
* of their inputs carried them about 0.1 V past vdd before these capacitors
* were added.
xcx1  busy    vss     sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5
xcx4  rst_a   vss     sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5
xps1  rst_a   clk     rs1   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xps2  rs1     busy    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
* rs1 is left at vdd when clk and then busy rise, and their channel charge
* lifted it 0.15 V above vdd before this capacitor was added.
xcs1  rs1     vss     sky130_fd_pr__cap_mim_m3_1  w=2.3  l=2.3
xns1  rst_a   clk     vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xns2  rst_a   busy    vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xps3  rst_b   rst_a   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xns3  rst_b   rst_a   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xps4  rst     rst_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15        ad=0.87   as=0.87   pd=6.58   ps=6.58
xns4  rst     rst_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58
cwire_rst  rst  vss  10f

* -----------------------------------------------------------------------------
* Replica rewrite request
* -----------------------------------------------------------------------------

* kls_ctrl raises rep with wr in each write that must rewrite the replica,
* so sel follows wen in those writes only. rep is a flop output and drives
* one small inverter, like rd and wr.
xpq1  rep_b   rep     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnq1  rep_b   rep     vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpq2  rep_i   rep_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnq2  rep_i   rep_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* sel: wen and rep, to the replica row and its windows
* sm1 is held at 0 V while ready is low, like the predecoder stacks, so rep_i
* falling at the edge after a rewrite does not kick it below ground.
xpw1  sel_b   wen     vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xpw2  sel_b   rep_i   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xnw1  sel_b   wen     sm1   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnw2  sm1     rep_i   vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnw4  sm1     ready_b vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xpw3  sel     sel_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
xnw3  sel     sel_b   vss   vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
cwire_sel  sel  vss  5f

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
xcl1  sd1     vss     sky130_fd_pr__cap_mim_m3_1  w=5.2  l=5.2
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
* rd1 is charged only while rep_b is low and is held at 0 V otherwise, so
* the window runs in rewrites alone and its capacitor is not charged in
* every write. Without rep, rst_d stays low and rstr follows rst, which
* resets a replica row that is not selected, and in idle and reset cycles
* clears one left high at power-up with the data rows. rep_b sits at the
* vdd end of the pull-up, so it falls and rises while rd1 is low. xpl7
* takes xpl4's 0.84 um, with which the replica 1 is written within 0.1 ns
* of a data 1 at every corner (replica_skew_ns, decoder bench); xnl7 only
* holds rd1 at 0 V between rewrites, so it is the smallest width.
xpl7  rp1     rep_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xpl4  rd1     rst     rp1   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl4  rd1     rst     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=1           ad=0.122  as=0.122  pd=1.42   ps=1.42
xnl7  rd1     rep_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xcl4  rd1     vss     sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4
xpl5  rd2     rd1     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xnl5  rd2     rd1     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42
xpl6  rst_d   rd2     vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26
xnl6  rst_d   rd2     vss   vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42

* rstr, high from rst_d falling until rst falls
xcl6  rst_d   vss     sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5
xpm3  rr1     rst_b   vdd   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xpm4  rstr    rst_d   rr1   vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xnm3  rstr    rst_b   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xnm4  rstr    rst_d   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* -----------------------------------------------------------------------------
* Rows
* -----------------------------------------------------------------------------

xrs0   pan0  pb0  pbn0  rwl_b0   vdd  vss  kls_decoder_select
xrs1   pan1  pb0  pbn0  rwl_b1   vdd  vss  kls_decoder_select
xrs2   pan2  pb0  pbn0  rwl_b2   vdd  vss  kls_decoder_select
xrs3   pan3  pb0  pbn0  rwl_b3   vdd  vss  kls_decoder_select
xrs4   pan0  pb1  pbn1  rwl_b4   vdd  vss  kls_decoder_select
xrs5   pan1  pb1  pbn1  rwl_b5   vdd  vss  kls_decoder_select
xrs6   pan2  pb1  pbn1  rwl_b6   vdd  vss  kls_decoder_select
xrs7   pan3  pb1  pbn1  rwl_b7   vdd  vss  kls_decoder_select
xrs8   pan0  pb2  pbn2  rwl_b8   vdd  vss  kls_decoder_select
xrs9   pan1  pb2  pbn2  rwl_b9   vdd  vss  kls_decoder_select
xrs10  pan2  pb2  pbn2  rwl_b10  vdd  vss  kls_decoder_select
xrs11  pan3  pb2  pbn2  rwl_b11  vdd  vss  kls_decoder_select
xrs12  pan0  pb3  pbn3  rwl_b12  vdd  vss  kls_decoder_select
xrs13  pan1  pb3  pbn3  rwl_b13  vdd  vss  kls_decoder_select
xrs14  pan2  pb3  pbn3  rwl_b14  vdd  vss  kls_decoder_select
xrs15  pan3  pb3  pbn3  rwl_b15  vdd  vss  kls_decoder_select

xrw0   wa0  wb0  rst  wwl0   vdd  vwl  vss  kls_decoder_write
xrw1   wa1  wb0  rst  wwl1   vdd  vwl  vss  kls_decoder_write
xrw2   wa2  wb0  rst  wwl2   vdd  vwl  vss  kls_decoder_write
xrw3   wa3  wb0  rst  wwl3   vdd  vwl  vss  kls_decoder_write
xrw4   wa0  wb1  rst  wwl4   vdd  vwl  vss  kls_decoder_write
xrw5   wa1  wb1  rst  wwl5   vdd  vwl  vss  kls_decoder_write
xrw6   wa2  wb1  rst  wwl6   vdd  vwl  vss  kls_decoder_write
xrw7   wa3  wb1  rst  wwl7   vdd  vwl  vss  kls_decoder_write
xrw8   wa0  wb2  rst  wwl8   vdd  vwl  vss  kls_decoder_write
xrw9   wa1  wb2  rst  wwl9   vdd  vwl  vss  kls_decoder_write
xrw10  wa2  wb2  rst  wwl10  vdd  vwl  vss  kls_decoder_write
xrw11  wa3  wb2  rst  wwl11  vdd  vwl  vss  kls_decoder_write
xrw12  wa0  wb3  rst  wwl12  vdd  vwl  vss  kls_decoder_write
xrw13  wa1  wb3  rst  wwl13  vdd  vwl  vss  kls_decoder_write
xrw14  wa2  wb3  rst  wwl14  vdd  vwl  vss  kls_decoder_write
xrw15  wa3  wb3  rst  wwl15  vdd  vwl  vss  kls_decoder_write

* -----------------------------------------------------------------------------
* Replica rows
* -----------------------------------------------------------------------------

* The read replica is a smaller row select on its own line pair, driven by
* a copy of a b-group read NAND, so rwlr_b falls with the selected rwl_b.
* The write replica takes sel, so wwlr rises with the selected wwl of a
* write with rep, falls one window after it, and never moves in a read.
xpdr  ren  ren_b  rel_b  prn  pr  vdd  vss  kls_decoder_rpredecoder
xrsr  prn  pr   rwlr_b  vdd  vss  kls_decoder_rselect
xrwr  sel  rstr  wwlr  vdd  vwl  vss  kls_decoder_wrow
* The wire loads, a predecoder line's each, make rwlr_b fall within about
* 10 ps of the selected rwl_b, so the replica and data cells take their read
* step together.
cwire_prn  prn  vss  10f
cwire_pr   pr   vss  10f

.ends kls_decoder
