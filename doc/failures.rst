=====================
Design failures
=====================

Each entry records a failure met while the macro was designed, with its
cause and the fix. Figures name the run that showed them. Entries 4, 5 and
9 to 19 come from scratch runs of the block's own bench, or of synthesis,
while the block was designed.

The numbers 48 and 49, 59 to 69 and 72 to 79 are unused: the blocks of the
fourth landing were designed side by side, and each took a range of its own.

1. Read overdrive lost to the read device's gate
================================================

The first cell had 1 fF of wiring on the storage node. A scratch transient of
one cell at ss (1.62 V, vwl 3.0 V, 0 C) wrote 1.52 V, held 0.92 V after the
write wordline fell and 0.66 V once rwl_b fell, and read 0.5 uA.

Cause: with a channel, the 1.0 x 0.5 um read device adds about 4 fF of gate
capacitance to a 1.5 fF node, so the source step on rwl_b takes most of the
overdrive. The long write device also dumps its channel charge on the node
when wwl falls.

Fix: a 2 x 2 um MIM capacitor (about 9 fF) above the cell. The same run then
held 1.11 V and read 25 uA.

2. Timing bitline too slow and replica written low
==================================================

The first column scratch run at ss tripped the detector when a stored 1 had
swung 1.1 V, and the replica storage node sat 85 mV below a data 1.

Cause: the timing line carried a 34 fF MIM, the detector switched near
vdd/2, and the replica write bitline was pulled up by a 1 um pMOS through
eight 9 fF storage nodes.

Fix: a 9 fF MIM on the timing line, a detector input stage with a strong
pull-up, and a 4 um driver on the replica write bitline.

3. Replica 1 creeps up while the clock stands low
=================================================

The replica cells were written through wwlr for the whole clock-low phase.
With the clock stopped low, wwlr stays high, and the replica 1 climbs in weak
inversion towards vdd, well above any data 1, so the reference falls too fast.

Cause: the replica write lasted as long as the clock-low phase.

Fix: the replica is emptied at the start of every clock-low phase, and the
write request wrep ends the rewrite after at most about 7 ns (ff) to 12 ns
(ss), or at the rising clock edge.

This fix was later replaced. The replica is now written only in write
cycles, through a copy of a data row, so wwlr never moves while the clock
stands low and the timer is gone (item 22, and the stopped-clock sweep).

4. Flop outputs without drivers in synthesis
============================================

Yosys reported every flop output of kls_ctrl as used but undriven.

Cause: the kit cells were read as black boxes without port directions.

Fix: read_liberty -lib before elaboration.

5. Isolation cell in plain logic
================================

abc mapped the read decode of kls_ctrl to an lpflow isolation buffer, which
needs an extra rail.

Fix: lpflow and probe cells are excluded from dfflibmap and abc.

6. Replica write request that never recovered
=============================================

With the macro's decoder in the column bench, wwlr never rose at 1.62 V (ss,
sf and fs), the replica cells were never written, trip never fired and no
read completed.

Cause: the time limit of wrep was a five-stage chain of long inverters. It
delays both edges by 7 to 12 ns, so it never settled within a 5 ns
clock-high phase.

Fix: a timer node recharged at once while the clock is high and discharged
through a long nMOS pair into a 3 x 3 um MIM while it is low (10 to 13 ns
over the corners, from a scratch run of the timer alone).

The timer was removed with the move of the replica write to write cycles
(item 3).

7. Replica compared under bench wordlines
=========================================

The first column bench drove the wordlines from bench inverters and put the
replica 86 mV above a data 1 at tt. With the decoder's wordlines the gap
was 247 mV the other way.

Cause: the data wwl stays high until the decoder's row reset, about 1.6 ns
into the clock-low phase, and the bench pulses did not follow it.

Fix: the column bench drives the core through kls_decoder. The gap is now
1 to 38 mV over the corners (item 6 fixed as well).

8. Power over the limit
=======================

The power bench gave 1.77 mW at tt against 1 mW (0.99 mW from vdd and
0.78 mW from vwl).

Cause: the decoder took about 0.95 mW by itself. Its level shifters,
clock-driven row reset and the replica rewrite switched the vwl rail every
cycle, and each stored-1 bitline is discharged almost to 0 V before rel.

Attempts, each from ``signoff sim signoff/kaplinestore.toml power --corner
tt`` on the extracted core:

- The vwl nodes were moved to write cycles only, the row reset gated by its
  own wwl and the write replica row halved. The bench gave 1.138 mW (vdd
  0.927 mW, vwl 0.211 mW).
- A per-block breakdown (doc/power.rst) showed 0.035 mW in the switched foot
  of the level shifters. Four write predecoder gates in its place, fed from
  the literals, loaded the flops and the wle chain and put wwl_delay at 1.213
  to 1.245 ns at ss (decoder bench), so they were withdrawn before a power
  run.
- The foot was replaced by write lines driven from the pb predecoders with
  their pull-up on wen, and the thin-device fixes of item 21 were added. The
  bench gave 1.173 mW (vdd 0.959 mW, vwl 0.214 mW). The foot's share is gone,
  but the wen driver, the replica window capacitors and the inner-node
  keepers and capacitors cost about 0.035 mW.

The rest of the excess lies outside the decoder (doc/power.rst, section 4),
so the row stays pending at 1.173 mW.

9. Sense decision slow at ss
============================

A 4/0.5 um input pair sat near threshold at ss after the tail's kick landed
on its private gates, and the decision took over 1 ns.

Fix: a minimum-length pair of 13.4/0.15 um (2.0 um2) and a shorter enable
chain.

10. Output detection late at ss
===============================

At ss and 0 C, the pMOS threshold is about -1 V, so weak pull-up detectors and a NAND SR
latch switched only below about 0.5 V and added 250 ps.

Fix: detectors with strong pull-ups, an SR latch set by nFETs, and done
taken as sae and a decision.

11. Sense offset too high
=========================

1/0.15 um latch nFETs gave 8.75 mV of offset sigma at tt (20 mV of sigma Vth
times a sensitivity of 0.24).

Fix: 2/0.3 um latch nFETs.

12. Long sense-enable pulse
===========================

The first kls_saegen gave a 1.4 ns sae pulse at tt through nine stages.

Fix: the completion AND folded into the finish-latch gate, with a NAND3 and
one driver.

13. Aging sensitivities off by a grid step
==========================================

Bisections of the nominal and the shifted cells on different grids gave a
false sensitivity of -0.001 on every device, about 0.24 mV in the sum.

Fix: every bisection of one corner shares one grid.

14. Late deselect in the level shifter
======================================

A cross-coupled level shifter after the row enable released the old row
about 0.9 ns late on its slow edge.

Fix: a level shifter reset every cycle and pulled down only by the selected
row.

15. Write wordline late at ss
=============================

wwl passed vdd + 1 V 1.27 to 1.35 ns after clk at ss, against 1.2 ns.

Fix: flop outputs used directly as the true literals, wle moved into the
predecoder gate, and a single-stage cascode level shifter. The decoder
bench now gives 1.19 ns at ss.

16. Negative wle margin in reads
================================

The rising edge of a dfrtp_1 output is about 60 ps slower than its falling
edge, and the complement inverter added about 140 ps.

Fix: a complement inverter with a strong pull-down, and the enable chain
sized on the rising case.

17. Reset contention in the rows
================================

One global reset line on 16 wide devices released late and slowed wwl by
about 80 ps at ss.

Fix: each row's reset is gated by its own wwl.

18. Replica read before the replica wordline fell
=================================================

With a fixed read delay, wwlr fell only 37 ps before rwlr_b at ff.

Fix: the read enable waits until wwlr has fallen.

19. Floating node in the read qualifier
=======================================

wrlo floated when clk fell and was kicked to 2.28 V.

Fix: a pull-down gated by clk_b.

20. Macro bench past its time-out
=================================

The first macro run at tt did not finish in 30 minutes.

Cause: ngspice takes the print step as its largest time step, so 20 ps over
682 ns forced 34,000 points, and reltol was 1e-4.

Fix: KLU, the default reltol and a 100 ps print step. One run at tt now
takes about 9 minutes of one core, with the same bits, access and margins.

21. Thin devices past their rating
==================================

The decoder bench gave 2.21 V at tt across xdec.xpd2.xn1 (drain to source)
against the kit's 1.95 V, and 2.0 V at ss across the replica delay lines.

Cause: three mechanisms. When the lower inputs of a NAND stack fall while
the device above is off, their channel charge is left on the isolated inner
node, which falls to about -0.45 V, where its junction clamps it, while the
output sits at vdd. The predecoder gates, the read row gates and the row
level-shifter pair did this, the pair once its shared foot returned to vdd.
The foot's falling edge also pulled every pb line below 0 V while the line
driver's input rose above vdd. Finally, the replica delay lines were chains
of 1 um inverters driving each other's large gates, and their nodes swung
0.35 V past the rails.

Fixes, each checked with ``signoff sim signoff/kaplinestore.toml decoder``:

- Each replica window is one capacitor node (5 x 5 um MIM) pulled down by a
  0.42/1 um nFET and read by a small inverter. ss went from 2.0 V to 1.943 V.
- The foot is gone. The pair's lower device takes a write line pw, driven
  from the pb predecoder with its pull-up on wen, so it stays at 0 V in reads.
- The inner node under wle in every predecoder gate is held at 0 V by a
  1 um nFET while wle is low, the read row gate's two inner nodes carry a
  15 fF MIM each, and the pMOS inner node of the rst gate carries a 10 fF MIM.

Moving the early-off input to the bottom of each stack was tried first. It
pushed the read row gate to 2.30 V at tt, because unselected rows keep the
top device off, and it slowed wwl at ss, so it was withdrawn. MIMs on the
predecoder inner nodes slowed wwl to 1.243 ns at ss and were replaced by
the keeper.

After the fixes the bench gives 1.927 V at tt, 1.847 V at ss, 1.828 V at sf
and 1.782 V at fs. At ff it gives 2.131 V: vdd is 1.98 V there, above the
rating, and fast edges add 151 mV (thin_over_vdd_mv) on the read row gates
and on the kit flop outputs of the bench.

22. Replica written longer than a data 1
========================================

The column bench, read with the extracted core's node names, put the replica
storage node 26 mV above a data 1 at tt and 33 mV above at ff, against 30 mV.
The decoder bench gave replica_skew_ns 0.21 ns at tt and 0.29 ns at ss.

Cause: the window that empties the replica and the window that ends its
write were two long-inverter chains driven by different edges, so the replica
1 was written about 0.2 ns longer than the data 1.

Fix: both windows use the same capacitor stage (item 21), and the end window
has the smaller capacitor (4.4 against 5 um square), because the replica
reset also passes rstr. With equal capacitors the replica was written about
85 ps longer than a data 1 at every corner and sat 32 mV above it at ff. Now
it is written 0.10 to 0.29 ns shorter (replica_skew_ns, decoder bench), and
the column runs of ``signoff sim signoff/kaplinestore.toml column --corner C
--samples 0``, read with the extracted names, put it at +6.3 mV (tt),
-24.5 mV (ss), +23.2 mV (ff), -23.4 mV (sf) and +9.4 mV (fs) from a data 1.

23. Column post script on the drawn core
========================================

The first column run on the drawn core (``signoff sim
signoff/kaplinestore.toml column --corner tt``) gave no figure: the post
script asked for v(xcore.xarray.xc0_1.sn), which is not in the raw file.

Cause: the extracted core is flat, so its inner nets are named
xarray_xc0_1_sn and xreplica_xref0_sn inside xcore.

Fix: the post script reads the flat names. The deck keeps the hierarchical
form, which signoff rewrites.

24. Latch inputs collapse as the tail turns on
==============================================

The column bench on the drawn core (``signoff sim signoff/kaplinestore.toml
column``, on branch sense before the decoder of item 21 was merged) gave
kick_mv of 29.8 at tt and 181.3 at ff (nominal runs). The CI run of commit
2de940c gives 58.9 mV at tt and 183.1 mV at ff. The kick row stops at 100 ps after sae, so it hides most
of the loss. Carried on to the decision, the latch input difference fell by
272 mV at tt, 258 mV at ss and 282 mV at ff, from about 380 mV to 95 mV in a
stored-1 read at tt.

Cause: the private nodes float while the tail falls from about 1.5 V to
ground. Each input device then forms its channel from its own gate's charge,
in proportion to the gate's overdrive, so both gates fall by about 0.9 V and
their difference shrinks to the ratio of the fixed node capacitance to the
whole. The drain of the stronger side falls first and pulls its own gate
further through the overlap.

Not fixed. The kick row stays pending. The attempts below were scratch runs
of the column bench at ff, nominal, on the drawn core, unless noted.

* Dummy copies of the input device (13.4/0.15 um) on each private node with
  their channel on en, old en driver: kick 12.6 mV, but en slowed so much
  that the dummies released their charge about 60 ps before the tail fell.
  The gates rose to 2.5 V and the difference dipped by 80 mV before it
  recovered. Dummies of 9/0.15 um: 35.8 mV.
* Dummies on their own inverter from saeb (2 to 6 um pFET): 70 to 80 mV,
  with the dummies now late.
* Dummies on en with a 10/5 um en driver and a 3.36/1.68 um saeb driver:
  60.1 mV. The rest came from the drain that falls first.
* The same with 3 fF and 6 fF from each drain to the opposite gate: 30.3 and
  13.7 mV. With the kit MIM (1.6 x 1.6 um) the signoff runs gave 1.1, 1.0,
  12.4 and 1.5 mV at tt, ss, ff and sf (20.6 to 23.6 mV over the mismatch
  samples at ff). MIMs of 1.9 and 2.2 um gave 8.2 and 7.5 mV at ff, but
  over-compensated at tt, where kick_decision_mv rose from 8.9 to 28.4 and
  85.6 mV.
* The offset bench on the 1.6 um version failed at tt and ff: 6 and 14 of 30
  samples gave no decision change within 60 mV, and the rest spread from
  -56 to +55 mV. Without the fall of the gates the pair integrates with
  about 1 V of overdrive and no longer attenuates the latch mismatch. A
  scratch run of one such sample with the dummies removed gave an offset
  between -30 and 0 mV, and with the MIMs removed one beyond -200 mV. The
  change to kls_sense was withdrawn.

25. Column reads on a background of 0s
======================================

The column bench left rows 2 to 15 at 0, and the macro's checkerboard puts
eight 1s in each column. Unselected cells holding 1 conduct from rwl_b = vdd
once rbl falls below sn - Vth and slow a stored-1 read.

A first fix wrote row 1 with 0xFFFF and read row 0 twice, with 0xAAAA and
0x5555, so that every stored 1 was read among fifteen 1s. Its runs at the
five corners met every column row, but it hid a worse case: the write of row
1 no longer drove the wbl of a held 1 low. A scratch run at tt with 0s in
row 1 and rows 2 to 15 lowered the held 1 by 45 mV and the smallest stored-1
difference from 647 to 519 mV, while the background itself cost 1.6 mV. The
first fix also gave a replica_offset_mv of 15.5 mV against 29.9 mV with 0s
in row 1, which eased the replica_match row.

Fix: the original writes and reads (row 0 0xAAAA, row 1 0x5555) with rows 2
to 15 at 1.3 V, above the highest held 1 of the five corners.

26. dout unknown after reset
============================

The reset test of the macro model (``signoff sim signoff/kaplinestore.toml
logic --corner tt``, commit 6dbcb0a) counts 64 unknown output bits, which
are the 16 dout bits in each of its four cases. Every output of kls_ctrl is
known under reset and after its release.

Cause: rst_n reaches only kls_ctrl. dout is driven by the SR output latches
of kls_sense, which only a read sets, so after power-up dout holds whatever
state each latch took until the first read. The model shows that state as x.

Fix: a pFET from vdd to qb in each kls_sense, gated by rst_n through two
inverters in kls_macro, clears the output latch while rst_n is low, so dout
is 0 from reset until the first read (sense path, section 1.1). The model
clears dout asynchronously when rst_n falls, and the macro testbench checks
that dout is 0 under reset. The same logic command at commit a8979f9 gave
0 unknown outputs and 0 failures.

A first power-up figure, the highest dout from the end of the vdd ramp
until rst_n rises, did not see the fault. On a copy of the project with the
clear device removed, ``signoff sim signoff/kaplinestore.toml powerup
--corner tt`` still gave 0.12 mV, because in simulation every output latch
powers up with dout low. The bench now also asserts rst_n after a read that
leaves eight dout bits high. The same command then gave 1.80 V without the
clear device and 0.12 mV with it (sense path, section 1.1).

27. Cells lost by the SPICE step
================================

A scratch run of the first ``logic/spice.tcl`` on the test netlists wrote no
instance for a gate whose output drove nothing, and none for a fill cell.

Cause: the step ran opt_clean -purge before write_spice, to fold net aliases.
It removes every black-box instance whose outputs are unused, so the SPICE
netlist would have differed from the synthesised Verilog without a warning.

Fix: the SPICE step changes no cell. synth.tcl already cleans the netlist,
and an alias left between two ports now stops the step.

28. Column figures set by the time step
=======================================

The column bench ran ``.tran 50p 42n`` at ngspice's default truncation-error
tolerance (trtol 7). The same nominal run at tt (``signoff sim
signoff/kaplinestore.toml column --corner tt --samples 0`` on scratch copies
of commit 554fd14, one step size each) gave the figures in the next table.

================ ========== =========== ====== ============== ============
Step             margin_one margin_zero kick   kick, vdd 1.98 user time, s
================ ========== =========== ====== ============== ============
100 ps           613.3      308.2       142.5  164.5          88
50 ps            598.5      296.6       58.9   100.8          99
25 ps            578.2      293.8       27.5   113.9          118
10 ps            576.1      292.3       8.8    98.5           290
5 ps             575.3      292.1       9.0    98.5           476
50 ps, trtol 1   576.4      292.5       8.3    102.1          164
100 ps, trtol 1  575.7      292.6       8.1    101.9          141
================ ========== =========== ====== ============== ============

Cause: the kick is the change of the latch input difference within 100 ps of
sae, and the margins are read at the sae edge. At the default tolerance the
solver steps over the tail's turn-on and the sae edge, so the kick at tt was
mostly numerical error and the stored-1 margin was 23 mV high.

Fix: the column and core benches run ``.option trtol=1`` with a 100 ps
step, within 3 mV of the 5 ps run at 1.4 times the time of the old setting.
The CI figures of the earlier landings (kick 58.9 mV at tt, margins) came
from the old setting. The kick at vdd 1.98 V stays near 100 mV, so the row
is still missed where vdd is high.

The same check at ff (``--corner ff``) showed a second effect that trtol
does not remove. The held storage nodes move with the step. The next table
gives the ff figures, and item 35 gives the cause.

================ ========== =========== ====== ======== ===============
Run at ff        margin_one margin_zero kick   sn_held  replica_offset
================ ========== =========== ====== ======== ===============
100 ps, trtol 1  714.4      318.1       235.3  1.358    97.7
10 ps            714.3      317.0       219.7  1.373    110.4
5 ps             711.4      316.6       236.3  1.409    133.2
================ ========== =========== ====== ======== ===============

The margins and the kick hold within 3 mV and 17 mV, but the replica offset
grows as the step shrinks. replica_match, met in the earlier landings at
ff, was missed there until the fix of item 35.

Two lighter time-step settings were tried on commit c259e31, each on a
scratch copy of the deck that ``signoff sim signoff/kaplinestore.toml column
--corner tt --samples 0`` wrote (extracted core), run by ngspice directly,
and likewise at ff. A 1 ns maximum step (``.tran 100p 42n 0 1n``) cut the
accepted points from 1176 to 987 at tt but took 63 s of CPU against 59 s,
and moved the figures by up to 1.6 mV from the reference below. trtol 7
until 21.5 ns, then trtol 1 (``stop``, ``option trtol=1``, ``resume`` in the
control block, which was checked on a small RC deck to take effect), took
8 % less CPU but moved the kick at ff by 10.4 mV and replica_offset_mv by
3.8 mV, because the stored levels are set in the writes. method gear took
92 s at tt and bypass 64 s, against 59 s. These runs carried the nodesets
of item 38. The bench keeps trtol 1 and ``.tran 100p 42n``.

The reference is ``.tran 10p 42n`` with trtol 1 on the same decks. The next
table gives the largest difference of any figure that the bench prints
(sn_*_v in mV) from it, with the bench's settings before and after item 38.

=========== ============ ============ =================================
Corner      Before, mV   After, mV    Largest after
=========== ============ ============ =================================
tt          0.59         0.55         line_kick_mv 36.65 against 37.20
ff          1.75         1.96         kick_mv 209.67 against 207.71
=========== ============ ============ =================================

A 5 ps run at ff put the 10 ps reference itself within 1.9 mV (kick_mv
207.71 against 209.60). Against the 5 ps run the bench's largest difference
at ff is kick_decision_mv, 3.00 mV before item 38 and 3.03 mV after, so the
time step, not the operating point, sets the bench's error there.

The macro bench runs ``.tran 100p 682n`` at the default tolerance. It was
checked against trtol 1 on commit c259e31 with the drawn core extracted.
``signoff sim signoff/kaplinestore.toml macro --corner C -j 1`` gave the
run.sp of each corner. Each setting then ran that deck in ngspice under
``/usr/bin/time -v``, with only the analysis line and its options changed,
and macro_post.py read the raw file. The next table gives the full runs,
with the transient Newton iterations that ngspice's rusage counted. Every run
read 512 bits. The runs shared the machine with other simulations, so the
iterations compare more exactly than the times.

================= ====== ========= ========== =========== ====== ==========
Run               Corner access_ns margin_one margin_zero user s iterations
================= ====== ========= ========== =========== ====== ==========
default, 100 ps   tt     1.2419    503.65     312.02      639    48,552
trtol 1, 100 ps   tt     1.1904    482.23     301.38      1309   93,911
trtol 1, 1 ns     tt     1.1897    482.40     302.13      1204   86,555
trtol 3, 1 ns     tt     1.1967    490.28     299.77      745    58,862
trtol 5, 1 ns     tt     1.2114    496.23     308.50      600    46,138
default, 100 ps   ff     0.8885    551.45     342.71
trtol 5, 1 ns     ff     0.8636    527.26     337.05      627
trtol 1, 100 ps   ff     0.8390    524.89     330.38      1264   92,066
trtol 3, 1 ns     ff     0.8423    527.34     332.24      681    54,291
================= ====== ========= ========== =========== ====== ==========

The default run at ff is the signoff sim run itself, which counts no
iterations. The trtol 5 run at ff is a whole ``signoff sim`` run on a clone
of commit d862759 with the new analysis line (627 s, with the extraction). Run again side by side at tt, the default and trtol 3 with the
1 ns step took 680 and 836 s with the same figures and iterations. At trtol 1 the 1 ns step moved no figure by more than 0.001 ns
and 0.8 mV, so the maximum step no longer sets the figures there. No run
finer than trtol 1 was made.

Cause: at the default tolerance sae rises 0.06 to 0.11 ns late in every
measured read, so the access time reads 0.05 ns long and the margins 11 to
27 mV high at tt and ff. The trtol 1 run at tt spent 72% of its time loading
devices, and 24% of its 24,386 timepoints were rejected by the truncation
error test. Newton rejected none, because itl4=50 left every count of the
first 232 ns unchanged. The time goes into the active part of each cycle,
and the points that the 100 ps step forces in the quiet part are cheap.

Settings were also compared at tt on the first 232 ns, which hold the
writes of every word and the reads of words 0 to 3. The next table gives the
largest difference of one read from the trtol 1 run at 100 ps, and the cost
of the window.

================= ========= ========== =========== ============ ==========
Run, first 232 ns access_ns margin_one margin_zero user time, s iterations
================= ========= ========== =========== ============ ==========
default, 100 ps   0.053     32.6       12.6        229          15,521
default, 1 ns     0.047     17.5       18.1        196          12,794
trtol 3, 1 ns     0.016     8.6        3.5         266          18,670
gear, 1 ns        0.023     25.4       7.3         269          18,673
trtol 1, 1 ns     0.004     2.7        0.8         392          27,338
================= ========= ========== =========== ============ ==========

No setting tried cut the time by 30% without moving a figure further from
trtol 1. The 1 ns step at the default tolerance saves 18% of the iterations
in the window but moves the stored-0 margin further off. trtol 5 with the
1 ns step saves 5% and brings every figure at tt at least a third closer
(ff not run). trtol 3 with the 1 ns step brings every figure within
0.007 ns and 8.1 mV at tt and within 0.004 ns and 2.5 mV at ff, for 21% more
iterations at tt. Gear puts sae right but lowers ref by up to 8 mV.

Fix: the macro bench runs ``.tran 100p 682n 0 1n`` at trtol 5. Against the
trtol 1 reference its access is 0.021 ns (tt) and 0.025 ns (ff) long and its
margins at most 14.0 mV (tt) and 6.7 mV (ff) high, against up to 0.052 ns and
26.6 mV at the default tolerance, in 5% fewer iterations at tt. Its CPU time stays in
the ci-time row of signoff/pending.

29. Row 0 rewritten at the start of a read
==========================================

The first model bench changed wr and rd 0.3 ns after each clock edge, as the
column bench does, and put the opposite data on wbl after the write. In a
scratch run at ff the stored 0 of row 0 rose from -0.45 V to +0.17 V within
0.5 ns of the read edge, and wwl0 reached 3.38 V in the read cycle.

Cause: at ff the decoder's wordline enable rises before the bench's wr
falls, so the first 0.3 ns of the read cycle write the last row with the
data on wbl. The column and aging benches rewrite the same data there, so
they do not show it. The macro bench takes its controls from kls_ctrl.

Fix: the model bench settles its controls 1 ns before each edge.

30. Reference at sense enable set by the maximum step
=====================================================

Scratch runs of one block deck at tt with maximum steps of 50 ps and 20 ns
put ref at sae at 1.5346 and 1.5211 V, and the stored-1 margin at 670 and
659 mV. A 20 ps step gave 1.5377 V and 663 mV.

Cause: with the default trtol of 7 the truncation error allows long steps
while the replica cells are written, and their 1 creeps up in weak
inversion, so the written replica level follows the step.

Fix: trtol=1 gave 1.5375 V with the 20 ns step, so the truncation error
rather than the step limit sets the step, and both column runs of the model
bench take the same setting. trtol=2 is used, because trtol=1 took a third
more time. With trtol=1 the five corners agreed within 1.0 to 3.5 mV, and
with trtol=2 within the figures of the model section.

31. gmin against the write device's off current
===============================================

The default gmin of 1e-12 S puts 1 pA/V across every junction, 1.5 pA out of
a stored 1 at 1.5 V, against 0.23 pA of real current into it at ff (cells run
of the model bench).

Fix: gmin=1e-15 in the column runs of the model bench. Their operating point
then took 32 s of gmin stepping at tt (620 iterations), in each of two runs.
It now starts from the nodesets of a separate operating-point run at a
larger gmin and converges directly in about 3 s. That run needed gmin
stepping itself (25 to 90 s) at some corner for every gmin from 1e-13 to
1e-6, with no pattern: 1e-13 at ss, 1e-12 at fs, 1e-10 at sf, 1e-9 and 1e-8
at tt, 1e-7 at ss and 1e-6 at ff. It therefore runs without stepping and
tries 1e-8, 1e-10, 1e-7, 1e-9 and 1e-6 in turn, rejecting any run whose
Newton fell back to a transient operating point. Such a fallback at tt left
one node 1.8 V from the stepped solution.

32. kT/C estimate refused by KLU
================================

The first noise run stopped with "Noise simulation is not (yet) supported
with 'option KLU'", which the header sets.

Fix: the noise deck sets the sparse solver.

33. Stored 0 below the table
============================

The first model run at tt stopped because the stored 0, held at -0.513 V,
lay below the lowest level of the read-wordline step table (-0.503 V).

Cause: row-1 levels below about -0.5 V are pulled up by the forward-biased
junction in the 20 ns before the table read, so three of the eight low
levels landed together near -0.5 V.

Fix: the low levels start at -0.25 vdd, and the two compared cells' own
reads of row 0 join the table, so that each curve passes through the
baseline it is moved from.

34. Reference line after long holds
===================================

The first retention curve of the model (ff, trtol=1) put the stored-1
margin at 10 ms 95 mV below the transistors (298 against 393 mV) and the
stored-0 margin 30 mV above (318 against 288 mV).

Cause: the replica cells had drooped by 76 mV, so ref fell more slowly and
sae came 45 ps later, and the model held both.

Fix: the replica term of the model section. Scaling the whole trip delay
with the replica current gave 440 and 327 mV. Scaling only the timing line's
discharge to the detector, and the column's own rbl slope with its cell
current, gave 379 and 314 mV. The remaining error at 10 ms comes from the
replica's current ratio, which the model takes from a data line's swing.

35. Write wordline raised in a read after a write
=================================================

Scratch runs of the column bench at ff on commit 9817403 (extracted core,
nominal, ``signoff sim signoff/kaplinestore.toml column --corner ff
--samples 0`` with the decoder's write nodes added to the saves) showed wwl0
rising in the first read cycle from 22.45 ns and reaching 3.34 V by 25 ns.
Row 0 was then written with the write bitlines of the previous write. Its
stored 1 in column 1 fell to 0 V by 28 ns and its stored 0 in column 0 rose
to 1.88 V by 32 ns. The read of row 0 still decided correctly, because sae
came first. replica_offset_mv is taken at 23 ns, on the steep part of this
rise, where wwl0 couples the data storage node up, so the figure followed
the step. At 22 ns the replica and the data 1 were 17.8 mV apart at trtol 1
and 18.1 mV apart at 5 ps, and the 5 ps run showed the same rise of wwl0.

Cause: the write lines pw0 to pw3 and sel took their pull-up from wen, wr
buffered by a 3 um inverter and the 48 um wen driver. wen fell about 0.2 ns
after wr, while wle rises 30 to 80 ps after the last address literal. In the
column bench, whose registered controls change 0.3 ns after each clock edge,
wr fell at 22.32 ns and the pb0 gate's y_b fell at 22.42 ns with wen still
at 1.9 V. pw0 rose to 1.1 V and was left floating near 0.6 V once wen had
fallen, because its driver's pull-down was off. With pa0 high, the level
shifter of row 0 pulled drv_b down against its keeper, and no row reset
comes in a read cycle. sel rose in the same way and wrep dipped to about 1.1
V. In the decoder bench, whose kit flops switch wr about 0.2 ns after clk at
ff, wen had fallen to 1.1 V when pb2 began to rise, and pw2 stayed within 40
mV of 0 V. An idle cycle after a write has the same race.

The attempts are listed in the following table. Each was checked with the
column bench at ff, with a copy of it whose wr falls 50 ps later, and with
the decoder bench at ss.

======= ========================================== ==============================================
Attempt Change                                     Result
======= ========================================== ==============================================
1       wr_b inverter 8 and 4 um, wen pull-down    wwl0 held low, replica_offset_mv 24.8 mV at
        12 um, 1 um nFETs from every write line    ff, but wwl_delay 1.195 ns at ss against
        to vss on wr_b                             1.167 ns, since the wider inverter slowed the
                                                   wr flop; withdrawn
2       wr buffered to wen by four inverters,      wwl_delay 1.168 ns at ss, but 0.28 pJ more
        same nFETs                                 for each write and read pair at tt (about
                                                   14 uW in the power bench), and wwl0 rose to
                                                   0.70 V with wr 50 ps late; withdrawn
3       write enable wlew, below                   met at every corner
======= ========================================== ==============================================

Fix: each write predecoder has a second NAND on its literal stack, gated by
a write enable wlew in place of wle, and its pw driver pulls up to vdd. wlew
is wle and wr, built as a NOR of wle_b and wr_b. wr_b settles one small gate
after its flop, like the address complements, so the write request has its
level before wle_b falls, and wlew never rises in a read or idle cycle. wen
and its driver are gone. The first sizing gave wwl_delay 1.196 ns at ss. A
wider NOR pull-up (16 and 20 um), a wider wle_b gate, a last delay-chain
stage of 1.8 and 0.9 um and a 3 um bottom device in the shared literal stack
brought it to 1.173 ns. A 3 um upper literal device as well gave 1.159 ns
but coupled the literal's flop output up to 2.17 V at ff, so it was left at
2 um. The inner node of the NOR pull-up was lifted 0.14 V above vdd at tt
when wle_b rose after a read, and a 2.3 um MIM now holds it. The wle_b
pull-up from clk is 3 um, which ends each write about 80 ps sooner than with
2 um and keeps the vwl power as it was.

The runs of commit 75ab520 give the figures in the next table. Column rows
come from ``signoff sim signoff/kaplinestore.toml column --corner
tt,ss,ff,sf,fs --samples 0 -j 2`` (extracted core, trtol 1), decoder rows
from the same command with ``decoder``, and the power from ``power --corner
tt``.

=================== ====== ====== ====== ====== ======
Figure              tt     ss     ff     sf     fs
=================== ====== ====== ====== ====== ======
replica_offset_mv   9.1    20.3   26.2   20.7   3.7
margin_mv           293.6  217.5  320.3  225.2  254.7
sampled_margin_mv   239.6  193.6  92.2   195.7  219.8
wwl_delay_ns        0.81   1.17   0.65   0.98   0.98
thin_max_v          1.93   1.83   2.13   1.81   1.78
=================== ====== ====== ====== ====== ======

A copy of the ff column run with a 5 ps step gave 26.5 mV, sn_held_v 1.2237
V against 1.2238 V, and wlew stayed below 0.07 V in the read after the
write. margin_one_mv at ff fell from 714 to 553 mV, because the rise of wwl0
had lifted the stored 1 during the read. The power bench gave 1.180 mW
against 1.177 mW for commit 36a5406 with the previous decoder. wwl_fall_ns
at ss is 1.22 ns against 1.24 ns.

The macro bench at ff (``signoff sim signoff/kaplinestore.toml macro
--corner ff -j 1``, same commit) read all 512 bits, with an access of
0.889 ns and margins of 551.5 mV (stored 1) and 342.7 mV (stored 0).

36. Model bench stuck in the transient operating point
======================================================

With tests/faults/wwl_driver_rail.patch applied to a copy, the model bench
at ff never finished its operating-point run. Newton failed at 1e-8 S, and
at 1e-10 S ngspice fell back to its transient operating point, which made no
progress in 25 minutes (2 ns at a 50 ps step) nor in 10 minutes with a 10 ps
stop. The CI run of commit b0f7fbf was stopped in the same place.

Cause: every attempt without gmin stepping ends in that fallback when Newton
fails, and the bench tried four more gmin values directly before stepping.
Gmin stepping from 1e-8 S found the operating point of the patched copy in
27 s.

Fix: the bench tries Newton at 1e-8 S with gmin stepping allowed, and only
then the other values directly. The patched copy then ran whole at ff in
2 minutes, and the fault is listed on model_hold_margin (model document,
section 6). A first version tried Newton at 1e-8 S without stepping before
stepping, and with the latch nodesets below that attempt also hung in the
transient operating point of the patched copy.

The stepped operating point left all 16 sense output latches at their
metastable point (q and qb near 0.9 V, dout near 0.5 V) at tt. The start run
now sets nodesets on each latch (q low, qb high), and at tt Newton then
converged at 1e-8 S directly, in 10 s instead of 31 s. At tt the start used
to converge only at 1e-10 S. The model's stored-1 margin moved from 617.2 to
614.9 mV and margin_error_mv from 2.85 to 5.19 mV, while the transistor
margin stayed at 620.1 mV (``signoff sim signoff/kaplinestore.toml model
--corner tt -j 1`` on a copy of this change, against the CI run of commit
bebda36). The two starting points differ mainly in nodes that float at t = 0
(the cascode node of each decoder row and the sense tails). Which of them
moves the block run was not traced.

37. Offset bisection at a needlessly fine step
==============================================

The offset bench ran its 13 transients at a 5 ps step (``tran 5p 7n``), so
the largest step was 5 ps, and its 150 runs with the 150 of the
small_input_pair fault took about 1800 core-seconds of CI. With a largest
step of 10 ps the same 4 samples at tt and 6 at ff (``signoff sim
signoff/kaplinestore.toml offset --corner C --samples N -j 1`` on a copy of
commit 5ea46ef) took 30% less time. Against a 1 ps run, which gave exactly
the 5 ps figures, the 10 ps offsets matched in all 4 samples at tt and in 4 of
6 at ff. The other two were one halving (0.06 mV) less negative (-8.115
against -8.174 mV, -6.709 against -6.768 mV). A 20 ps step moved the tt
offsets by up to 0.12 mV.

Cause: the 5 ps output step also set the largest step, finer than the
bisection needs.

Fix: the bench runs ``tran 5p 7n 0 10p``.

38. Operating point of the column bench
=======================================

The CI run of commit bebda36 spent about 141 s of CPU on each of the 56
column runs. ngspice's rusage on scratch copies of the tt deck of commit
c259e31 (``signoff sim signoff/kaplinestore.toml column --corner tt
--samples 0``, extracted core) showed that 106 s of the 164 s went to the
operating point, in 1645 iterations, and the transient itself took 58 s. At
ff the operating point took 26 s in 409 iterations.

Cause: the data background forces 224 storage nodes with ``.ic``. In every
iteration of the transient's operating point ngspice clears each forced row
by looking up every node of the 11088 in the matrix, so such an iteration
took about 60 ms against 10 ms in the transient. The direct iteration
failed within 100 iterations, and dynamic gmin stepping then needed up to
1500 more. Without nodesets the direct iteration also failed at ff and sf
with itl1 1000. The node dump of a failed operating point at ff, without
gmin or source stepping, showed cas of an unselected write level shifter at
7387 V. Gmin stepping left the sense amplifiers' output latches (q, qb)
metastable.

Fix: the bench gives nodesets for the stacked nodes of the decoder rows
(cas, smid, rsm, rsc, rm1, rm2), the sense tails and donen, and puts q low
in every output latch, with itl1 300. The direct iteration then converged in
47 to 75 iterations at the five corners, at mismatch sample 1 at ff, and
with seed 2 at tt, ss, sf and fs. The corner decks other than tt and ff, and
the seed 2 decks, were made from the tt deck with each corner's header.
Nodesets only guide the iteration. At ff the solution matched a
gmin-stepped one with the same latch guesses within 0.03 mV. At tt q, qb
and dout now start resolved, and every other node moved by at most 0.9 mV,
the drop that the current of the 16 metastable latches had put on vdd
through its 1 ohm. The transient settings are those of item 28.

The CPU times in the next table come from ``/usr/bin/time`` on ngspice
runs of the same decks, old and new side by side under the same load.

================= ========== ========== ======== ============================
Run               Before, s  After, s   Change   Largest figure change, mV
================= ========== ========== ======== ============================
tt                159.3      56.3       -65 %    0.50 (margin_one_mv)
ff                88.4       68.3       -23 %    0.21 (kick_mv)
ff, sample 1      78.4       52.2       -33 %    0.20 (margin_one_mv)
ss                60.2       61.3       +2 %     0.28 (margin_one_mv)
sf                71.8       61.1       -15 %    0.41 (kick_decision_mv)
fs                64.3       66.4       +3 %     0.66 (line_kick_mv)
tt, seed 2        143.4      62.5       -56 %    0.06 (kick_decision_mv)
ss, seed 2        60.9       57.9       -5 %     0.45 (line_kick_mv)
fs, seed 2        140.7      55.5       -61 %    1.67 (line_kick_mv)
Sum of the nine   867.4      541.5      -38 %
================= ========== ========== ======== ============================

At ss and fs, and at ss with seed 2, the old direct iteration already
converged within 100 iterations, so those runs keep their time, within the spread of about 5 %
between equal runs on the shared machine.

The same runs through ``signoff sim signoff/kaplinestore.toml column
--corner tt,ff --samples 0 -j 2`` printed the same figures, and no run fell
back to gmin stepping. The nominal ff run stays short of the 30 % aimed for,
because its operating point was only about a quarter of the run and the
transient time was not reduced without moving the figures (item 28).

39. Smaller benches over the CI time aim
========================================

The CI run of commit bebda36 took 47.3 minutes against the aim of 30.
The powerup, aging, decoder and power benches took about 320, 300, 130 and
365 CPU seconds a run there. Each was checked alone, at tt and at ff, on
scratch copies of its run folder from ``signoff sim
signoff/kaplinestore.toml BENCH --corner tt,ff`` on commit c259e31. CPU time
is the user time of ``/usr/bin/time``, with each old and new run made one
after the other under the same load. The reference runs use trtol 1 and the
step limit given below.

Decoder. The 20 ps step limit at the default trtol set the step. A 100 ps
limit alone took 36 s at tt but put wwl_delay_ns 45 ps and thin_max_v 48 mV
from the reference, and gear integration gave no gain. trtol 1 with a
100 ps limit brings the four row figures and the three delays closer to the
reference (trtol 1, 10 ps). The write-window figures (replica_skew_ns,
window_ns and wwlr_low_ns) move up to 5 ps from it, against 3.5 ps before.
The figures are listed in the next table.

=================== ========= ========= ========= ========= ========= =========
Figure              tt ref    tt old    tt new    ff ref    ff old    ff new
=================== ========= ========= ========= ========= ========= =========
wwl_delay_ns        0.7999    0.8075    0.8028    0.6365    0.6471    0.6395
rwl_delay_ns        0.7466    0.7532    0.7492    0.5695    0.5812    0.5710
release_ns          0.3673    0.3691    0.3671    0.2968    0.2987    0.2967
rwl_rise_mv         24.525    24.882    24.526    28.801    28.940    28.805
glitch_mv           2.213     2.187     2.212     3.371     3.440     3.436
wwl_fall_ns         0.9480    0.9488    0.9486    0.8460    0.8480    0.8467
replica_skew_ns     0.0987    0.0956    0.0937    0.0556    0.0558    0.0541
thin_max_v          1.9440    1.9329    1.9373    2.1339    2.1326    2.1337
CPU time, s         153       84        55        127       66        62
=================== ========= ========= ========= ========= ========= =========

The new setting holds the times within 5 ps, the millivolt figures within
0.07 mV and thin_max_v within 7 mV of the reference. At ff trtol 1 rejects
about one step in four (605 of 2731). The CPU time moved with the load of
the machine. Two more pairs at ff gave 72 against 57 s and, run side by
side, 83 against 61 s, and a pair at tt run side by side gave 80 against
65 s. The saving is therefore 6 to 35 %, about a fifth on average, and the
decoder bench misses the aim of 30 %.

Powerup. After the first clock-low phase with both supplies up (67 to
72 ns), rst_n was held through the edges at 72, 82 and 92 ns and released at
100.3 ns. It is now released at 80.3 ns, so the edge at 72 ns still comes
under reset and the edge at 82 ns is the idle one, as 102 ns was before. The
write, the read, the second reset and the end of the run each come 20 ns
earlier, so the run ends at 120 ns with the same 5.7 ns window on dout.
With a 200 ps step limit the run took 121 s at tt and 118 s at ff, against
189 and 177 s, and a pair at ff run side by side took 133 against 190 s. A
500 ps limit took 115 s at tt, and trtol 1 with a 500 ps
limit took 215 s. The figures are listed in the next table, where the
reference is the old schedule at trtol 1 with a 20 ps limit.

================================ ======= ======= ======= ======= ======= ======= ========
Figure                           tt ref  tt old  tt new  ff ref  ff old  ff new  ff ref 2
================================ ======= ======= ======= ======= ======= ======= ========
wwl_max_v, mV                    0.710   0.930   0.952   0.763   1.028   1.107   0.835
dout_reset_max_v, mV             0.1151  0.1144  0.1142  0.1888  0.2467  0.2480  0.1888
bits_correct                     32      32      32      32      32      32      32
wwl before 72 ns, vdd first, mV  302.5   303.1   303.1   241.9   241.9   241.9   241.9
wwl before 72 ns, vwl first, mV  251.3   251.0   250.7   271.3   271.0   270.0   271.3
CPU time, s                      538     189     121     527     177     118     479
================================ ======= ======= ======= ======= ======= ======= ========

The last column is the new schedule at trtol 1 with a 20 ps limit. Against
the reference of its own schedule, wwl_max_v and dout_reset_max_v stay as
close as the old setting was to the old reference (0.27 and 0.06 mV at ff),
so the shorter hold before the release moves the converged wwl_max_v by
0.07 mV and the step limit adds nothing. The highest wwl before 72 ns, which
the bench prints but no row judges, moves from 0.3 to 1.2 mV of the
reference at ff under the 200 ps limit, during the supply ramps. Every
printed figure stays within 0.3 mV of its reference and the wwl before 72 ns
within 1.3 mV.

Aging. The 39 offset bisections (16 transients each) took about three fifths
of the bench, and the column run about a fifth. Skipping the bisection of
every device with no guard shift at either held value would skip only
xmpclr, at every corner of the CI run of commit bebda36. Each shifted cell
is now read first at the two ends of the nominal's last step, and its
bisection runs only where it decides there unlike the nominal (Sense path,
section 4). At tt 23 of the 38 devices and at ff 22 stop after those two
reads. The bench was run through its own command with one worker on the
netlists of that CI run. Its printed tables and offset_shift_* figures equal
those of the old bench at tt and ff, and those of the CI run at tt, ff, ss
and fs. It took 168 s of CPU at tt and 169 s at ff, against 263 and 235 s
for the old bench, and a pair at ff run side by side took 177 against 250 s.
The bench therefore misses the aim at ff by 1 to 2 %.

Power. The run takes 2875 steps and 376 rejections at the 100 ps limit,
against 2020 steps that the limit alone would set, so the circuit rather
than the limit sets its step. At tt a 200 ps limit took 202 s against 206 s
and moved the power from 1.1802 to 1.1828 mW, against 1.1751 mW at trtol 1
and 20 ps (618 s). trtol 1 with a 200 ps limit gave 1.1762 mW in 374 s. The
power bench is left as it was and misses the aim.

Cause: the step limits of the decoder and powerup benches, not their
circuits, set most of their steps, the powerup bench idled 20 ns under reset,
and the aging bench bisected devices whose shift could not move its figure.

Fix: the decoder runs at trtol 1 under a 100 ps limit, the powerup bench is
20 ns shorter under a 200 ps limit, and the aging bench skips a bisection
where the shifted cell decides as the nominal at both ends of the nominal's
last step. The power bench is unchanged.

40. Clock tree deeper than the block
====================================

The first flow run of kls_ctrl with the clock gate and unbuffered ports put
five buffer levels between the clk port and the command flops, 1.09 ns at
the slow corner, and ready reached the port 2.35 ns after the edge (scratch
run of ``benches/flow.py`` before commit f1d4eeb, budget then 0.7 ns).
Limiting the tree builder to the gated clock still gave two levels there.

Cause: the builder puts a root and a leaf buffer under every clock net,
splits the registers from the clock gate, and adds delay buffers to balance
the gated group against the others.

Fix: no tree. ``flow/pre_cts.tcl`` deletes the clock before the tree step
and ``flow/post_cts.tcl`` defines it again, so the clk port drives its nine
sinks and the clock gate its 16.

41. Fall of ready timed against the wrong edge
==============================================

The provisional flow run held the fall of ready, launched by the falling
edge, to the output delay of the rising edge and reported -4.3 ns. An
output delay of 3.8 ns on the falling edge then passed with 5.0 ns of slack
(scratch run before commit f1d4eeb).

Cause: a path launched at a falling edge and captured by the falling edge
is captured a full period later, so that delay allowed the fall 6.2 ns
after its edge. The XOR behind ready also shows each phase flop moving
ready both ways.

Fix: the fall's output delay is the period less its budget, and the rise
from the falling edge and the fall from the rising edge are false paths.

42. Reset release checked against the falling edge
==================================================

With rst_n set 2 ns before the rising edge, its recovery check at
fall_phase failed by 1.38 ns at the slow corner, because the release was
checked against the falling edge 5 ns after the launching edge (scratch
run before commit f1d4eeb).

Cause: fall_phase is the only flop on the falling edge, and the check
assumes that it can capture a new value there. Both phase flops hold 0
until the first rising edge after the release.

Fix: no recovery or removal check from rst_n at falling edges.

43. Clock gate too weak for 16 flops
====================================

With a dlclkp_1 driving the 16 data flops without a tree, the gated clock
took 0.73 ns at the slow corner and din_q settled 1.97 ns after the edge
(scratch run before commit f1d4eeb).

Cause: a 1x gate into 46 fF of clock pins and wire, whose slow edge also
lengthens the flops' clock-to-output time.

Fix: a dlclkp_4, 0.48 ns, with din_q at 1.54 ns at the latest in the flow
run of commit 2150d5a.

44. Hold cells on din
=====================

With an input hold of 0.5 ns the hold repair put 16 dlygate4sd3_1 cells on
the din inputs (22% of the cell area), and with 0.6 ns still 10 of them
(scratch runs before commit f1d4eeb).

Cause: the gated clock reaches the data flops 0.53 ns after the clk port at
the slow corner, and the repair after the tree step estimated 0.071 ns of
hold slack against its 0.1 ns margin.

Fix: an input hold of 0.7 ns, which leaves no hold cell and 0.213 ns of
hold slack (flow run of commit 2150d5a).

45. Ready budget below the block's reach
========================================

A ready budget of 1.2 ns at the slow corner missed by 0.111 ns with ready
at 1.311 ns. A budget of 1.3 ns was met by 0.007 ns in two other runs, so
the placement alone moves ready across it (scratch runs before commit
f1d4eeb).

Cause: the dfrtp_1 takes 0.85 ns from clock to output at the slow corner
with the 5% derate, and the xor2_2 0.40 ns into 15 fF. A dfrtp_2 or
dfrtp_4 in place of rise_phase gave a later ready (1.33 and 1.50 ns against
1.30 ns in the same scratch layout).

Fix: a budget of 1.35 ns. The flow run of commit 2150d5a gave 1.293 ns.

46. Count flops on the clk net
==============================

The replica rewrite request first counted its 256 cycles in eight flops on
the clk net. In the flow run of ``make logic`` the command outputs then
settled 1.051 ns after the clk port at the slow corner, over their 1.0 ns
budget (setup slack -0.051 ns), and the din inputs took 16 dlygate4sd3_1
hold cells again.

Cause: the count and its increment added eight clock pins and their wire to
the net that the clk port drives straight into the command flops, so the
clock reached every flop later.

Fix: the count takes its clock from its own dlclkp_1 gate, enabled while
stale is low, which also stops it while a rewrite is pending. The same run
then gave setup slack 0.015 ns, hold slack 0.209 ns and no hold cell
(commit f5e7ee6).

47. Kick at tt over its limit after the resize
==============================================

With the 6.0/0.25 um pair and the decoder timed from ready, the column bench
at tt read kick_mv 20.86 mV against the project's 20 mV (``signoff sim
signoff/kaplinestore.toml column --corner tt --samples 0`` on commit
f5e7ee6), against 14.4 mV with the same pair and the earlier decoder.

Cause: as the tail turns on, about 95 ps after sae, the floating gates of the
pair give their channel charge to the private nodes, and their difference
collapses by about 30 mV in each 10 ps. The 100 ps window ends on that
slope, so a few picoseconds of sae timing moved the figure by 10 mV. The
smaller pair left less gate capacitance on the private nodes, so the collapse
was steeper than with the 13.4 um pair (8.3 mV).

Fix: a MIM capacitor on each private node. On scratch copies of commit
f5e7ee6 at tt, 1.2, 1.5 and 2.0 um squares gave kick 10.1, 9.0 and 6.3 mV,
the difference that collapses up to the decision (kick_decision_mv) fell
from 336 to 251, 217 and 169 mV, and the line margin at sae fell from 339
to 306, 293 and 270 mV, since each capacitor also loads its line and ref
carries 16 of them. The 1.5 um square was taken. The offset bench was not run on
these, and the 1.5 um square raised the offset to 7.98 mV at ff, so it was
replaced by the 1.0 um square (item 89).

50. Source-driven predecoder stacks
===================================

A first version of the ready enable made the enable line e_b the source of
every predecoder stack, so that no inner node would rest at 0 V. A scratch
run of the decoder bench at tt (working copy before commit ad3b237) gave
wwl_delay_ns 1.223 against 1.179 with the enable at the top of the stacks,
and release_ns 0.92 against 0.45.

Cause: e_b carried the inner nodes of every stack with a conducting lower
literal, so its NAND3 charged them at every clock edge and it sagged to
0.95 V at rest, and each selected stack discharged through six devices in
series.

Fix: the enables stay at the top of the stacks (section 1 of the decoder
document).

51. Literals kicked above vdd by the predecoder stacks
======================================================

The first scratch run with the ready enable (decoder bench at tt, working
copy before commit ad3b237) gave thin_over_vdd_mv 186.4 on the complement
literal a2_b, which rose to 1.986 V when wen rose.

Cause: when an enable rises, the inner nodes of each stack whose lower
literal is off charge from 0 V through the upper literal device, whose
channel carries its gate up. A replica request gate on a2_b and a3_b added
the same charge, and the flop outputs of kls_ctrl drove the stacks directly.
The NAND3s of the enables did the same to ready, rd and wr when clk fell.

Fix: the flop outputs drive one inverter each, and both literals come from
inverters with 3 um pull-ups and 0.5 um pull-downs. rd and wr are buffered
the same way. clk sits at the top of each enable NAND3 and ready at the
bottom. No gate of the replica request takes a literal. The worst figure
fell to 92.6 mV at tt (scratch run before commit a36ae51).

52. Replica request shorted to the wrep gate
=============================================

In the same scratch runs wwlr rose in the writes of rows 10 and 5
(wwlr_held_mv 3327 at tt) and stw toggled through the clock-high phase.

Cause: the inner node of the new stw NAND was named wm1, like the inner node
of the wrep NAND, so the two stacks were joined.

Fix: the stw node is tw1. wwlr_held_mv is 0.58 at tt (same runs).

53. Replica sampled on the edge of the read
===========================================

The column bench at tt (``signoff sim signoff/kaplinestore.toml column
--corner tt --samples 0``, commit ad3b237 without its last two line loads)
gave replica_offset_mv 113.87. At 22.8 ns the replica and the data 1 were
within 5 mV.

Cause: the column figure is taken at 23 ns. With the ready enable rwl_b0
crosses vdd/2 at 23.01 ns at tt, and rwlr_b fell 20 to 40 ps ahead of it,
so the two storage nodes were read at different points of their fall.

Fix: 15 fF of wire on prn and pr, so rwlr_b falls 6 to 11 ps after the
selected rwl_b (replica_read_skew_ns, decoder bench). The same run then gave
3.99 mV at tt and 2.48 mV at ff.

54. Read release late at ss
===========================

The decoder bench at ss gave no release_ns, because rwl_b rose only when clk
fell, 0.65 ns after rel (scratch run before commit ad3b237).

Cause: the read now starts 0.7 ns later at ss, so the bench's stand-in for
kls_saegen raised rel 0.64 ns before clk fell, and the pan lines rose through
a 3 um pull-up while the select pFETs still passed pb.

Fix: the stand-in has six delay cells in place of ten, the pan pull-up is
6 um and the pbn hold nFET of each row select 2 um.

55. Read enable through a NOR with rel
======================================

With ren a NOR of rq_b and rel, the decoder bench gave thin_over_vdd_mv 122.3
at ff on the NOR's input rq_b, and 209.8 at tt once the two pFETs were
swapped (scratch runs before commit a36ae51).

Cause: the node between the two 12 um pFETs was cut off by whichever pFET
turned off first and then carried the other pFET's gate past the rail.

Fix: ren is an inverter of a NAND of rq and not rel.

56. Write wordline late at ss behind the routed control block
=============================================================

With kls_ctrl as routed in the decoder bench, wwl passes vdd + 1 V 1.84 ns
after clk at ss, against the project limit of 1.2 ns. The bench's figures
of commit a36ae51 put addr_q0 0.79 ns and ready 1.14 ns after clk at ss, the
complement literals 0.13 ns after the flops and the enable-to-wwl path
(wen, predecoder NAND, write line, level shifter, driver) at about 0.6 ns.

Cause: the routed block's clock tree and flops take 0.79 ns at ss, and the
enable must wait for its address. Even with no margin beyond the complement,
the path to wwl adds at least 0.7 ns.

Three attempts were run with ``signoff sim signoff/kaplinestore.toml decoder
--corner ss``. They are listed in the next table.

======= ================================================ ============
Attempt Change                                           wwl_delay_ns
======= ================================================ ============
1       ready enable as in commit ad3b237                1.841
2       enable NAND3 at 8 um and wen inverter p 16, n 6  1.836
3       cascode 40 um, thin pair 14 um, driver 32 um     1.801
======= ================================================ ============

Attempts 2 and 3 were withdrawn, since 5 and 40 ps did not justify the load
on ready and the vwl charge. Commit a36ae51, with the flops of kls_ctrl
each loaded by one inverter, gives 1.786 ns at ss and 1.144 ns at tt. The
row is missed at ss, where the figure is set by the control block's clock
tree ahead of the decoder, and stays in signoff/pending with this figure.

57. Stored 0 below -0.3 V after a write
=======================================

The column bench at ff (extracted core, nominal) gave sn_low_v -0.593 V on
commit ad3b237, with a 6 um pull-down in the WWL driver.

Cause: the stored 0 follows the falling wwl at about 0.13 V per volt over
the whole swing, through the write device's gate capacitance, whose long
channel does not return the charge to wbl within the fall.

Attempts, each on the column bench at ff with ``--samples 0``: a 1.5 um
pull-down, which slows the fall to about 1.2 ns, gave -0.525 V, and 0.75 um
gave -0.510 V. With the replica row's pull-down scaled to 0.42/0.56 um, wwlr
was still at 1.0 V when the next read started at ss (wwlr_held_mv 1017,
decoder bench), so that step was withdrawn. The 1.5 um pull-down stays
because it also shortens the driver's crowbar (power bench at tt, 1.087 to
1.079 mW). The figure depends little on the fall rate, so shaping the fall
cannot hold a stored 0 above -0.3 V, and the figure is recorded here.

58. Power over the limit after the decoder changes
==================================================

The power bench at tt gives 1.096 mW on commit 8001dbe against the limit of
1 mW and the aim of 0.85 mW, and 1.266 mW on its parent commit 104892e, which
has the routed kls_ctrl with the earlier decoder
(``signoff sim signoff/kaplinestore.toml power --corner tt -j 1``).

Cause: a copy of the 8001dbe run with one supply source for each block puts
the decoder at 0.253 mW from vdd and 0.143 mW from vwl, against 0.333 and
0.214 mW in the earlier breakdown, and kls_ctrl at 0.173 mW, against 0.085
mW for the synthesis netlist it replaced. The sense amplifiers take 0.310 mW.

Measured steps, each on the power bench at tt: the ready enable with the
write-only lines, the pass-gate row selects and the replica rewrite in writes
to rows 0 to 3 together gave 1.087 mW (commit ad3b237), the weaker WWL
pull-down 1.079 mW, and the fixes of items 51 and 55 brought it to 1.096 mW.
The replica change alone saves 0.083 mW, since a copy of the 8001dbe run
with the replica rewritten in every write gives 1.179 mW. The remaining
excess is outside the decoder.

70. Read rows released long after sampling
==========================================

rel rose only when all 16 columns had decided, although every column
isolates its inputs at sae. In the column bench at tt (``signoff sim
signoff/kaplinestore.toml column --corner tt --samples 0``, extracted core,
commit 104892e) rwl_b0 rose 1.24 ns after sae (50 %), and meanwhile the
stored-1 rbl fell from 0.97 to 0.37 V and ref from 1.53 to 0.76 V. A first early release took rel as sae OR fin,
through an inverter on sae and a NAND2. A scratch copy of the column bench
at tt with rel and the decoder's ren and rsel saved (extracted core, commit
104892e with that change) showed rel rising 159 ps after sae (50 %) and
rwl_b0 rising 519 ps after it, so the stored-1 rbl still fell from 0.97 to
0.43 V and ref from 1.53 to 1.12 V. The power bench at tt gave 1.2416 mW
against 1.2657 mW before (``signoff sim signoff/kaplinestore.toml power
--corner tt -j 1``).

Cause: the inverter waited for the slow edge of sae, which carries the 16
columns and their wire, and the decoder takes rel through rel_b, ren_b, ren,
rsel_b and rsel to the row driver, 360 ps at tt.

Fix: rel is a NAND2 of saeb and finb beside the sae buffer, so it rises with
sae (commit 1343109). rwl_b0 now rises 332 ps after sae, the stored-1 rbl
stops at 0.57 V and ref at 1.18 V (column bench at tt), and the power bench
gives 1.2341 mW. The rest of the delay lies in the decoder's release path.

71. Breakdown testbench behind the control block's ports
========================================================

The breakdown testbench of the power document (``signoff sim
sweeps/power.toml power_blocks --corner tt -j 1``) stopped at once on commit
104892e with "Too few parameters for subcircuit type kls_ctrl", so it gave
no energy by block for the sense path.

Cause: kls_ctrl gained its ready output in commit b912ea5, and the
testbench still instantiates it without that port.

Fix: the sense work did not change the testbench, which it did not own.
The energies by block in the sense section (section 2) come from copies of
the project with ready added to that instance, whose totals (1.2358 mW for
the former pair, 1.1890 mW for the chosen one) lie within 0.002 mW of the
power bench on the same circuits. The testbench itself took the ready port
in commit f6917de, and the breakdown of the power document comes from it.

80. Replica request gate kicked below ground
============================================

With the replica rewrite taken from kls_ctrl's rep, the decoder bench at tt
(working copy before commit 1beb774) gave thin_over_vdd_mv 189.2 on xnw1,
the wen device of the new NAND of wen and rep_i. Its inner node sm1 sat at
-0.19 V from the edge after the rewrite. With wen at the bottom of the stack
instead, the same bench gave 188.0 mV, when wen fell at the end of a write
without rep.

Cause: in either order, one input holds sm1 at 0 V while the other is off,
and then falls and leaves sm1 cut off under its own falling gate.

Fix: wen stays next to the output and a 0.5 um nFET gated by ready_b holds
sm1 at 0 V while ready is low, which covers the edge at which rep_i falls.
The same bench gave 78.9 mV at tt and 83.3 mV at ss, set by other devices.

81. Replica written longer than a data 1
========================================

In the same runs replica_skew_ns was 0.134 at tt (replica 1 written for
5.802 ns, data 1 for 5.667 ns), against 0.027 on commit f5e7ee6 with rep
added to the bench's kls_ctrl instance (``signoff sim
signoff/kaplinestore.toml decoder --corner tt,ss,ff,sf,fs -j 2`` on a copy).

Cause: sel now comes from a 4 um inverter after the NAND of wen and rep_i,
where it was a NAND of two lines with 1 um pull-ups. It rises earlier, so
the empty window ends earlier and the replica is written longer.

Fix: the window capacitor is 5.2 by 5.2 um in place of 5 by 5 um. The
decoder runs on commit 34428ba gave 0.011 to 0.070 ns at the five corners,
against 0.023 to 0.144 ns on commit f5e7ee6.

82. Release device kicking rel_b above vdd
==========================================

The first early release put an nFET gated by rel_b below ren in each a-group
read NAND, with a pFET on rel_b from pan to vdd. The decoder bench at tt
(working copy after commit 1beb774) gave thin_over_vdd_mv 205.5 on that
nFET, between its gate and body, with rel_b at 2.01 V as ren rose.

Cause: in the three unselected a-group stacks, m0 and m1 charge from pan
through ren and the conducting release nFET when ren rises, and the
channel of that nFET carried rel_b with them.

Fix: the release nFET sits above ren, where its source and drain stay at
vdd in unselected stacks. Then m0 was cut off at 0 V when ren fell after
rel_b, and a 0.5 um pFET from vdd gated by ren held it there, but ren rising
kicked m0 to 1.91 V (109.9 mV over vdd, same bench). A 0.5 um nFET gated by
ren_b holds m0 a threshold below vdd instead, and the bench gave 78.5 mV.

83. Replica read row late behind the release device
===================================================

With the release nFET also in the replica's gate, the decoder bench at tt
(working copy after commit 1beb774) gave replica_read_skew_ns 0.031 against
0.008 before, and the column bench at tt (``signoff sim
signoff/kaplinestore.toml column --corner tt --samples 0``, extracted core)
gave margin_one_mv 640.6 against 608.1, since the replica cells and the
timing line started their discharge later.

Cause: the replica gate gained the release nFET in series with the same
width as the data rows' gates, but drives a lighter line, whose fall was
timed by its wire load.

Fix: a release nFET of 8 um and a ren nFET of 4 um in the replica gate, and
10 fF on prn in place of 15 fF. The same bench gave 0.007 ns, and the final
decoder runs 0.004 to 0.015 ns.

84. Early release paid for by the release line
==============================================

The power bench at tt (``signoff sim signoff/kaplinestore.toml power
--corner tt -j 1``) gave 0.93566 mW with the replica change alone (working
copy before commit 1beb774), 0.94142 mW with 6 um release devices in the
a-group gates, 0.93944 mW with 3 and 4 um devices in the b-group gates
instead, and 0.93703 mW with 4 um devices in the a-group gates. The
breakdown testbench (``signoff sim sweeps/power.toml power_blocks --corner
tt -j 1``) gave, with the 6 um devices, 3.193 pJ a read for the decoder's
vdd and 1.529 pJ for the core, against 2.925 and 1.613 pJ on commit
f5e7ee6.

Cause: rel_b switches the gates of ten release devices in every read, while
the earlier release saves only the bitline charge of about 0.2 ns of cell
current, about 0.08 pJ a read.

Fix: 4 um release devices in the a-group gates, which release the rows 349
ps after rel at tt against 333 ps with 6 um devices. The remaining cost is
given in the decoder section on power.

85. Write wordline late at ss on the routed control block without a tree
========================================================================

On commit 61104b4 the decoder bench at ss gave wwl_delay_ns 1.479 against
the project limit of 1.2 ns, with kls_ctrl as now routed, without a clock
tree. In the second write of row 5 ready passed vdd/2 0.85 ns after clk at
the port, with a 0.61 ns edge from 10 to 90 %, wen followed 0.24 ns later,
the write lines 0.13 ns after wen, drv_b 0.11 ns after the lines, and wwl
passed vdd + 1 V 0.15 ns after drv_b.

Cause: ready comes from an XOR2 of the routed block whose series pull-up
drove 13 um of decoder gates, so the enable NAND began to switch only late
in the edge, and the path from the enable through the write NAND, the line
driver, the level shifter and the WWL driver is five stages.

Attempts were run with ``signoff sim signoff/kaplinestore.toml decoder
--corner ss,ff -j 2`` on working copies after commit 61104b4. They are
listed in the next table, with the complement literal margin at ff, which
was 0.111 ns before them.

======= =============================================== ====== ========= ===========
Attempt Change                                          ss, ns ff margin Kept
======= =============================================== ====== ========= ===========
1       smaller pFETs on ready, 1 um ready_b inverter   1.427  0.091 ns  yes, with 2
2       literal pull-downs 1 um in place of 0.5 um      1.427  0.128 ns  yes
3       line drivers 24 um, thin pair 14 um, cascode    1.402  0.129 ns  no, reset gap
        36 um, WWL driver 32 um                                          0.032 ns at ff
4       ready received by two inverters                 1.439  0.155 ns  no
5       a-group write lines from wr_i, not wen          none   none      no, wrong rows
                                                                         written (item 86)
6       ready on a low-threshold nFET in the wen NAND   1.375  0.110 ns  yes
7       all three wen NAND nFETs low-threshold          1.366  0.106 ns  no
8       cascode 36 um and WWL driver 32 um on 6         1.369  0.110 ns  no, replica
                                                                         skew 0.163 ns
======= =============================================== ====== ========= ===========

Attempt 3 gained 25 ps for more vwl charge and a reset gap of 32 ps at ff.
Attempts 7 and 8 gained 6 to 9 ps each and were withdrawn. Commit 23e07c5
holds attempts 1, 2 and 6, and the final decoder runs give 1.375 ns at ss.

The row is out of reach on this netlist. From wen to wwl past vdd + 1 V
the write NAND, line driver, level shifter and driver take 0.39 ns at ss,
so wen would have to rise 0.81 ns after clk. The last literal settles 0.64
to 0.70 ns after clk (final decoder run at ss), so the complement literal
margin at ss would fall from 0.319 to about 0.14 ns. The enable gates set
that margin at every corner, and it is 2.9 times smaller at ff, where it
would fall from 0.110 to about 0.05 ns. In this bench at ff ready rises
0.115 to 0.144 ns after the last addr_q, while the flow allows as little
as 0.087 ns (ready_lead_ns at its fast corner), so about 0.02 ns would be
left. The row stays in signoff/pending with 1.375 ns.

86. Write lines without the enable
==================================

Attempt 5 of item 85 fed the a-group write NANDs from wr_i, so that wa would
settle with the literals and only wb would wait for wen. The decoder bench at
ss gave glitch_mv 3049: in the clock-low phase of every write, wwl of every
row of the written b group and of the a group rose to vwl.

Cause: the keepers on ready_b pull the inner nodes of every literal stack to
0 V once ready has fallen, and wr_i stays high until the next edge, so every
a-group write NAND conducted and every wa line rose.

Fix: withdrawn. The write NANDs of both groups take wen, which is low
whenever the keepers are on.

87. Model bench flipping wbl before the write wordline is down
==============================================================

The CI run of commit 954de57 stopped the model bench at ss with "wwl0 is
still at 1.626 V when wbl flips", so model_agreement and bit_error_10y had
no value at ss and sign-off failed.

Cause: the bench flips every wbl to the opposite data 7.5 ns after the write
edge, 2.5 ns after the clock falls, and checks that wwl0 is below 5 % of vwl
0.2 ns before. Since the decoder of that commit holds the row reset until
two gates after wen has fallen and pulls wwl down through a 1.5 um thick
nFET (item 57), the row at ss passes 2.7 V 1.96 ns after the clock falls and
0.15 V only 2.92 ns after it (``signoff sim signoff/kaplinestore.toml model
--corner ss`` on that commit, block run). The macro changes its write data
only after the next rising edge, 5 ns after the clock falls, so the bench,
not the circuit, was early.

Fix: the flip moves to 8.5 ns after the write edge, still with the clock low
and 1.5 ns before the edge at which the macro would change its write data.
The same command then gave margin_error_mv 1.13 at ss.

88. CI over its CPU budget after the routed control block
=========================================================

The CI run of commit 954de57 took 33.9 minutes of wall time on 8 cores and
241.0 core-minutes of CPU, against 27 minutes and 180 core-minutes, and
against 190 core-minutes at commit cd4caea.

Cause: single runs at one corner on commit 954de57 (``signoff sim
signoff/kaplinestore.toml BENCH --corner tt -j 1``, user and system time)
put the macro bench at 9.4 core-minutes a corner, the column bench at 15.5
for its eleven runs, the model bench at 5.6 (ss), aging at 3.3, powerup at
2.0, decoder and offset at 1.5 each and power at 3.3, so the column and
macro benches take more than half. A column run that converges directly
takes 17 s to its operating point and 44 s of transient, but mismatch
samples whose Newton iteration fails fall into ngspice's dynamic gmin
stepping, which took 166 s more in sample 2 at tt. The model bench's first
run, an operating point alone, spent 188 of its 336 s at ss in dynamic and
then true gmin stepping.

Attempts, each on a copy of one run's deck:

======= ========================================== ============= ===========
Attempt Change                                     Result        Kept
======= ========================================== ============= ===========
1       column, itl1 3000 with dynamic stepping    no solution   no
                                                   after 7 min
2       column, itl1 300 and eight fixed (spice3)  58 s against  yes, with 3
        gmin steps                                 183 s, same
                                                   solution
3       column, itl1 100 and eight fixed steps     33 s          yes
4       column, four fixed steps                   fell to       no
                                                   source
                                                   stepping
5       column and macro, device bypass on         61.4 s        no
                                                   against 61.6
6       model start, eight or twenty fixed steps   transient     no
                                                   operating
                                                   point, which
                                                   the bench
                                                   rejects
7       model start, the column bench's nodesets   52 s against  yes
        on the sense tails and the level shifters  188 s at ss
8       model start, latch states as .ic           over 80 s     no
======= ========================================== ============= ===========

Attempts 2 and 3 reach the operating point of the dynamic stepping at every
node but the bistable output latches, which stay low as their nodesets ask.
With attempt 3 the column bench at ss (``signoff sim
signoff/kaplinestore.toml column --corner ss -j 3``) took 15.5 core-minutes
for its twelve runs. Sample 10 took 87 s with fixed steps, and sample 5
(127 s) and the run at vdd 1.98 V (117 s) fell through the fixed steps to
ngspice's source stepping, which converged, against about 67 s for the runs
that converge directly. With attempt 7 the model bench took 3.35
core-minutes at ss and 2.6 at ff. Its output latches then start at their
metastable point, the transistor margins moved by up to 1.9 mV at ss
(margin_error_mv 1.29 against 1.13), and the later runs start from those
nodesets as before.

Fix: attempts 3 and 7, since both reach the operating point of the
stepping they replace at every node but the bistable output latches. The power, powerup and decoder benches reach their
operating points in 11 to 26 s, so stepping costs them little. The rest of the CPU time is
transient time in decks of about 3000 devices (macro, column) and the
fixed sample counts of the specification (ten column and thirty offset
samples at every corner). The CI run of commit b3c91b3 took 32.0 minutes
of wall time and 225.7 core-minutes, which stand in signoff/pending.

89. Offset raised by the private-node capacitors
================================================

The CI run of commit 5ff8dc1 gave offset_sigma 7.37, 6.67, 7.98, 7.28 and
6.37 mV at tt, ss, ff, sf and fs, against the specification's 8 mV, so the
row held at ff by 0.02 mV. The same bench at tt on the parent of commit
dfb5513, before the 1.5 um MIMs of item 47, gave 4.34 mV.

Cause: a capacitor on each private node raises the offset, and the kit's
MIM adds more than an ideal capacitor of the same value. Item 47 chose the
size by the kick and the line margin alone, and the offset bench was not
run on it before CI.

The next table gives the offset bench (``signoff sim
signoff/kaplinestore.toml offset``, 30 samples) and the column bench at tt
(``column --corner tt --samples 0``) on copies of commit 5ff8dc1 with each
capacitor. The first row takes its offset from the parent of dfb5513 and
its kick and margin from item 47, and the 1.5 um row takes the CI run and
margin_mv from the column bench at tt on commit 954de57.

=================== ========== ========== =============== ================
Private-node        Offset tt  Offset ff  kick_mv at tt   margin_mv at tt
capacitor           (mV)       (mV)
=================== ========== ========== =============== ================
none                4.34       not run    20.86 (item 47) 339 (item 47)
ideal 5.4 fF        5.40       6.11       not run         not run
MIM 1.0 um          6.51       6.95       11.91           317.4
MIM 1.2 um          6.85       7.34       9.63            309.1
MIM 1.5 um          7.37       7.98       7.36            295.9
=================== ========== ========== =============== ================

Fix: the 1.0 um MIM, the smallest the kit draws. With it the offset bench
gave 6.04, 6.42 and 5.82 mV at ss, sf and fs, so the row holds with 1.05 mV
at ff, the kick row is met at tt with 11.9 mV, and the column bench at ff
gave sampled_margin_mv 140.5 and kick_mv 216.5, which stays in
signoff/pending.

90. Power over the limit once the control cells carry their layout
==================================================================

The power bench gave 1.069 mW at tt (``signoff sim signoff/kaplinestore.toml
power --corner tt -j 1`` on commit 6570666), against the specification's
1 mW and 0.948 mW in the CI run of commit b3c91b3.

Cause: every bench had simulated the routed kls_ctrl with the kit's cell
netlists, which give each device its W and L only, with no junction area,
perimeter or cell wiring, and without the routed wire. On commit 6570666
each kit cell of kls_ctrl is the kit's own layout extracted by Magic and
each routed net carries its capacitance from the flow's SPEF. The breakdown
bench (``signoff sim sweeps/power.toml power_blocks --corner tt -j 1``) then
put kls_ctrl at 1.752 pJ a read and 2.903 pJ a write, against 0.873 and
1.393 pJ before. A scratch deck of single extracted cells at tt gave about
42 fJ for each clock cycle of a dfrtp_1 whose data holds, against 16.5 fJ
for the kit's netlist, so the eight flops of the cycle count took about
0.34 pJ in every cycle.

Fix, each step on the power bench at tt (the sense and decoder steps were
made on separate branches from commit 806c7d5, so their figures do not add):

========================================================== ======== =========
Step                                                       mW       Commit
========================================================== ======== =========
Control cells extracted, routed wire on every net          1.069    6570666
Output latch as two NOR2 gates, no fight on a flip         1.061    working copy of 6570666
Count in two halves, the upper six bits behind a carry     1.043    806c7d5
gate
Every kit cell of the new netlist extracted                1.040    81a9103
Sense enable chain, done pull-ups and inner reset pFETs    0.997    a5eb355
sized to their loads, sae buffer 5.0/2.5 um
Decoder read enables, replica read select and replica      1.001    e48b6bc
reset window (only in rewrites) cut to their loads
Branches merged, output latch clear without a fight        0.961    4b881cf
========================================================== ======== =========

The decoder attempts were measured by a zero-volt source on each rail
terminal of each decoder device in a copy of the breakdown run. The write
wordline's rise draws no crowbar (the 1.5 um pull-down carries only 4.5 fC
as wwl rises), so the decoder's excess was charge of its own inner nodes.
Attempts left out: sourcing the replica window's nFET on a NOR of wr_b and
rep_i (thin_over_vdd 180.9 mV at ss on the rstr gate), 0.5 um stack keepers
(thin_over_vdd 119.4 mV at ff), a 0.5 um reset-stack nFET in the rows
(replica_skew 0.194 ns at ss), a replica read NAND at three quarters width
and a 14 um replica pull-down (kick_mv 236.7 mV at ff, over a tenth above
216.5 mV), and a 1 um pr pull-down (thin_over_vdd 100.3 mV at fs). In the
sense amplifier a smaller en driver alone brought the tail 6 to 9 ps
earlier, where the kick rises by about 4.4 mV a picosecond at tt, so the
saeb inverter took a 0.3 um nFET to hold the tail as late, and 0.42 um
reset pFETs on orbl and oref raised the offset at ff, so only those on prbl
and pref were cut.

The CI run of commit 82ad2ef gave 0.961 mW (vdd 0.835, vwl 0.126), with
every other row met where it was met with the extracted cells before the
circuit changes; wwl_delay at sf and fs, met with the kit's plain cell
netlists, is missed since the cells were extracted (item 91). Of the listed
misses, kick read 39.65 mV at ff (216.5 mV in the CI run of commit
b3c91b3), thin_device_voltage 2.076 V at ff (2.077 V) and wwl_delay
1.819 ns at ss, against 1.806 ns with the extracted cells before any circuit
change (item 91), so no step worsened a listed miss by a tenth.

91. Control block slower as drawn
=================================

With the extracted control cells the decoder bench at ss found no rise of
rwl_b5 within its window (``signoff sim signoff/kaplinestore.toml decoder
--corner ss -j 1`` on commit 6570666), and wwl_delay_ns read 1.806 ns at ss,
against 1.375 ns with the kit's cell netlists.

Cause: the kit's layouts add junction and wiring capacitance to every
inner node of the flops and gates, so ready and the command outputs arrive
about 0.4 ns later at ss. The release came 4.2 ns after the clock edge at
ss and the row rose after the window's end at 40 ns.

Fix: the release and row-rise measures span the whole read cycle. The
wwl_delay row, a project row already missed at ss, is now missed at ss
(1.816 ns), sf (1.397 ns) and fs (1.364 ns) on commit 806c7d5 and stays in
signoff/pending. The circuits were not changed for it.

92. Reset clearing dout too late
================================

The powerup bench at ss gave dout_reset_max_v 1.334 V against 0.2 V on
commit 806c7d5 (``signoff sim signoff/kaplinestore.toml powerup --corner ss
-j 1``), and 0.142 V on commit 6570666, against 3.1 mV in the CI run of
commit b3c91b3.

Cause: rst_n carries the extracted reset pins and routed wire of kls_ctrl,
so its edge from the bench's inv_2 is slower, and the NOR2 output latch pulls
qb up through two series pFETs, so the clear pFET took longer to win
against the keeper nFET that holds qb low. dout was still falling 1 ns
after the reset.

Fix: rst_n cuts the keeper nFET under qb through a series nFET, so the
clear pFET meets no fight and 1.0 um is enough, and the pull-down that
drives the clears is 1.68 um. The same bench gave 0.089 V at ss and 0.006 V
at fs on a copy of commit eb38287 with the change, and 0.239 V at fs with
the 0.84 um pull-down.
