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
The specification sets the limit of 1 mW at tt (1.8 V, 3.3 V, 27 C).

The power bench gives 0.948 mW at tt (vdd 0.821 mW, vwl 0.127 mW) in the CI
run of commit b3c91b3 (extracted core). A write and a read together take
19.0 pJ.

2. Energy by block
------------------

The breakdown testbench (benches/power_blocks.sp) is the power bench with one
supply source for each block and rail, so it takes the same stimulus, data
and extracted core. Its post script integrates each source over every
measured cycle and averages the reads and the writes apart. It also gives,
through python/kls/loads.py, the charge energy that each block's loads need:
the sum over the nets that the block must switch of C x V x dV, with dV the
rise of each net in the cycle taken from the same run's waveforms. The
capacitances are the extracted wire of kls_core, the wire estimates written
in the netlists and the kit's device capacitances at tt, which the device_caps
bench measures as the charge of one terminal on a rail ramp.

The next table gives both, from ``signoff sim sweeps/power.toml power_blocks
--corner tt`` on commit d2f59d7 (0.948 mW in all). The core holds the array,
the bitline precharge and the replica column.

================ ======== ======== ========= ========= =========================================
Block and rail   Read     Read     Write     Write     Loads
                 (pJ)     need     (pJ)      need
================ ======== ======== ========= ========= =========================================
kls_ctrl, vdd    0.873    0.226    1.393     0.663     flop clocks, addr_q, rd, wr, rep, ready,
                                                       din_q
kls_decoder, vdd 3.103    2.184    1.709     0.989     rwl_b, rwlr_b, predecoder and write
                                                       lines, enables, wrep
kls_decoder, vwl 0.026    0.000    2.512     1.358     selected wwl
kls_core, vdd    1.562    1.588    0.187     0.157     rbl and ref with the sample capacitors,
                                                       timing line, trip, precharge gates
kls_wdrv, vdd    0.003    0.000    1.166     0.965     wbl, storage nodes written to 1
kls_sense, vdd   5.468    3.710    0.012     0.000     latch nodes and clock, output latch,
                                                       dout, done
kls_saegen, vdd  0.942    0.595    0.006     0.000     sae into 16 amplifiers, rel
Total            11.977   8.303    6.985     4.132
================ ======== ======== ========= ========= =========================================

The decoder's need includes about 0.6 pJ a read for the read bitlines and ref,
which the cells that still conduct lift towards vdd through the released
rwl_b before the precharge starts. The replica row is rewritten only in the
first write after reset and in the first write once 256 cycles have passed
since the last rewrite (logic section 3), so no measured cycle contains it. A rewrite takes about 1.4 pJ
from vwl, about 0.005 pJ a cycle on average.

3. Changes of this landing
--------------------------

The review of the third landing put a write and a read at 23.6 pJ (1.18 mW
on commit 75ab520). The routed kls_ctrl took the power bench to 1.266 mW on
commit 104892e, since its clocked flops took 0.173 mW against 0.085 mW for
the synthesis netlist. The changes were then measured one at a time on the
power bench at tt, as the next table lists. The decoder and the sense path
were changed on separate branches from commit 104892e, so their steps do not
add.

================================================ ======== ==================
Step                                             mW       Commit
================================================ ======== ==================
Routed kls_ctrl with ready                       1.266    104892e
Read rows released by rel from sae and fin       1.242    working copy
rel as a NAND2 beside the sae buffer             1.234    1343109
Sense pair 6.0/0.25 um, tail 2.0 um              1.190    sense branch
Decoder row enables from ready, write-only       1.087    ad3b237
lines, pass-gate selects, fewer replica rewrites
Weaker WWL pull-down                             1.079    working copy
Fixes of design failures, items 51 and 55        1.096    8001dbe
Branches merged, write-data clock gate, rep      0.960    f5e7ee6
Replica rewritten under rep only                 0.936    working copy
Rows released at the predecoders                 0.937    working copy
Decoder as merged                                0.936    34428ba
1.5 um MIMs on the sense private nodes           0.949    954de57
1.0 um MIMs in their place                       0.948    b3c91b3 (CI)
================================================ ======== ==================

The largest steps were the replica rewrite, which the macro now asks for
only when the replica may have drooped (0.083 mW in item 58 of the design
failures and 0.024 mW more under rep), the decoder's write-only lines and
ready enable, the smaller sense pair (0.047 mW) and the gated write-data
clock. The private-node capacitors, which hold the kick at tt, cost about
0.013 mW as 1.5 um squares (item 47) and less as the 1.0 um squares that
replaced them (item 89).

4. Remaining excess
-------------------

A write and a read take 19.0 pJ against 12.4 pJ that their loads need. The
gap lies mostly in internal nodes that no load counts, as the saved
waveforms of the breakdown run show for the larger part of it.

* kls_sense takes 1.76 pJ a read above its loads. About 1.1 pJ goes to its
  internal nodes (the local sae inverter and the set and done gates), and
  the rest most likely to short-circuit current in the output latch, whose
  1.26 um set nFETs fight its cross-coupled 1.26 um pFETs as it flips.
* The decoder takes 0.92 pJ a read and 0.72 pJ a write above its loads on
  vdd. Its internal buffer and gate nodes take about 0.6 pJ a read, and the
  MIM capacitors that hold lightly loaded nodes within the thin devices'
  rating about 0.2 pJ.
* On vwl the level shifter's drv_b and rst_b, which carry the 24 um WWL
  pull-up, take about 0.7 pJ a write, and the rest is drawn while rst
  restores drv_b against the cascoded pull-down.
* kls_ctrl takes 0.65 pJ a read and 0.73 pJ a write above its loads. The
  8-bit count behind the replica rewrite is clocked in every cycle until
  the rewrite falls due, and the flops' master and slave nodes are not
  counted.
* The core, whose loads are the restored read lines, takes what they need.

The excess of each block is the table's. Its split into internal nodes,
capacitors and crowbar current comes from internal-node waveforms of a copy
of the breakdown run on commit 954de57, with 1.5 um private-node capacitors
and every node saved, against capacitances estimated from the netlists, and
is an estimate.
