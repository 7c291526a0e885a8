* =============================================================================
* kls_replica.sp    replica column: reference, timing line, detector
* =============================================================================

.subckt kls_replica rwlr_b wwlr ref rblt trip wrep vdd vss

* -----------------------------------------------------------------------------
* Replica write bitline
* -----------------------------------------------------------------------------

* The replica cells are written in every write cycle through a copy of a
* row's level shifter and wordline driver. wrep from the decoder is low for
* the first part of each of these writes, which empties the cells, so every
* replica 1 is written from 0 like the weakest data 1. Writing a 1 over a 1 would creep up in weak
* inversion towards vdd, far above any data cell.
xpw3  wrep_b   wrep     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnw3  wrep_b   wrep     vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58

* wblr charges eight 9 fF storage nodes through their write devices
xpw4  wblr     wrep_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnw4  wblr     wrep_b   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Reference bitline
* -----------------------------------------------------------------------------

* Four replica cells on the 250 fF MIM, the 16 sense inputs (180 fF) and the
* line give ref about 30% of a stored 1's swing at sae (macro bench, tt).
* Twelve unwritten cells repeat the data bitline's junction load.
xref0  wwlr  wblr  rwlr_b  ref   vss  kls_bitcell
xref1  wwlr  wblr  rwlr_b  ref   vss  kls_bitcell
xref2  wwlr  wblr  rwlr_b  ref   vss  kls_bitcell
xref3  wwlr  wblr  rwlr_b  ref   vss  kls_bitcell
xdref0  vss  vss  vdd  ref   vss  kls_bitcell
xdref1  vss  vss  vdd  ref   vss  kls_bitcell
xdref2  vss  vss  vdd  ref   vss  kls_bitcell
xdref3  vss  vss  vdd  ref   vss  kls_bitcell
xdref4  vss  vss  vdd  ref   vss  kls_bitcell
xdref5  vss  vss  vdd  ref   vss  kls_bitcell
xdref6  vss  vss  vdd  ref   vss  kls_bitcell
xdref7  vss  vss  vdd  ref   vss  kls_bitcell
xdref8  vss  vss  vdd  ref   vss  kls_bitcell
xdref9  vss  vss  vdd  ref   vss  kls_bitcell
xdref10  vss  vss  vdd  ref   vss  kls_bitcell
xdref11  vss  vss  vdd  ref   vss  kls_bitcell
xcref vss   ref  sky130_fd_pr__cap_mim_m3_1  w=11.0  l=11.0

* -----------------------------------------------------------------------------
* Timing bitline
* -----------------------------------------------------------------------------

* Four replica cells on a 9 fF MIM and the line trip the detector early in
* the read. With the delay of the detector and kls_saegen, a stored 1 has
* swung 0.85 to 1.05 V when sae rises (macro bench, all corners).
xtim0  wwlr  wblr  rwlr_b  rblt  vss  kls_bitcell
xtim1  wwlr  wblr  rwlr_b  rblt  vss  kls_bitcell
xtim2  wwlr  wblr  rwlr_b  rblt  vss  kls_bitcell
xtim3  wwlr  wblr  rwlr_b  rblt  vss  kls_bitcell
xdtim0  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim1  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim2  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim3  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim4  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim5  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim6  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim7  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim8  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim9  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim10  vss  vss  vdd  rblt  vss  kls_bitcell
xdtim11  vss  vss  vdd  rblt  vss  kls_bitcell
xctim vss   rblt  sky130_fd_pr__cap_mim_m3_1  w=2.0   l=2.0

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------

* Strong pull-up raises the threshold, so the detector fires after a shorter swing.
xpt1  tr1  rblt  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xnt1  tr1  rblt  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpt2  tr2  tr1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xnt2  tr2  tr1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xpt3  trip  tr2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.97  as=0.97  pd=7.30  ps=7.30
xnt3  trip  tr2  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94

.ends kls_replica
