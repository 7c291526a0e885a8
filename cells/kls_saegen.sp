* =============================================================================
* kls_saegen.sp    self-timed sense-enable pulse
* =============================================================================

.subckt kls_saegen clk trip done0 done1 done2 done3 done4 done5 done6 done7
+ done8 done9 done10 done11 done12 done13 done14 done15 sae rel vdd vss

* -----------------------------------------------------------------------------
* Completion, all 16 done high
* -----------------------------------------------------------------------------

xmpa00  any0   done0   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa01  any0   done1   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa02  any0   done2   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa03  any0   done3   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmna00  any0   done0   a0x1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna01  a0x1   done1   a0x2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna02  a0x2   done2   a0x3   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna03  a0x3   done3   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmpa10  any1   done4   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa11  any1   done5   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa12  any1   done6   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa13  any1   done7   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmna10  any1   done4   a1x1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna11  a1x1   done5   a1x2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna12  a1x2   done6   a1x3   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna13  a1x3   done7   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmpa20  any2   done8   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa21  any2   done9   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa22  any2   done10  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa23  any2   done11  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmna20  any2   done8   a2x1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna21  a2x1   done9   a2x2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna22  a2x2   done10  a2x3   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna23  a2x3   done11  vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmpa30  any3   done12  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa31  any3   done13  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa32  any3   done14  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpa33  any3   done15  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmna30  any3   done12  a3x1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna31  a3x1   done13  a3x2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna32  a3x2   done14  a3x3   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmna33  a3x3   done15  vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmpb00  lo0x   any0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmpb01  lo0    any1    lo0x   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnb00  lo0    any0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmnb01  lo0    any1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

xmpb10  lo1x   any2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmpb11  lo1    any3    lo1x   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnb10  lo1    any2    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmnb11  lo1    any3    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Finish latch, fin = clk & (fin | lo0 & lo1)
* -----------------------------------------------------------------------------

* Set by completion and cleared only by the falling clock, so sae cannot rise
* again when the sense amplifiers reset and done falls. The AND of lo0 and lo1
* sits inside the latch gate to save two stages on the sae fall.
xmpf0   finb   clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmpf1   finbx  fin     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmpf2   finb   lo0     finbx  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmpf3   finb   lo1     finbx  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnf0   finb   clk     finx   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnf1   finx   fin     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnf2   finx   lo0     finy   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xmnf3   finy   lo1     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

xmpf4   fin    finb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnf4   fin    finb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Sense enable, sae = trip & clk & !fin
* -----------------------------------------------------------------------------

xmps0   saeb   trip    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmps1   saeb   clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmps2   saeb   finb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmns0   saeb   trip    sx1    vss  sky130_fd_pr__nfet_01v8  w=2.52  l=0.15  ad=0.73  as=0.73  pd=5.62  ps=5.62
xmns1   sx1    clk     sx2    vss  sky130_fd_pr__nfet_01v8  w=2.52  l=0.15  ad=0.73  as=0.73  pd=5.62  ps=5.62
xmns2   sx2    finb    vss    vss  sky130_fd_pr__nfet_01v8  w=2.52  l=0.15  ad=0.73  as=0.73  pd=5.62  ps=5.62

* Drives 16 sense-amplifier inputs of 5.5 fF each and 15 fF of wire. A
* stronger buffer raises sae earlier against trip and costs line margin.
xmps3   sae    saeb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=5.0   l=0.15  ad=1.45  as=1.45  pd=10.58 ps=10.58
xmns3   sae    saeb    vss    vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.73  as=0.73  pd=5.58  ps=5.58

* -----------------------------------------------------------------------------
* Wordline release, rel = sae | fin
* -----------------------------------------------------------------------------

* Every column isolates its inputs as sae rises, so rel is taken from saeb
* beside the sae driver and releases the read rows at sampling, not at
* completion. fin holds rel high once sae has ended, until clk falls.
xmpr0   rel    saeb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmpr1   rel    finb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnr0   rel    saeb    relx   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xmnr1   relx   finb    vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

* sae runs across the 16 columns and rel to the decoder
cwsae   sae    vss  15f
cwrel   rel    vss  10f

.ends kls_saegen
