=====================
Design failures
=====================

Each entry records a failure met while the macro was designed, with its
cause and the fix. Figures name the run that showed them.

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
