* Two-cell netlist for the aging module tests

.subckt other a b vss
xm9  a  b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
.ends other

.subckt pair inp inn out vdd vss
* input pair and load
xmn1  out   inp   tail  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2  outb  inn   tail  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1  out   out   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
cwire out   vss   5f
.ends pair
