.. =============================================================================
.. power.rst    supply power of the macro, block by block
.. =============================================================================

Power
=====

1. Operation
------------

The macro draws from two rails. vdd feeds every block, and vwl feeds only
the write-wordline drivers of kls_decoder. The power bench runs the macro at
100 MHz with reads and writes alternating and the checkerboard data of the
stimulus, and averages both supply currents over 16 cycles (32 ns to 192 ns).
Every input comes from a kit inverter on a supply of its own, which is not
counted, and each dout carries 20 fF. The specification sets the limit of
1 mW at tt (1.8 V, 3.3 V, 27 C).

kls_core is its extracted layout. kls_ctrl is its routed netlist, with every
kit cell taken from the kit's own layout extracted by Magic (junctions and
cell wiring) and one capacitor on each routed net from the flow's SPEF
(logic section 7). The power bench gives 0.961 mW at tt (vdd 0.835 mW, vwl
0.126 mW) in the CI run of commit 82ad2ef, the same as ``signoff sim
signoff/kaplinestore.toml power --corner tt -j 1`` on commit 4b881cf, which
has the same circuits. A write and a read together take 19.2 pJ.

2. Energy by block
------------------

The breakdown testbench (benches/power_blocks.sp) is the power bench with one
supply source for each block and rail, so it takes the same stimulus, data,
extracted core and cell views. Its post script integrates each source over
every measured cycle and averages the reads and the writes apart. It also
gives, through python/kls/loads.py, the charge energy that each block's loads
need: the sum over the nets that the block must switch of C x V x dV, with dV
the rise of each net in the cycle taken from the same run's waveforms. The
capacitances are the extracted wire of kls_core, the wire estimates written
in the netlists and the kit's device capacitances at tt, which the device_caps
bench measures as the charge of one terminal on a rail ramp. For kls_ctrl
they come from the device sizes of the kit's cell netlists, so they leave
out the junctions and cell wiring that its extracted cells carry.

The next table gives both, from ``signoff sim sweeps/power.toml power_blocks
--corner tt -j 1`` on commit 3cc7bb8 (0.962 mW in all). The core holds the
array, the bitline precharge and the replica column.

================ ======== ======== ========= ========= =========================================
Block and rail   Read     Read     Write     Write     Loads
                 (pJ)     need     (pJ)      need
================ ======== ======== ========= ========= =========================================
kls_ctrl, vdd    1.476    0.270    2.807     0.761     flop clocks, addr_q, rd, wr, rep, ready,
                                                       din_q
kls_decoder, vdd 2.439    1.914    1.647     0.987     rwl_b, rwlr_b, predecoder and write
                                                       lines, enables, wrep
kls_decoder, vwl 0.026    0.000    2.493     1.358     selected wwl
kls_core, vdd    1.540    1.562    0.187     0.156     rbl and ref with the sample capacitors,
                                                       timing line, trip, precharge gates
kls_wdrv, vdd    0.003    0.000    1.149     0.963     wbl, storage nodes written to 1
kls_sense, vdd   4.629    3.501    0.012     0.000     latch nodes and clock, output latch,
                                                       dout, done
kls_saegen, vdd  0.824    0.506    0.006     0.000     sae into 16 amplifiers, rel
Total            10.937   7.753    8.301     4.225
================ ======== ======== ========= ========= =========================================

The decoder's need includes the read bitlines and ref, which the cells that
still conduct lift towards vdd through the released rwl_b before the
precharge starts. The replica row is rewritten only in the first write
after reset and in the first write once 256 cycles have passed since the
last rewrite (logic section 3), so no measured cycle contains it.

3. Where the energy goes
------------------------

A write and a read take 19.2 pJ against 12.0 pJ that their loads need.

* kls_ctrl takes 4.28 pJ for a write and a read, against 1.03 pJ for its
  loads by the plain cell sizes. Each flop's inner clock nodes switch at
  every edge whatever its data, and in the kit's layout they carry more
  junction and wire than the plain netlist shows. Ten flops sit on clk, two
  count flops on the count clock gate and the six upper count flops behind
  a carry gate that passes one edge in four (logic section 3), and the 16
  data flops take the gated write clock.
* kls_sense takes 1.13 pJ a read above its loads, in the saeb and done
  nodes, the decision-detect inverters and the output latch's inner nodes,
  which no load counts. The enable chain, the done pull-ups and the reset
  pFETs on prbl and pref are sized to what they drive, and the output latch
  is two NOR2 gates whose set inputs cut their own pull-ups, so a flip meets
  no keeper.
* The decoder takes 0.53 pJ a read and 0.66 pJ a write above its loads on
  vdd, in its internal buffer and gate nodes and in the MIM capacitors that
  hold lightly loaded nodes within the thin devices' rating. On vwl it takes
  1.14 pJ a write above the wwl charge, most of it drv_b and rst_b, which
  carry the 24 um WWL pull-up and are restored in the row reset. Zero-volt
  sources on every rail terminal of the decoder in a copy of the breakdown
  run showed no crowbar on the wwl rise (design failures, item 90).
* The core, whose loads are the restored read lines, takes what they need.
