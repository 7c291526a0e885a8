kaplinestore decoder testbench

* =============================================================================
* decoder.sp    decoder with its row loads, write and read cycles
* =============================================================================

* -----------------------------------------------------------------------------
* Row loads
* -----------------------------------------------------------------------------

* Sixteen cells of one row: read devices with a stored 1 (gate at the 1.2 V
* written-1 level, drain on a precharged rbl), write devices on alternating
* write bitlines, and 60 um of wordline metal each.
.subckt row_load rwl_b wwl wbl_e wbl_o rbl sn_read vss
xrd0   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd1   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd2   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd3   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd4   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd5   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd6   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd7   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd8   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd9   rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd10  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd11  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd12  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd13  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd14  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd15  rbl    sn_read  rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xwr0   wbl_e  wwl      sn0    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr1   wbl_o  wwl      sn1    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr2   wbl_e  wwl      sn2    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr3   wbl_o  wwl      sn3    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr4   wbl_e  wwl      sn4    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr5   wbl_o  wwl      sn5    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr6   wbl_e  wwl      sn6    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr7   wbl_o  wwl      sn7    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr8   wbl_e  wwl      sn8    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr9   wbl_o  wwl      sn9    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr10  wbl_e  wwl      sn10   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr11  wbl_o  wwl      sn11   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr12  wbl_e  wwl      sn12   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr13  wbl_o  wwl      sn13   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr14  wbl_e  wwl      sn14   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr15  wbl_o  wwl      sn15   vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
csn0   sn0    vss  1.5f
csn1   sn1    vss  1.5f
csn2   sn2    vss  1.5f
csn3   sn3    vss  1.5f
csn4   sn4    vss  1.5f
csn5   sn5    vss  1.5f
csn6   sn6    vss  1.5f
csn7   sn7    vss  1.5f
csn8   sn8    vss  1.5f
csn9   sn9    vss  1.5f
csn10  sn10   vss  1.5f
csn11  sn11   vss  1.5f
csn12  sn12   vss  1.5f
csn13  sn13   vss  1.5f
csn14  sn14   vss  1.5f
csn15  sn15   vss  1.5f
cwire_rwl  rwl_b  vss  12f
cwire_wwl  wwl    vss  12f
.ends row_load

* -----------------------------------------------------------------------------
* Replica loads
* -----------------------------------------------------------------------------

* Twenty replica cells on a column of 20 rows (80 um of metal), rewritten
* with a 1 in the writes that select the replica row.
.subckt replica_load rwlr_b wwlr rbl sn_read vdd vss
xrd0   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd1   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd2   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd3   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd4   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd5   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd6   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd7   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd8   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd9   rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd10  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd11  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd12  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd13  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd14  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd15  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd16  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd17  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd18  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd19  rbl  sn_read  rwlr_b  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xwr0   vdd  wwlr     sn0     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr1   vdd  wwlr     sn1     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr2   vdd  wwlr     sn2     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr3   vdd  wwlr     sn3     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr4   vdd  wwlr     sn4     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr5   vdd  wwlr     sn5     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr6   vdd  wwlr     sn6     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr7   vdd  wwlr     sn7     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr8   vdd  wwlr     sn8     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr9   vdd  wwlr     sn9     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr10  vdd  wwlr     sn10    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr11  vdd  wwlr     sn11    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr12  vdd  wwlr     sn12    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr13  vdd  wwlr     sn13    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr14  vdd  wwlr     sn14    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr15  vdd  wwlr     sn15    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr16  vdd  wwlr     sn16    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr17  vdd  wwlr     sn17    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr18  vdd  wwlr     sn18    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
xwr19  vdd  wwlr     sn19    vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4    ad=0.21  as=0.21  pd=1.84  ps=1.84
csn0   sn0    vss  1.5f
csn1   sn1    vss  1.5f
csn2   sn2    vss  1.5f
csn3   sn3    vss  1.5f
csn4   sn4    vss  1.5f
csn5   sn5    vss  1.5f
csn6   sn6    vss  1.5f
csn7   sn7    vss  1.5f
csn8   sn8    vss  1.5f
csn9   sn9    vss  1.5f
csn10  sn10   vss  1.5f
csn11  sn11   vss  1.5f
csn12  sn12   vss  1.5f
csn13  sn13   vss  1.5f
csn14  sn14   vss  1.5f
csn15  sn15   vss  1.5f
csn16  sn16   vss  1.5f
csn17  sn17   vss  1.5f
csn18  sn18   vss  1.5f
csn19  sn19   vss  1.5f
cwire_rwl  rwlr_b  vss  16f
cwire_wwl  wwlr    vss  16f
.ends replica_load

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsup_dd  vdd_in  0    {vdd}
rsup_dd  vdd_in  vdd  1
vsup_wl  vwl_in  0    {vwl}
rsup_wl  vwl_in  vwl  1
* stored-1 level on the read-device gates
vsup_sn  sn_in   0    1.2
rsup_sn  sn_in   sn_read  1

* precharged read bitline, held at vdd
rrbl  vdd  rbl  1

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------

* rising edges every 10 ns from 5 ns
vclk  clk_src  0  pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
xck1  clk_src  0  0  vdd  vdd  clk_m  sky130_fd_sc_hd__inv_2
xck2  clk_m    0  0  vdd  vdd  clk    sky130_fd_sc_hd__inv_4
cwire_clk  clk  0  10f

vrst  rst_src  0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrs1  rst_src  0  0  vdd  vdd  rst_n  sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Control block
* -----------------------------------------------------------------------------

* Cycles from 5 ns: idle at row 15, write 5, read 10, read 5, write 10,
* write 5, write 0. From the first write to the second last, every edge
* changes all four address bits. The first write follows the reset, so
* kls_ctrl raises rep in it and the replica is rewritten. The later writes,
* row 0 among them, have no rep and must leave wwlr low. Each input changes
* 2 ns after an edge, and the sources carry its inverse.
vca0  sa0   0  pwl(0 {vdd} 2n {vdd} 2.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 57n 0 57.1n {vdd})
vca1  sa1   0  pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd})
vca2  sa2   0  pwl(0 {vdd} 2n {vdd} 2.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 57n 0 57.1n {vdd})
vca3  sa3   0  pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd})
vccs  scsb  0  pwl(0 0 7n 0 7.1n {vdd})
vcwe  sweb  0  pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd})
vcdi  sdin  0  0

xia0  sa0   0  0  vdd  vdd  addr0  sky130_fd_sc_hd__inv_2
xia1  sa1   0  0  vdd  vdd  addr1  sky130_fd_sc_hd__inv_2
xia2  sa2   0  0  vdd  vdd  addr2  sky130_fd_sc_hd__inv_2
xia3  sa3   0  0  vdd  vdd  addr3  sky130_fd_sc_hd__inv_2
xics  scsb  0  0  vdd  vdd  csb    sky130_fd_sc_hd__inv_2
xiwe  sweb  0  0  vdd  vdd  web    sky130_fd_sc_hd__inv_2
* din is held high and its registered copy left open
xidi  sdin  0  0  vdd  vdd  din    sky130_fd_sc_hd__inv_2

* kls_ctrl as routed
.include ../cells/kls_ctrl.sp
xctrl clk rst_n csb web addr0 addr1 addr2 addr3
+ din din din din din din din din din din din din din din din din
+ rd wr rep ready addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd 0 kls_ctrl

* control block beside the decoder, estimated wire load of 30 um each
cwire_a0  addr_q0  0  5f
cwire_a1  addr_q1  0  5f
cwire_a2  addr_q2  0  5f
cwire_a3  addr_q3  0  5f
cwire_rd  rd       0  5f
cwire_wr  wr       0  5f
cwire_rp  rep      0  5f
cwire_ry  ready    0  5f

* -----------------------------------------------------------------------------
* Write bitlines
* -----------------------------------------------------------------------------

* Checkerboard written to row 5, its inverse to row 10, 0.5 ns after the edge.
vwbe  wbe_b  0  pwl(0 {vdd} 15.5n {vdd} 15.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n 0)
vwbo  wbo_b  0  pwl(0 0 15.5n 0 15.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n {vdd})
xwbe  wbe_b  0  0  vdd  vdd  wbl_e  sky130_fd_sc_hd__inv_4
xwbo  wbo_b  0  0  vdd  vdd  wbl_o  sky130_fd_sc_hd__inv_4
cwire_wbe  wbl_e  0  40f
cwire_wbo  wbl_o  0  40f

* -----------------------------------------------------------------------------
* Release
* -----------------------------------------------------------------------------

* Stands in for kls_saegen: rel rises about 1.2 ns after rwlr_b falls (0.9 ns
* at ff, 1.9 ns at ss) and is cleared while clk is low.
xrl0   rwlr_b   0  0  vdd  vdd  fire_d0   sky130_fd_sc_hd__inv_2
xrl1   fire_d0  0  0  vdd  vdd  fire_d1   sky130_fd_sc_hd__dlymetal6s6s_1
xrl2   fire_d1  0  0  vdd  vdd  fire_d2   sky130_fd_sc_hd__dlymetal6s6s_1
xrl3   fire_d2  0  0  vdd  vdd  fire_d3   sky130_fd_sc_hd__dlymetal6s6s_1
xrl4   fire_d3  0  0  vdd  vdd  fire_d4   sky130_fd_sc_hd__dlymetal6s6s_1
xrl5   fire_d4  0  0  vdd  vdd  fire_d5   sky130_fd_sc_hd__dlymetal6s6s_1
xrl6   fire_d5  0  0  vdd  vdd  fire_d6   sky130_fd_sc_hd__dlymetal6s6s_1
xrl7   fire_d6 vdd  clk  0  0  vdd  vdd  rel  sky130_fd_sc_hd__dfrtp_1
cwire_rel  rel  0  10f

* replica write timing into the input stage of kls_replica and its wire
xwrep  wrep  0  0  vdd  vdd  wrep_l  sky130_fd_sc_hd__inv_2
cwire_wrep  wrep  0  15f

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xdec  clk rd wr rep ready rel addr_q0 addr_q1 addr_q2 addr_q3
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr wrep vdd vwl 0 kls_decoder

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

xld0   rwl_b0   wwl0   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld1   rwl_b1   wwl1   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld2   rwl_b2   wwl2   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld3   rwl_b3   wwl3   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld4   rwl_b4   wwl4   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld5   rwl_b5   wwl5   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld6   rwl_b6   wwl6   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld7   rwl_b7   wwl7   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld8   rwl_b8   wwl8   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld9   rwl_b9   wwl9   wbl_e  wbl_o  rbl  sn_read  0  row_load
xld10  rwl_b10  wwl10  wbl_e  wbl_o  rbl  sn_read  0  row_load
xld11  rwl_b11  wwl11  wbl_e  wbl_o  rbl  sn_read  0  row_load
xld12  rwl_b12  wwl12  wbl_e  wbl_o  rbl  sn_read  0  row_load
xld13  rwl_b13  wwl13  wbl_e  wbl_o  rbl  sn_read  0  row_load
xld14  rwl_b14  wwl14  wbl_e  wbl_o  rbl  sn_read  0  row_load
xld15  rwl_b15  wwl15  wbl_e  wbl_o  rbl  sn_read  0  row_load
xldr   rwlr_b   wwlr   rbl  sn_read  vdd  0  replica_load

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

* trtol 1 under a 100 ps step limit stays closer to a run at trtol 1 and 10 ps
* than the former 20 ps limit at the default trtol, in less time (design
* failures, item 39).
.option trtol=1
.tran 20p 80n 0 100p

* Every node is kept, because the post script judges each thin-oxide device
* of the decoder on its own terminals. Batch mode would run the deck a second
* time after the control block, so it ends with quit.
.save all

.control
set num_threads=1
run
write decoder.raw
quit
.endc

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------

* Every figure rests on the measures above it, so a measure that finds
* nothing voids the run. The release guard divides by zero if a read
* wordline rises before rel.

* clock edges at the decoder
.meas tran t_clk1  when v(clk)={vdd/2} rise=2
.meas tran t_clk2  when v(clk)={vdd/2} rise=3
.meas tran t_clk3  when v(clk)={vdd/2} rise=4
.meas tran t_clk4  when v(clk)={vdd/2} rise=5
.meas tran t_clk5  when v(clk)={vdd/2} rise=6
.meas tran t_clk6  when v(clk)={vdd/2} rise=7

* write wordlines: row 5, row 10, row 5 again, row 0
.meas tran t_wwl5   when v(wwl5)={vdd+1}   rise=1  from=15n  to=20n
.meas tran t_wwl10  when v(wwl10)={vdd+1}  rise=1  from=45n  to=50n
.meas tran t_wwl5b  when v(wwl5)={vdd+1}   rise=1  from=55n  to=60n
.meas tran t_wwl0   when v(wwl0)={vdd+1}   rise=1  from=65n  to=70n
.meas tran wwl_delay_ns  param='max(max(t_wwl5-t_clk1, t_wwl10-t_clk4), max(t_wwl5b-t_clk5, t_wwl0-t_clk6))*1e9'

* read wordlines: row 10, then row 5
.meas tran t_rwl10  when v(rwl_b10)={vdd/2}  fall=1  from=25n  to=30n
.meas tran t_rwl5   when v(rwl_b5)={vdd/2}   fall=1  from=35n  to=40n
.meas tran rwl_delay_ns  param='max(t_rwl10-t_clk2, t_rwl5-t_clk3)*1e9'

* replica read wordline against the selected one, positive when it is later
.meas tran t_rwr2   when v(rwlr_b)={vdd/2}   fall=1  from=25n  to=30n
.meas tran t_rwr3   when v(rwlr_b)={vdd/2}   fall=1  from=35n  to=40n
.meas tran replica_read_skew_ns  param='max(t_rwr2-t_rwl10, t_rwr3-t_rwl5)*1e9'

* release, over the whole read cycle, since rwl_b rises after the falling
* edge at ss
.meas tran t_rel2   when v(rel)={vdd/2}      rise=1  from=25n  to=35n
.meas tran t_rel3   when v(rel)={vdd/2}      rise=1  from=35n  to=45n
.meas tran t_off10  when v(rwl_b10)={vdd/2}  rise=1  from=25n  to=35n
.meas tran t_off5   when v(rwl_b5)={vdd/2}   rise=1  from=35n  to=45n
.meas tran guard_release  param='1/((t_off10>t_rel2)*(t_off5>t_rel3))'
.meas tran release_ns  param='guard_release*max(t_off10-t_rel2, t_off5-t_rel3)*1e9'

* selected read wordline while it sinks the cells, from one delay cell after
* rwlr_b falls until rel rises
.meas tran v_sink10  max par('v(rwl_b10)*(v(fire_d1)>vdd/2)*(v(rel)<vdd/2)')  from=25n  to=35n
.meas tran v_sink5   max par('v(rwl_b5)*(v(fire_d1)>vdd/2)*(v(rel)<vdd/2)')   from=35n  to=45n
.meas tran rwl_rise_mv  param='max(v_sink10, v_sink5)*1e3+0*(t_rwl10+t_rwl5+t_rel2+t_rel3)'

* enables against the address literals
* Each of the four cycles from 25 ns moves every address bit. The margin is
* taken from the last true or complement literal to cross vdd/2 to the
* enable of the cycle, at the same level.
.meas tran q2_0  when v(xdec.a0)={vdd/2}      cross=1  from=25n  to=29n
.meas tran q2_1  when v(xdec.a1)={vdd/2}      cross=1  from=25n  to=29n
.meas tran q2_2  when v(xdec.a2)={vdd/2}      cross=1  from=25n  to=29n
.meas tran q2_3  when v(xdec.a3)={vdd/2}      cross=1  from=25n  to=29n
.meas tran c2_0  when v(xdec.a0_b)={vdd/2}    cross=1  from=25n  to=29n
.meas tran c2_1  when v(xdec.a1_b)={vdd/2}    cross=1  from=25n  to=29n
.meas tran c2_2  when v(xdec.a2_b)={vdd/2}    cross=1  from=25n  to=29n
.meas tran c2_3  when v(xdec.a3_b)={vdd/2}    cross=1  from=25n  to=29n
.meas tran y2    when v(ready)={vdd/2}        rise=1   from=25n  to=29n
.meas tran e2    when v(xdec.ren)={vdd/2}     rise=1   from=25n  to=29n
.meas tran lq2   param='max(max(q2_0, q2_1), max(q2_2, q2_3))'
.meas tran lc2   param='max(max(c2_0, c2_1), max(c2_2, c2_3))'

.meas tran q3_0  when v(xdec.a0)={vdd/2}      cross=1  from=35n  to=39n
.meas tran q3_1  when v(xdec.a1)={vdd/2}      cross=1  from=35n  to=39n
.meas tran q3_2  when v(xdec.a2)={vdd/2}      cross=1  from=35n  to=39n
.meas tran q3_3  when v(xdec.a3)={vdd/2}      cross=1  from=35n  to=39n
.meas tran c3_0  when v(xdec.a0_b)={vdd/2}    cross=1  from=35n  to=39n
.meas tran c3_1  when v(xdec.a1_b)={vdd/2}    cross=1  from=35n  to=39n
.meas tran c3_2  when v(xdec.a2_b)={vdd/2}    cross=1  from=35n  to=39n
.meas tran c3_3  when v(xdec.a3_b)={vdd/2}    cross=1  from=35n  to=39n
.meas tran y3    when v(ready)={vdd/2}        rise=1   from=35n  to=39n
.meas tran e3    when v(xdec.ren)={vdd/2}     rise=1   from=35n  to=39n
.meas tran lq3   param='max(max(q3_0, q3_1), max(q3_2, q3_3))'
.meas tran lc3   param='max(max(c3_0, c3_1), max(c3_2, c3_3))'

.meas tran q4_0  when v(xdec.a0)={vdd/2}      cross=1  from=45n  to=49n
.meas tran q4_1  when v(xdec.a1)={vdd/2}      cross=1  from=45n  to=49n
.meas tran q4_2  when v(xdec.a2)={vdd/2}      cross=1  from=45n  to=49n
.meas tran q4_3  when v(xdec.a3)={vdd/2}      cross=1  from=45n  to=49n
.meas tran c4_0  when v(xdec.a0_b)={vdd/2}    cross=1  from=45n  to=49n
.meas tran c4_1  when v(xdec.a1_b)={vdd/2}    cross=1  from=45n  to=49n
.meas tran c4_2  when v(xdec.a2_b)={vdd/2}    cross=1  from=45n  to=49n
.meas tran c4_3  when v(xdec.a3_b)={vdd/2}    cross=1  from=45n  to=49n
.meas tran y4    when v(ready)={vdd/2}        rise=1   from=45n  to=49n
.meas tran e4    when v(xdec.wen)={vdd/2}     rise=1   from=45n  to=49n
.meas tran lq4   param='max(max(q4_0, q4_1), max(q4_2, q4_3))'
.meas tran lc4   param='max(max(c4_0, c4_1), max(c4_2, c4_3))'

.meas tran q5_0  when v(xdec.a0)={vdd/2}      cross=1  from=55n  to=59n
.meas tran q5_1  when v(xdec.a1)={vdd/2}      cross=1  from=55n  to=59n
.meas tran q5_2  when v(xdec.a2)={vdd/2}      cross=1  from=55n  to=59n
.meas tran q5_3  when v(xdec.a3)={vdd/2}      cross=1  from=55n  to=59n
.meas tran c5_0  when v(xdec.a0_b)={vdd/2}    cross=1  from=55n  to=59n
.meas tran c5_1  when v(xdec.a1_b)={vdd/2}    cross=1  from=55n  to=59n
.meas tran c5_2  when v(xdec.a2_b)={vdd/2}    cross=1  from=55n  to=59n
.meas tran c5_3  when v(xdec.a3_b)={vdd/2}    cross=1  from=55n  to=59n
.meas tran y5    when v(ready)={vdd/2}        rise=1   from=55n  to=59n
.meas tran e5    when v(xdec.wen)={vdd/2}     rise=1   from=55n  to=59n
.meas tran lq5   param='max(max(q5_0, q5_1), max(q5_2, q5_3))'
.meas tran lc5   param='max(max(c5_0, c5_1), max(c5_2, c5_3))'

.meas tran enable_margin_ns  param='min(min(e2-lc2, e3-lc3), min(e4-lc4, e5-lc5))*1e9'
.meas tran literal_margin_ns  param='min(min(e2-max(lq2, lc2), e3-max(lq3, lc3)), min(e4-max(lq4, lc4), e5-max(lq5, lc5)))*1e9'
.meas tran ready_after_address_ns  param='min(min(y2-lq2, y3-lq3), min(y4-lq4, y5-lq5))*1e9'

* unselected wordlines over the run: rwl_b below vdd, wwl above 0 V
.meas tran g_r0   max par('v(vdd)-v(rwl_b0)')     from=2n   to=80n
.meas tran g_r1   max par('v(vdd)-v(rwl_b1)')     from=2n   to=80n
.meas tran g_r2   max par('v(vdd)-v(rwl_b2)')     from=2n   to=80n
.meas tran g_r3   max par('v(vdd)-v(rwl_b3)')     from=2n   to=80n
.meas tran g_r4   max par('v(vdd)-v(rwl_b4)')     from=2n   to=80n
.meas tran g_r6   max par('v(vdd)-v(rwl_b6)')     from=2n   to=80n
.meas tran g_r7   max par('v(vdd)-v(rwl_b7)')     from=2n   to=80n
.meas tran g_r8   max par('v(vdd)-v(rwl_b8)')     from=2n   to=80n
.meas tran g_r9   max par('v(vdd)-v(rwl_b9)')     from=2n   to=80n
.meas tran g_r11  max par('v(vdd)-v(rwl_b11)')    from=2n   to=80n
.meas tran g_r12  max par('v(vdd)-v(rwl_b12)')    from=2n   to=80n
.meas tran g_r13  max par('v(vdd)-v(rwl_b13)')    from=2n   to=80n
.meas tran g_r14  max par('v(vdd)-v(rwl_b14)')    from=2n   to=80n
.meas tran g_r15  max par('v(vdd)-v(rwl_b15)')    from=2n   to=80n
.meas tran g_r5a  max par('v(vdd)-v(rwl_b5)')     from=2n   to=35n
.meas tran g_r5b  max par('v(vdd)-v(rwl_b5)')     from=45n  to=80n
.meas tran g_r10a max par('v(vdd)-v(rwl_b10)')    from=2n   to=25n
.meas tran g_r10b max par('v(vdd)-v(rwl_b10)')    from=35n  to=80n
.meas tran g_w1   max v(wwl1)                     from=2n   to=80n
.meas tran g_w2   max v(wwl2)                     from=2n   to=80n
.meas tran g_w3   max v(wwl3)                     from=2n   to=80n
.meas tran g_w4   max v(wwl4)                     from=2n   to=80n
.meas tran g_w6   max v(wwl6)                     from=2n   to=80n
.meas tran g_w7   max v(wwl7)                     from=2n   to=80n
.meas tran g_w8   max v(wwl8)                     from=2n   to=80n
.meas tran g_w9   max v(wwl9)                     from=2n   to=80n
.meas tran g_w11  max v(wwl11)                    from=2n   to=80n
.meas tran g_w12  max v(wwl12)                    from=2n   to=80n
.meas tran g_w13  max v(wwl13)                    from=2n   to=80n
.meas tran g_w14  max v(wwl14)                    from=2n   to=80n
.meas tran g_w15  max v(wwl15)                    from=2n   to=80n
.meas tran g_w0   max v(wwl0)                     from=2n   to=65n
.meas tran g_w5a  max v(wwl5)                     from=2n   to=15n
.meas tran g_w5b  max v(wwl5)                     from=25n  to=55n
.meas tran g_w5c  max v(wwl5)                     from=65n  to=80n
.meas tran g_w10a max v(wwl10)                    from=2n   to=45n
.meas tran g_w10b max v(wwl10)                    from=55n  to=80n
.meas tran g_rwl0  param='max(max(max(max(max(g_r0, g_r1), g_r2), g_r3), g_r4), g_r6)'
.meas tran g_rwl1  param='max(max(max(max(max(g_r7, g_r8), g_r9), g_r11), g_r12), g_r13)'
.meas tran g_rwl2  param='max(max(max(max(max(g_r14, g_r15), g_r5a), g_r5b), g_r10a), g_r10b)'
.meas tran g_wwl0  param='max(max(max(max(max(max(g_w0, g_w1), g_w2), g_w3), g_w4), g_w6), g_w7)'
.meas tran g_wwl1  param='max(max(max(max(max(max(g_w8, g_w9), g_w11), g_w12), g_w13), g_w14), g_w15)'
.meas tran g_wwl2  param='max(max(max(max(g_w5a, g_w5b), g_w5c), g_w10a), g_w10b)'
.meas tran glitch_mv  param='max(max(max(max(max(g_rwl0, g_rwl1), g_rwl2), g_wwl0), g_wwl1), g_wwl2)*1e3'

* write wordlines falling after the clock: row 5, row 10, row 5 again, row 0
.meas tran t_cf1   when v(clk)={vdd/2} fall=2
.meas tran t_cf4   when v(clk)={vdd/2} fall=5
.meas tran t_cf5   when v(clk)={vdd/2} fall=6
.meas tran t_cf6   when v(clk)={vdd/2} fall=7
.meas tran t_d5    when v(wwl5)={vwl/2}   fall=1  from=20n  to=25n
.meas tran t_d10   when v(wwl10)={vwl/2}  fall=1  from=50n  to=55n
.meas tran t_d5b   when v(wwl5)={vwl/2}   fall=1  from=60n  to=65n
.meas tran t_d0    when v(wwl0)={vwl/2}   fall=1  from=70n  to=75n
.meas tran wwl_fall_ns  param='max(max(t_d5-t_cf1, t_d10-t_cf4), max(t_d5b-t_cf5, t_d0-t_cf6))*1e9'

* drv_b reset against the write lines: from the later of a row's two level
* shifter inputs falling through 0.4 V to its reset pFET turning on
.meas tran t_la5   when v(xdec.wa1)=0.4    fall=1  from=20n  to=25n
.meas tran t_lb5   when v(xdec.wb1)=0.4    fall=1  from=20n  to=25n
.meas tran t_la10  when v(xdec.wa2)=0.4    fall=1  from=50n  to=55n
.meas tran t_lb10  when v(xdec.wb2)=0.4    fall=1  from=50n  to=55n
.meas tran t_la0   when v(xdec.wa0)=0.4    fall=1  from=70n  to=75n
.meas tran t_lb0   when v(xdec.wb0)=0.4    fall=1  from=70n  to=75n
.meas tran t_rs5   when v(xdec.xrw5.rst_b)={vwl-1}   fall=1  from=20n  to=25n
.meas tran t_rs10  when v(xdec.xrw10.rst_b)={vwl-1}  fall=1  from=50n  to=55n
.meas tran t_rs0   when v(xdec.xrw0.rst_b)={vwl-1}   fall=1  from=70n  to=75n
.meas tran reset_gap_ns  param='min(min(t_rs5-max(t_la5, t_lb5), t_rs10-max(t_la10, t_lb10)), t_rs0-max(t_la0, t_lb0))*1e9'

* replica write, in the first write after reset, the one with rep: wrep
* window, wwlr rising with the row and falling one window later, so the
* replica 1 is written for as long as the data 1
.meas tran t_u5    when v(wwl5)={vwl/2}   rise=1  from=15n  to=20n
.meas tran t_ur1   when v(wwlr)={vwl/2}   rise=1  from=15n  to=20n
.meas tran t_dr1   when v(wwlr)={vwl/2}   fall=1  from=20n  to=25n
.meas tran t_we1   when v(wrep)={vdd/2}   rise=1  from=15n  to=20n
.meas tran window_ns  param='(t_we1-t_ur1)*1e9'
.meas tran replica_skew_ns  param='abs((t_dr1-t_we1)-(t_d5-t_u5))*1e9'
.meas tran wwlr_low_ns  param='(t_dr1-t_cf1)*1e9'

* wwlr stays low through both reads and the writes without rep
.meas tran g_wr  max v(wwlr)  from=25n  to=80n
.meas tran wwlr_held_mv  param='g_wr*1e3'

.end
