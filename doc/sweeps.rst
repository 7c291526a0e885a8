=============================
Recorded sweeps outside CI
=============================

1. Sweeps
=========

Three sweeps run the macro's short benches at conditions that CI does not
cover. The stopped-clock sweep reads the macro after the clock has stood low
for 105 ns, at the five sign-off corners. The crossing sweep runs the column,
decoder, offset and stopped-clock benches at the crossings of the
specification's ranges. The margin sweep runs the column bench with 100
mismatch samples at ss and fs. Each sweep is a make target that runs at most
two ngspice processes at once (SWEEP_JOBS) and writes its runs and table into
build/sweeps/NAME.

Every run below was made on commit 5c19e1f of branch sweeps on 2026-12-25.
That commit holds the drawn core of main and the decoder of commit 78901f8.
kls_core is simulated as extracted and every other block as its schematic,
so signoff labels each row "on the schematic". The decoder, the sense
amplifier and the column bench were being changed on other branches at the
same time, and a figure below stands for this commit only.

The crossing corners are defined in sweeps/crossings.toml and are listed in
the following table.

============ ======= ====== ====== ======== ======== ==============================
Corner       Process vdd    Temp   Res, cap vwl      Crossing
============ ======= ====== ====== ======== ======== ==============================
ss_hot       ss      1.62 V 85 C   high     3.0 V    slow transistors, hot
ff_low       ff      1.62 V 85 C   low      3.6 V    fast and hot at low supply
ss_rc_low    ss      1.62 V 0 C    low      3.0 V    slow transistors, fast passives
ff_rc_high   ff      1.98 V 85 C   high     3.6 V    fast transistors, slow passives
============ ======= ====== ====== ======== ======== ==============================

Slow and cold is the ss sign-off corner itself (1.62 V, 0 C), so it is covered
by the stopped-clock sweep and the ss half of the margin sweep.

2. Clock stopped low
====================

The stopped-clock testbench (benches/stopped.sp) drives the whole macro
through kit inverters. Word 3 is written with 0xAAAA and read back, word 4 is
written with 0x5555 in the last cycle before the stop, the clock then stands
low from 37 to 142 ns, and words 4 and 3 are read. The rows count the 32 bits
of both reads after the stop and take the smaller read-bitline difference from
ref at sense enable in the first read. The bench also prints when wwlr fell
below 1.0 V, counted from the falling clock edge, and the highest wwlr between
60 and 141 ns.

The sweep was run with the following command (time 314 s, 529 core-seconds).

.. code-block:: text

   make stopped-clock
   signoff sim sweeps/crossings.toml stopped --corner tt,ss,ff,sf,fs -j 2 \
       --out build/sweeps/stopped-clock

The figures per corner are given in the following table. The stored 0 sets
the margin at every corner.

====== ============== ============= ============ ========== ========== ========
Corner wwlr end       wwlr in stop  Bits correct ref - rbl0 rbl1 - ref Result
                                                 (stored 1) (stored 0)
====== ============== ============= ============ ========== ========== ========
tt     2.60 ns        6 uV          32           668 mV     326 mV     met
ss     3.52 ns        13 uV         32           538 mV     246 mV     met
ff     2.23 ns        19 uV         32           694 mV     357 mV     met
sf     3.38 ns        7 uV          32           560 mV     254 mV     met
fs     3.04 ns        20 uV         32           589 mV     283 mV     met
====== ============== ============= ============ ========== ========== ========

Both rows are met at every corner (stopped_read 32 bits, stopped_margin
246 mV at ss against at least 80 mV).

The first run of the bench, with word 3 read in the last cycle before the
stop, gave no figure at any corner. Its measure of the wwlr fall found
nothing, so signoff rejected the run. Since commit c55b06d the replica is
written in every write cycle through a copy of a data row, and wwlr never
moves in a read. The stopped clock therefore only matters after a write, and
the bench now stops the clock right after one. wwlr then falls 2.2 to 3.5 ns
after the clock edge and stays at vss through the stop, because the row reset
rstr is held while the clock is low. The finding of the design review on the
stopped clock (S-2) no longer applies to this decoder.

3. Corner crossings
===================

The crossing sweep was run in three parts. The first command below was the
make target at commit 5c19e1f. Its column runs all failed in their post
script, and its offset runs gave no row, so the column bench was run again
with a corrected post script in a working copy, and the offset bench was run
again with its samples. The make target now runs the offset bench as in the third command, and the other three benches as in the first.

.. code-block:: text

   signoff sim sweeps/crossings.toml column decoder offset stopped \
       --corner ss_hot,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 2 \
       --out build/sweeps/crossings
   signoff sim sweeps/crossings.toml column \
       --corner ss_hot,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 1 \
       --out build/sweeps/crossings-column
   signoff sim sweeps/crossings.toml offset \
       --corner ss_hot,ff_low,ss_rc_low,ff_rc_high -j 1 \
       --out build/sweeps/crossings-offset

The three runs took 558 s, 405 s and 472 s of wall time.

3.1 Column
----------

The committed post script of the column bench (benches/column_post.py) looks
up the storage nodes by their schematic names (v(xcore.xarray.xc0_1.sn) and
v(xcore.xreplica.xref0.sn)). The extracted core flattens them to
v(xcore.xarray_xc0_1_sn) and v(xcore.xreplica_xref0_sn), so every column run
stopped in its post script with no figure. The figures below come from the
second command, with only those two names changed in an uncommitted copy of
the script. The post script is owned by the sense amplifier work, where the
same change is in progress.

The column figures at each crossing are listed in the following table. The
margin is the smaller read-bitline difference from ref of both stored values
without mismatch, which no row judges here because margin_mismatch is a
sampled row. sn_read is a stored 1 during its read. The kick and replica
match rows are judged at the corner itself, and replica_high_vdd on a second
run of the corner at vdd 1.98 V.

========== ======== ======== ============= =============== =======
Corner     margin   kick     replica match replica at 1.98 sn_read
========== ======== ======== ============= =============== =======
ss_hot     185.7 mV 5.3 mV   29.4 mV       202.7 mV        0.899 V
ff_low     219.3 mV 29.9 mV  6.1 mV        332.0 mV        0.966 V
ss_rc_low  244.1 mV 5.4 mV   22.4 mV       240.2 mV        0.928 V
ff_rc_high 331.4 mV 208.8 mV 43.5 mV       331.4 mV        1.278 V
Limit               20 mV    30 mV         80 mV
========== ======== ======== ============= =============== =======

The kick row is missed at ff_low (29.9 mV) and ff_rc_high (208.8 mV), and the
replica_match row at ff_rc_high (43.5 mV). replica_high_vdd is met at every
crossing (202.7 mV at ss_hot). The runs at vdd 1.98 V also print the kick and
the replica offset, which no row judges there. They are given in the
following table because they show both figures growing with the supply.

========== ========= ===============
Corner     kick      replica offset
at 1.98 V
========== ========= ===============
ss_hot     47.7 mV   52.8 mV
ff_low     181.3 mV  33.2 mV
ss_rc_low  113.4 mV  30.5 mV
========== ========= ===============

3.2 Decoder
-----------

The decoder figures at each crossing are listed in the following table. The
thin-device voltage is the largest voltage between two terminals of any
thin-oxide device of the decoder over the whole run.

========== ========= ======== ======== ========= ====================================
Corner     wwl delay rwl rise glitch   thin max  Worst thin device
========== ========= ======== ======== ========= ====================================
ss_hot     1.192 ns  26.7 mV  1.62 mV  1.954 V   xdec.xnl4, drain-source, 70.57 ns
ff_low     0.822 ns  31.1 mV  2.35 mV  1.981 V   xdec.xpd6.xn1, drain-source, 55.55 ns
ss_rc_low  1.159 ns  24.4 mV  1.63 mV  1.997 V   xdec.xpl6, drain-source, 57.49 ns
ff_rc_high 0.637 ns  28.4 mV  3.12 mV  2.385 V   xdec.xpd6.xn1, drain-source, 55.43 ns
Limit      1.2 ns    50 mV    100 mV   1.95 V
========== ========= ======== ======== ========= ====================================

wwl_delay and rwl_rise are met at every crossing. wwl_delay at ss_hot is
8 ps inside its limit, the closest of any row in this sweep.
thin_device_voltage is missed at all four crossings. row_glitch gave no
verdict: signoff takes a glitch of 1.6 to 3.1 mV against a 100 mV limit for a
unit error and asks for the bench to declare it with as_printed, which is set
in signoff/kaplinestore.toml.

The saved waveforms show two causes of the thin-device overvoltage. At
ff_rc_high the two address literals of predecoder 6 (a2_b and addr_q3) fall
together while wle is low, and gate coupling drives the isolated nodes of its
NAND stack to -0.42 V (m1) and -0.48 V (m2), so xn1 sees 2.38 V. At ss_hot the
rising row reset rst couples through the long gates of the first stage of the
rst delay line and lifts sl4 to 1.954 V on a 1.62 V rail. Note also that the
row's 1.95 V limit lies below the 1.98 V top of the core supply, so a thin
device with the full rail across it misses the row at ff_rc_high and at the
ff sign-off corner, whatever the transients do.

3.3 Sense amplifier offset
--------------------------

With --samples 0 the offset bench ran once per corner without mismatch
(0.03 mV, the resolution of its bisection) and gave no row, because its only
row is a sigma. That is a silent skip, so the make target now runs the offset
bench on its own with the row's 30 samples. The results are listed in the
following table.

========== ============ ===================== ========
Corner     Offset sigma Sample range          Result
========== ============ ===================== ========
ss_hot     4.45 mV      -12.9 to 8.4 mV       met
ff_low     4.79 mV      -14.4 to 8.1 mV       met
ss_rc_low  4.45 mV      -12.5 to 8.3 mV       met
ff_rc_high 5.06 mV      -15.6 to 9.2 mV       met
Limit      8 mV
========== ============ ===================== ========

3.4 Clock stopped low
---------------------

The stopped-clock bench at the crossings gave the results in the following
table, from the first command of section 3.

========== ========= ============ ========== ========== ========
Corner     wwlr end  Bits correct ref - rbl0 rbl1 - ref Result
========== ========= ============ ========== ========== ========
ss_hot     3.79 ns   32           400 mV     194 mV     met
ff_low     2.91 ns   32           506 mV     231 mV     met
ss_rc_low  3.52 ns   32           496 mV     252 mV     met
ff_rc_high 2.24 ns   32           778 mV     354 mV     met
========== ========= ============ ========== ========== ========

wwlr stayed below 20 uV through the stop at every crossing. The smallest
margin is 194 mV at ss_hot, where the stored 1 reads weakest.

4. Column margin with 100 samples
=================================

A first run of one corner with two samples timed the column bench.

.. code-block:: text

   signoff sim signoff/kaplinestore.toml column --corner ss --samples 2 -j 2 \
       --out build/sweeps/margin-estimate

Its four runs (nominal, vdd 1.98 V and two samples) took 139 s of wall time
at -j 2, about 35 s each. make margin-100 makes 204 runs (100 samples, the
nominal run and the 1.98 V run at each of ss and fs), which was estimated at
about 118 minutes at -j 2. The target was therefore not run, and the ss half
was run on its own with the following command.

.. code-block:: text

   signoff sim signoff/kaplinestore.toml column --corner ss --samples 100 -j 2 \
       --out build/sweeps/margin-100-ss

It took 2964 s of wall time (5428 core-seconds), so the fs half will take
about as long. Both runs used the corrected post script of section 3.1. The
results at ss are listed in the following table.

================ =================================== ============== ======
Row              Figure                              Limit          Result
================ =================================== ============== ======
margin_mismatch  220.5 mV, lowest of 100 (sample 86) at least 80 mV met
kick             5.05 mV                             at most 20 mV  met
replica_match    20.0 mV                             at most 30 mV  met
replica_high_vdd 236.0 mV                            at least 80 mV met
================ =================================== ============== ======

The 100 margins have a mean of 236.7 mV and a sigma of 5.9 mV, so the
lowest sample lies 2.7 sigma below the mean and the limit about 26 sigma
below it. The replica offset, which replica_match judges only without
mismatch, has a mean of 20.1 mV and a sigma of 5.2 mV over the samples, and
2 of the 100 samples exceed 30 mV (highest 35.4 mV). The 1.98 V run printed
a kick of 117.1 mV and a replica offset of 36.7 mV, which no row judges
there. The fs half has not been run.

5. Where the blocks stop working
================================

The sweeps point to the following faults and mends. No circuit was changed
here.

* Sense amplifier kick (kls_sense). The kick stays near 5 mV on slow
  transistors at 1.62 V but reaches 30 mV at ff_low and 209 mV at
  ff_rc_high. On slow transistors at 1.98 V it is 117 mV at 0 C with high
  passives (section 4), 113 mV at 0 C with low passives and 48 mV at 85 C.
  It therefore grows with the supply, with fast transistors and in the cold,
  and hardly with the passives. This matches the cause recorded
  in signoff/pending (gate charge of the input pair pulled from the private
  nodes once the tail turns on). The mend must hold at 1.98 V on fast
  transistors, for example more private-node capacitance against the pair's
  gate charge, or isolation that is complete before the tail conducts.
* Replica level (kls_decoder write replica and kls_replica). The replica 1
  ends 29 mV above a data 1 at ss_hot and 44 mV at ff_rc_high, up to 53 mV
  in the 1.98 V runs, and above 30 mV in 2 of 100 mismatch samples at ss.
  Part of the gap can come from the column bench itself, where the data
  cell is written one cycle before the replica and so droops for 10 ns
  longer. The rest points to a replica write that ends later, or loses less
  to the wwl fall, than a data write at high vdd, and the mend is a replica
  write whose end tracks the data row's at 1.98 V.
* Thin-oxide stress in the decoder. Internal nodes of the predecoder stacks
  undershoot vss when both literals fall with wle low, and the first stage of
  the rst delay line overshoots vdd. A stack ordered so that no node is left
  floating while its gates fall, and a first delay stage with short gates,
  would remove both. The row's limit of 1.95 V cannot be met at 1.98 V and
  needs its reason checked against the specification.
* wwl_delay at ss_hot is 1.192 ns against 1.2 ns, so slow and hot at 1.62 V
  is where the write path will stop first.

6. Decoder crossings after the thin-device fixes
================================================

The decoder of branch power (design failures, items 21 and 22) was merged
after the sweeps above, so the decoder bench was run again at the four
crossings on main at commit 65f1a95, with the following command (about 7
minutes of wall time).

.. code-block:: text

   signoff sim sweeps/crossings.toml decoder \
       --corner ss_hot,ff_low,ss_rc_low,ff_rc_high -j 2 --out build/xdec

The figures are listed in the following table. thin over vdd is the largest
thin-device voltage less the corner's vdd.

========== ========= ======== ======== ========= ============= ==========================
Corner     wwl delay rwl rise glitch   thin max  thin over vdd Worst thin device
========== ========= ======== ======== ========= ============= ==========================
ss_hot     1.196 ns  26.7 mV  1.75 mV  1.791 V   171 mV        xdec.xpd6.xn1, drain-source
ff_low     0.823 ns  30.8 mV  2.43 mV  1.756 V   136 mV        xdec.xpd6.xn1, drain-source
ss_rc_low  1.167 ns  24.4 mV  1.64 mV  1.847 V   227 mV        xdec.xpd6.xn1, drain-source
ff_rc_high 0.640 ns  28.9 mV  3.24 mV  2.123 V   143 mV        xdec.xna2, gate-source
Limit      1.2 ns    50 mV    100 mV   1.95 V
========== ========= ======== ======== ========= ============= ==========================

Every row is met at ss_hot, ff_low and ss_rc_low. thin_device_voltage is
missed at ff_rc_high (2.123 V), where vdd is 1.98 V, above the kit's 1.95 V,
as at the ff sign-off corner. wwl_delay at ss_hot is now 4 ps inside its
limit, still the closest figure of the decoder. The stack node of predecoder
6 still undershoots vss by up to 0.23 V, so the thin devices see up to
227 mV beyond their own rail. The column, offset and stopped-clock crossings
were not run again after the merge; their figures above stand for commit
5c19e1f only.

7. Column crossings on the final circuits
=========================================

The column bench was run again at the four crossings once the decoder and
the column bench's data background (design failures, item 25) were merged,
on main at commit be3f83b, whose circuits are those of the CI run of commit
2de940c. The command was the following (3.6 minutes of wall time).

.. code-block:: text

   signoff sim sweeps/crossings.toml column \
       --corner ss_hot,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 2 --out build/xcol

The figures are listed in the following table. The margin is the smaller
read-bitline difference from ref of both stored values, and the sampled
margin the smaller latch input difference 100 ps after sae.

========== ======== ======== ========= ============= =====================
Corner     margin   sampled  kick      replica match replica_high_vdd run
========== ======== ======== ========= ============= =====================
ss_hot     165.7 mV 156.3 mV 6.0 mV    34.4 mV       189.4 mV
ff_low     214.4 mV 180.5 mV 11.6 mV   4.5 mV        327.6 mV
ss_rc_low  231.7 mV 209.5 mV 5.3 mV    7.3 mV        235.7 mV
ff_rc_high 319.1 mV 112.0 mV 198.7 mV  18.0 mV       319.1 mV
Limit      80 mV    80 mV    20 mV     30 mV         80 mV
========== ======== ======== ========= ============= =====================

Two rows are missed. kick reads 198.7 mV at ff_rc_high, the same failure as
at the ff sign-off corner (pending with its attempts). replica_match reads
34.4 mV at ss_hot (slow process, 1.62 V, 85 C): the replica storage node
holds 0.983 V against 1.017 V for the data 1. The replica 1 is written 0.10
to 0.29 ns shorter than a data 1 (decoder section). That shortfall would
cost most where the written level is still rising as wwl falls, as on slow,
hot transistors at 1.62 V, but the waveforms of this run were not examined
to confirm it. Both cases are listed in signoff/pending under crossings. Every
other row is met, and margin_zero at ss_hot (165.7 mV) is the smallest line
margin of any crossing.

8. Clock stopped low on the final circuits
==========================================

The stopped-clock bench was run again at the five sign-off corners and the
four crossings on the same commit as section 7, with the following command
(8.8 minutes of wall time).

.. code-block:: text

   signoff sim sweeps/crossings.toml stopped \
       --corner tt,ss,ff,sf,fs,ss_hot,ff_low,ss_rc_low,ff_rc_high -j 2 --out build/xstop

The figures are listed in the following table. wwlr end is counted from the
falling clock edge that starts the stop, and wwlr in stop is its highest
level through the stop.

========== ========= ============ ============ ========
Corner     wwlr end  wwlr in stop Bits correct Margin
========== ========= ============ ============ ========
tt         2.16 ns   8 uV         32           314 mV
ss         3.14 ns   8 uV         32           223 mV
ff         1.79 ns   9 uV         32           352 mV
sf         2.78 ns   9 uV         32           234 mV
fs         2.47 ns   26 uV        32           270 mV
ss_hot     3.48 ns   7 uV         32           170 mV
ff_low     2.18 ns   20 uV        32           227 mV
ss_rc_low  2.77 ns   10 uV        32           238 mV
ff_rc_high 2.03 ns   16 uV        32           342 mV
Limit                             32           80 mV
========== ========= ============ ============ ========

Both rows are met everywhere. The smallest margin is 170 mV at ss_hot.

9. Column margin with 100 samples at fs
=======================================

The fs half of the margin sweep was run on the final circuits (commit
4a80db7, the circuits of the CI run of commit 2de940c) with the following
command. It took 22.4 minutes of wall time and 127 core-minutes.

.. code-block:: text

   signoff sim signoff/kaplinestore.toml column --corner fs --samples 100 -j 6 \
       --out build/sweeps/margin-100-fs

The results are listed in the following table.

================ =================================== ============== ======
Row              Figure                              Limit          Result
================ =================================== ============== ======
margin_mismatch  236.2 mV, lowest of 100 (sample 69) at least 80 mV met
kick             7.8 mV                              at most 20 mV  met
sampled_margin   215.7 mV                            at least 80 mV met
replica_match    9.4 mV                              at most 30 mV  met
replica_high_vdd 351.9 mV                            at least 80 mV met
================ =================================== ============== ======

The 100 margins have a mean of 256.6 mV and a sigma of 5.4 mV. Over the
samples the kick stays at or below 10.1 mV and the sampled margin at or
above 199.1 mV. The replica offset, which replica_match judges only on the
nominal run, has a mean of 14.6 mV and a sigma of 11.9 mV, and 12 of the
100 samples exceed 30 mV (highest 52.9 mV). This is listed in
signoff/pending. The ss half (section 4) ran on the earlier commit 5c19e1f
and was not repeated.

10. Crossings on the circuits with the write enable
===================================================

The whole crossing sweep was run again once the decoder's write enable
(design failures, item 35) was in, on a clone of commit c32372d with the
following command, in 17 minutes of wall time.

.. code-block:: text

   make crossings SWEEP_JOBS=2

The column figures are listed in the following table. The runs at 1.98 V
are the replica_high_vdd runs of each crossing.

========== ======== ======== ============= =============== ================
Corner     margin   kick     replica match replica at 1.98 kick at 1.98
========== ======== ======== ============= =============== ================
ss_hot     166.5 mV 6.1 mV   28.8 mV       187.7 mV        8.3 mV
ff_low     213.4 mV 6.1 mV   2.1 mV        320.3 mV        209.5 mV
ss_rc_low  231.9 mV 5.2 mV   2.0 mV        232.9 mV        9.5 mV
ff_rc_high 313.1 mV 228.3 mV 21.5 mV       313.1 mV        228.3 mV
Limit               20 mV    30 mV         80 mV
========== ======== ======== ============= =============== ================

The decoder and offset figures are listed in the next table.

========== ========= ======== ========= ============= ==================== ============
Corner     wwl delay rwl rise thin max  thin over vdd Worst thin device    Offset sigma
========== ========= ======== ========= ============= ==================== ============
ss_hot     1.206 ns  26.8 mV  1.777 V   157 mV        xdec.xpd6.xn1, d-s   4.52 mV
ff_low     0.833 ns  31.2 mV  1.759 V   139 mV        xdec.xpd6.xn1, d-s   4.79 mV
ss_rc_low  1.172 ns  24.4 mV  1.832 V   212 mV        xdec.xpd2.xn1, d-s   4.45 mV
ff_rc_high 0.648 ns  28.3 mV  2.120 V   140 mV        xdec.xna0, g-s       5.06 mV
Limit      1.2 ns    50 mV    1.95 V                                       8 mV
========== ========= ======== ========= ============= ==================== ============

The unselected-row glitch lay between 1.6 and 3.5 mV. The stopped-clock
bench read all 32 bits at every crossing, with its smallest margin 170.7 mV
at ss_hot, and wwlr stayed below 16 uV through the stop.

Three rows are missed. The kick is missed at ff_rc_high (228.3 mV) as at
the ff sign-off corner, and at vdd 1.98 V on ff_low. thin_device_voltage is
missed at ff_rc_high, where vdd is 1.98 V. wwl_delay at ss_hot is 1.206 ns,
6 ps over its limit. It was 1.196 ns in section 6, before the write enable,
which also moved the ss sign-off figure from 1.167 to 1.173 ns. replica_match is now met at
every crossing (28.8 mV at ss_hot against 34.4 mV before), and the make
target exits with an error because of the three missed rows.
