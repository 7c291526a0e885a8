* =============================================================================
* kls_bitcell.sp    two-transistor gain cell with storage capacitor
* =============================================================================

.subckt kls_bitcell wwl wbl rwl_b rbl vss

* -----------------------------------------------------------------------------
* Write device
* -----------------------------------------------------------------------------

* Thick oxide and L 4 um hold the off current into sn near 0.14 pA at ff, 85 C.
* W 0.5 um writes a 1 to 1.2 V or more at ss within one write pulse; the node
* still creeps up slowly at the end of it.
xwr   wbl  wwl  sn     vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.5  l=4.0  ad=0.145 as=0.145 pd=1.58  ps=1.58

* -----------------------------------------------------------------------------
* Read device
* -----------------------------------------------------------------------------

* 1.0 x 0.5 um keeps sigma Vth near 7 mV after the kit's size factor.
xrd   rbl  sn   rwl_b  vss  sky130_fd_pr__nfet_01v8       w=1.0  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Storage capacitor
* -----------------------------------------------------------------------------

* MIM above the cell, about 9 fF. The read device's gate (4 fF with a channel)
* would otherwise take most of the overdrive when rwl_b falls, and the write
* device's channel charge most of the written level when wwl falls. The top
* plate is vss, so sn is the metal3 bottom plate and reaches the devices by via2.
xcs   vss  sn   sky130_fd_pr__cap_mim_m3_1  w=2.0  l=2.0

.ends kls_bitcell
