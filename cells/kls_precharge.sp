* =============================================================================
* kls_precharge.sp    read-bitline precharge and its clock buffer
* =============================================================================

.subckt kls_precharge clk rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 ref rblt vdd vss

* -----------------------------------------------------------------------------
* pre_b buffer
* -----------------------------------------------------------------------------

* pre_b follows clk, so the lines are restored in every clock-low phase. The
* last stage drives 22 um of pMOS gate and about 100 um of metal.
xmpa  clkb   clk   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmna  clkb   clk   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmpb  pre_b  clkb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmnb  pre_b  clkb  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Data bitlines
* -----------------------------------------------------------------------------

* 1 um restores a fully discharged 35 fF line well within 2 ns at ss.
xmp0   rbl0   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1   rbl1   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2   rbl2   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp3   rbl3   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp4   rbl4   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp5   rbl5   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp6   rbl6   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp7   rbl7   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp8   rbl8   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp9   rbl9   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp10  rbl10  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp11  rbl11  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp12  rbl12  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp13  rbl13  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp14  rbl14  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp15  rbl15  pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Replica lines
* -----------------------------------------------------------------------------

* Sized to the replica lines' larger capacitance, so all lines settle together.
xmpr   ref    pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpt   rblt   pre_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends kls_precharge
