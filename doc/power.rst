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
The specification sets the limit at tt (1.8 V, 3.3 V, 27 C).

2. Breakdown by block
---------------------

The breakdown testbench (benches/power_blocks.sp) is the power bench with one
supply source for each block and rail, so it takes the same stimulus, data
and extracted core. The following table gives its figures from
``signoff sim sweeps/power.toml power_blocks --corner tt`` (extracted
kls_core, the other blocks as schematics). The core holds the array, the
bitline precharge and the replica column.

=========== ======== ======== =================================================
Block       vdd (mW) vwl (mW) Main use
=========== ======== ======== =================================================
kls_ctrl    0.085    -        Input flops, clocked in every cycle
kls_decoder 0.333    0.214    Predecoder lines, read wordlines, write wordlines
kls_core    0.130    -        Read-bitline, reference and timing-line restore
kls_wdrv    0.058    -        Write bitlines, all 16 toggled in every write
kls_sense   0.309    -        16 StrongARM latches and outputs, reads only
kls_saegen  0.046    -        sae and rel, reads only
Total       0.962    0.214    1.176 mW in all
=========== ======== ======== =================================================

The power bench itself gave 1.173 mW (vdd 0.959 mW, vwl 0.214 mW) from
``signoff sim signoff/kaplinestore.toml power --corner tt``, against the
limit of 1 mW. The design as handed to this landing gave 1.138 mW on the
same bench. The write enable wlew, which replaced wen (design failures,
item 29), gives 1.180 mW (vdd 0.967 mW, vwl 0.213 mW) on commit 75ab520,
against 1.177 mW for its parent on the same command.

3. Energy per cycle
-------------------

The design as it stood before the changes in design failures, items 21 and
22, was split further. Integrated over single cycles of its breakdown run at
tt (1.140 mW in all), a write cost 4.2 pJ from vwl and a read 0.05 pJ, so no
vwl node moves in a read. A read cost 6.2 pJ in kls_sense, 3.8 pJ in the
decoder's vdd and 1.9 pJ in the core, and a write 2.4 pJ in the decoder's vdd
and 1.2 pJ in kls_wdrv.

A scratch copy of that run put a zero-volt source on each group of decoder
devices. The following table lists the groups above 0.02 mW.

============================== ========= ======== ==========
Group                          Write pJ  Read pJ  Average mW
============================== ========= ======== ==========
Row write drivers (vwl)        2.78      0.04     0.141
Write replica row (vwl)        1.39      0.01     0.070
Predecoder lines               0.67      0.52     0.060
Rows (vdd), read path          0.01      1.03     0.052
Wordline enable chain          0.38      0.39     0.038
Read enable                    0.32      0.40     0.036
Level-shifter foot             0.17      0.53     0.035
Replica predecoder line        0.31      0.28     0.030
Read replica row (vdd)         0.01      0.50     0.025
============================== ========= ======== ==========

Each vwl figure is close to the charge of its wordline and driver gate, so
neither driver fights for long. The reset of drv_b overlaps the driver's
nFET for about 0.5 ns and adds roughly 0.1 pC a write at tt. The foot is now
gone, but the write lines, the wen driver and the inner-node keepers and
capacitors that hold the thin devices within their rating cost as much again.

4. Remaining excess
-------------------

The limit is missed by 0.17 mW. The sense amplifiers take 0.31 mW. Every
stored-1 read bitline and the reference keep falling for about 1.1 ns after
sae, until rel ends the read, and all input flops of kls_ctrl are clocked in
every cycle. The decoder's vwl share is close to the charge of its
wordlines, and its vdd share rose by 0.03 mW in this landing for the
keepers, capacitors and write lines that keep its thin devices within their
rating. The row stays in signoff/pending with the figure.
