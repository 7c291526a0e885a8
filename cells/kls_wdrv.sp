* =============================================================================
* kls_wdrv.sp    write-bitline driver for one column
* =============================================================================

.subckt kls_wdrv din_q wbl vdd vss

* -----------------------------------------------------------------------------
* Input inverter
* -----------------------------------------------------------------------------

xmp1  mid  din_q  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmn1  mid  din_q  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Bitline driver
* -----------------------------------------------------------------------------

* wbl carries 16 write-device drains and 14 fF of metal, about 25 fF in all,
* so the driver is four times the input stage.
xmp2  wbl  mid    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.97  as=0.97  pd=7.3   ps=7.3
xmn2  wbl  mid    vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94

.ends kls_wdrv
