* =============================================================================
* kls_sense.sp    StrongARM sense amplifier for one column
* =============================================================================

.subckt kls_sense rbl ref sae rst_n dout done vdd vss

* -----------------------------------------------------------------------------
* Enable sequencing
* -----------------------------------------------------------------------------

* The input switches take sae itself and open on its rising edge, two stages
* before the tail. On the falling edge they close before the tail turns off,
* which returns the kick to the lines only after every column has decided.
* saeb drives only the en inverter. Its 0.3 um nFET delays the tail to about
* 110 ps after sae (tt); an earlier tail puts the start of the input
* collapse inside the kick row.
xmpc1  saeb   sae    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnc1  saeb   sae    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42

* en drives the 2 um tail gate and 2.52 um of reset pFET gate, and is sized
* to that load.
xmpc2  en     saeb   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnc2  en     saeb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.19  as=0.19  pd=1.86  ps=1.86

* -----------------------------------------------------------------------------
* Input isolation
* -----------------------------------------------------------------------------

* 0.84 um balances the tracking lag behind a falling rbl against the kick of
* 16 switch gates on ref as sae rises. With the 6 um pair, 0.42 um switches
* lost 11 mV of sampled margin at ff and lengthened sae at ss by 0.18 ns.
xmpi1  rbls   sae    rbl    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmpi2  refs   sae    ref    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* Private-node capacitors
* As the tail turns on, the floating gates of the pair give their channel
* charge to the private nodes, and the input difference collapses just before
* the decision. The smallest MIM, about 2.6 fF on each node, holds that
* collapse within the kick row at tt. Larger ones cut it further but raise
* the offset (design failures, item 89).
xcpr   rbls   vss    sky130_fd_pr__cap_mim_m3_1  w=1.0  l=1.0
xcpf   refs   vss    sky130_fd_pr__cap_mim_m3_1  w=1.0  l=1.0

* -----------------------------------------------------------------------------
* StrongARM latch
* -----------------------------------------------------------------------------

* Input pair, 1.5 um2 each. L 0.25 gives less offset per area than the
* minimum length, and the 6 um width puts 45% of the junctions of a
* 13.4 um pair on prbl, pref and tail, which every read charges. Of the
* sizes that cut the read energy it ages least with one value held (Sense
* path, section 2). gm/ID 20 and 10 at integration (tt, stored 1).
xmn1   prbl   rbls   tail   vss  sky130_fd_pr__nfet_01v8  w=6.0   l=0.25  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmn2   pref   refs   tail   vss  sky130_fd_pr__nfet_01v8  w=6.0   l=0.25  ad=1.74  as=1.74  pd=12.58 ps=12.58
* Tail switch in triode, gm/ID 0.7 (tt). A 3 um tail shortened sae by
* 9 ps at tt and aged the offset no less.
xmn0   tail   en     vss    vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* Latch nFETs refer 0.27 of their mismatch to the input (tt), so 0.6 um2
* keeps them near 2 mV each. gm/ID 7.5 at regeneration (tt).
xmn3   orbl   oref   prbl   vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.3   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn4   oref   orbl   pref   vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.3   ad=0.58  as=0.58  pd=4.58  ps=4.58
* Latch pFETs refer only 0.025 to the input. gm/ID 8 to 14 at regeneration (tt).
xmp3   orbl   oref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp4   oref   orbl   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Reset. The minimum width on orbl and oref as well raised the offset sigma
* at ff by about 0.14 mV, so only the inner nodes take it.
xmr1   orbl   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmr2   oref   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmr3   prbl   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmr4   pref   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Decision detect
* -----------------------------------------------------------------------------

* Strong pull-ups raise the switching threshold, so a falling latch output is
* seen early at ss, where |Vtp| is close to vdd - 0.6 V. The common-mode dip
* of the other output stays well above it.
xmps1  setr   oref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmns1  setr   oref   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmps2  setb   orbl   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmns2  setb   orbl   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* SR output latch
* -----------------------------------------------------------------------------

* Two NOR2 gates. The set input also cuts the pull-up of its own side, so the
* set nFET flips the latch without a fight against a keeper.
xmns3  qb     setr   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnk2  qb     q      qbn    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmnr5  qbn    rst_n  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmps3  qbx    setr   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmpk2  qb     q      qbx    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmns4  q      setb   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnk1  q      qb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmps4  qx     setb   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmpk1  q      qb     qx     vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

* Reset clear, dout low while rst_n is low. rst_n also cuts the keeper
* nFET under qb, so the clear pFET raises qb without a fight.
xmpclr qb     rst_n  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Output buffer
* -----------------------------------------------------------------------------

* 20 fF within 100 ps at ss
xmpo1  dout   qb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmno1  dout   qb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Done
* -----------------------------------------------------------------------------

* done = sae & (setr | setb)
* The pull-ups only hold doneb high until a decision, since xmpd1 restores it
* once sae falls. With 0.84 um in series, done still follows the output latch
* by about 30 ps in a balanced read at tt.
xmpd1  doneb  sae    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpd2  donex  setr   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmpd3  doneb  setb   donex  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnd1  doneb  sae    donen  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnd2  donen  setr   vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnd3  donen  setb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

xmpd4  done   doneb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnd4  done   doneb  vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Estimated wire load
* -----------------------------------------------------------------------------

* done runs from the column to kls_saegen
cwdone  done   vss  10f

.ends kls_sense
