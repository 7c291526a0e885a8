.. =============================================================================
.. model.rst    read-margin model of the gain cell
.. =============================================================================

Read-margin model
=================

1. Design
---------

The model predicts the read-bitline difference from ref at sense enable
(sae) for a stored 1 and a stored 0 after a hold, and the ten-year bit-error
estimate of the 256-bit array. It is python/kls/model.py (numpy and scipy).
The command bench model (benches/model.py) takes every parameter from block
runs at the corner it is given, evaluates the model at the specification's
10 us hold and compares it with a transistor read after the same hold, on
the same netlists, in the same command. kls_core is its extraction by Magic
(capacitance only) and every other block its schematic.

Every prediction starts from the bench's own read of a column just after
its write (the baseline) and moves it by what the hold changes. The
storage-node (SN) level that the read finds is

.. code-block:: text

   V_held = V_written + dV_wwl + dV_wbl

   C_1 dV_1/dt - C_10 dV_0/dt = I_1(V_1)        stored 1, wbl at 0
   C_0 dV_0/dt - C_10 dV_1/dt = I_0(V_0)        stored 0, wbl at vdd

where V_written is the SN as wwl starts to fall, dV_wwl the step as wwl
falls and dV_wbl the step as wbl takes the opposite data. I(V) is the
current into the node in hold, C its total capacitance and C_10 the
capacitance between the two nodes, which sit side by side in row 0. The pair
is integrated over the hold from V_held (scipy LSODA). The stored 0 starts
about 0.5 V below vss, where its junction conducts, so the system is stiff.

The read then gives

.. code-block:: text

   V_sae  = V_sae,base + (V_T - V_held) + S(V_T) - S(V_held)
   rbl    = rbl_base + B(V_sae) - B(V_sae,base) + rbl_rate dt_sae r_cell
   swing  = vdd - rbl
   margin = +/-(swing - (vdd - ref)) - offset - aging

with S the read-wordline step against the held level and B the rbl at sae
against the SN at sae, both measured on a table row. The margin of a stored 1
takes the plus sign and that of a stored 0 the minus sign. offset is zero
for the comparison with the transistors, and aging is zero there too,
because the transistor run is fresh.

The four replica cells of ref and the four of the timing line are data cells
written in every write cycle, and their write bitline stays at vdd in the
hold. Their SN V_r is integrated like a data node (its own leakage and
capacitance, no coupling). Each replica cell's read current is taken to
scale as the swing that B gives a data cell at the same level, so

.. code-block:: text

   r      = (vdd - B(V_r,sae after)) / (vdd - B(V_r,sae base))
   dt_sae = t_discharge (1/r - 1)
   ref    = ref_start - r (ref_start - ref_base) + ref_rate dt_sae

where t_discharge runs from rwlr_b falling to the first stage of the trip
detector switching. The detector and kls_saegen delays do not scale. r_cell
is the same swing ratio for the column's own cell, so that a weaker cell
falls more slowly after sae.

The sense offset enters the bit-error estimate as a spread. Its sigma is

.. code-block:: text

   sigma_os = sqrt( sum_i (s_i sigma_Vth,i)^2 )

with s_i the offset sensitivity of each sense device (mV of offset per mV of
threshold) and sigma_Vth,i the kit's own threshold mismatch at its size. The
ten-year aging drift is the guard of the specification, 10 mV per device at
full stress scaled by its stressed duty and its |Vgs|/1.98 V, times the same
sensitivities, with one value held. The larger magnitude of the two held
values is taken.

The SN kT/C term is an estimate from ngspice .noise, labelled as one in the
code and in the bench's output. The kit gives a fully-on nfet_g5v0d10v5
negative thermal noise, so .noise reads low or NaN through the write device
as it writes. The noise run therefore leaves the write device off, where it
holds the node's hold capacitance, and places a plain (not kit) resistor of
the device's on-resistance at the write bias beside it. The resistor's
4kT/R over the node's bandwidth integrates to kT/C of the hold capacitance,
whatever its value. The bench prints sqrt(kT/C) of the AC capacitance beside
it as a check.

2. Parameters
-------------

Every parameter comes from a run of the bench at the corner, as listed in
the next table. The column runs contain the extracted kls_core, the
kls_decoder with its real wordline drivers and level shifters, 16 kls_wdrv,
16 kls_sense with 20 fF on dout and kls_saegen, fed by kit inverters from
bench edges of 100 ps, with vdd and vwl through 1 ohm.

+---------------------------+------------------+---------------------------------------------------+
| Parameter                 | Run              | Measure                                           |
+===========================+==================+===================================================+
| V_written, dV_wwl, dV_wbl | block            | SN of columns 0 (1) and 1 (0) of row 0, written   |
|                           |                  | 0x5555 through kls_wdrv and the decoder's wwl     |
|                           |                  | driver; wwl at 90 % of its peak on the way down,  |
|                           |                  | 0.2 ns before wbl flips, and as rwl_b falls       |
+---------------------------+------------------+---------------------------------------------------+
| Baseline read             | block            | SN and rbl at sae, rbl slope at sae, ref before   |
|                           |                  | the read and at sae, ref slope, read of row 0     |
+---------------------------+------------------+---------------------------------------------------+
| S and B tables            | block            | Read of row 1, whose 16 SNs start at table levels |
|                           |                  | from -0.25 to 1.0 vdd, with the baseline points   |
+---------------------------+------------------+---------------------------------------------------+
| V_r, t_discharge          | block            | Replica SN (xref0) before the read and at sae,    |
|                           |                  | rwlr_b falling to the detector's first stage      |
+---------------------------+------------------+---------------------------------------------------+
| I(V) of each node         | cells            | DC sweep from -0.5 to 1.1 vdd of a source on the  |
|                           |                  | SN, every element on the node copied from the     |
|                           |                  | extracted core, other nets at their hold levels   |
+---------------------------+------------------+---------------------------------------------------+
| C and C_10                | cells            | AC at 1 MHz at 11 levels from -0.45 to 1.0 vdd    |
+---------------------------+------------------+---------------------------------------------------+
| d ln I / dV_g             | cells            | DC sweeps with wwl at +10 mV and -10 mV           |
+---------------------------+------------------+---------------------------------------------------+
| Write on-resistance       | cells            | DC slope with wwl at vwl and the SN at 0.75 vdd   |
+---------------------------+------------------+---------------------------------------------------+
| kT/C (estimate)           | ktc              | .noise at the stored 1, as in section 1           |
+---------------------------+------------------+---------------------------------------------------+
| s_i                       | coarse, nominal, | Offset bisection of the aging bench, each device  |
|                           | shift_*          | on the latch's signal nets (channel on rbls,      |
|                           |                  | refs, prbl, pref, orbl or oref) shifted by 5 mV   |
+---------------------------+------------------+---------------------------------------------------+
| Duty and mean abs(Vgs)    | stress1, stress0 | Stress transient of the aging bench, driven by    |
|                           |                  | the block run's own rbl, ref and trip waveforms   |
+---------------------------+------------------+---------------------------------------------------+
| sigma_Vth                 | none             | The kit's delvto expression of each model         |
|                           |                  | (libs.tech/combined/continuous/models_fet.spice)  |
|                           |                  | evaluated at one sigma, with the matching         |
|                           |                  | constants sw_mm_vth0_* of models_global.spice     |
+---------------------------+------------------+---------------------------------------------------+

The block run writes row 0 in its first cycle, reads it in the second and
reads row 1 in the third. The transistor run writes row 0 in the same way,
stops the clock low for the hold and reads row 0. Both put 1.3 V on rows 2
to 15, the column bench's background, and the row 1 levels from the
operating point. Row 1 holds its low levels in the stored-1 columns, so that
no row-1 cell conducts into a falling rbl, and columns 0 and 1 of row 1 sit
at the level of their own wbl in the hold, where they stay still and do not
couple into the two compared cells.

Both runs share their setup, so that they differ only after the write:

* The controls wr, rd and addr_q0 settle 1 ns before each clock edge. With
  the column bench's timing, 0.3 ns after the edge, the decoder fired row 0's
  wwl at the start of the read at ff and wrote the opposite data into it.
* wbl takes the opposite data 0xAAAA with the clock low, 8.5 ns after the
  write edge and 1.5 ns before the next, once wwl has fallen at every corner
  (design failures, item 87).
* gmin is 1e-15 S. The default puts 1 pA/V across every junction, several
  times the write device's off current at ff. The operating point at that
  gmin starts from nodesets (file nodeset.inc) of an operating-point run.
  That run tries Newton at 1e-8 S and, where Newton fails, gmin stepping to
  1e-8 S (30 to 90 s), and only then Newton at 1e-10, 1e-7, 1e-9 and 1e-6 S.
  A failed Newton without stepping falls into ngspice's transient operating
  point, which made no progress in 10 minutes on the decoder of section 6
  (ff). Nodesets on the sense tails and the level shifters' stacked nodes,
  as in the column bench, cut the stepping at ss from 188 s to 52 s. The
  output latches then start at their metastable point, whatever their own
  nodesets ask, and the first read sets them (design failures, item 88).
* trtol is 2, so that the truncation error, not the 20 ns largest step, sets
  the step in both runs. The hold run's largest step is a 500th of the hold.

3. Agreement at the five corners
--------------------------------

Each corner was run once, one at a time, with the following command at
commit f472392 (CORNER for tt, ss, ff, sf and fs).

.. code-block:: text

   signoff sim signoff/kaplinestore.toml model --corner CORNER -j 1 --out build/final_CORNER

The figures are listed in the next table. Margins are in mV, the error is
the larger magnitude of model minus transistors over both values, and the
bit error is its decimal logarithm.

+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+
| Corner | Model  | Transistors | Model  | Transistors | Error | Hold   | Bit error | Offset | Aging  | kT/C  | CPU |
|        | 1 (mV) | 1 (mV)      | 0 (mV) | 0 (mV)      | (mV)  | margin | (log10)   | sigma  | drift  | (uV)  | (s) |
|        |        |             |        |             |       | (mV)   |           | (mV)   | (mV)   |       |     |
+========+========+=============+========+=============+=======+========+===========+========+========+=======+=====+
| tt     | 640.56 | 639.68      | 293.35 | 291.75      | 1.60  | 293.35 | -140.1    | 5.64   | 0.76   | 550.3 | 162 |
+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+
| ss     | 632.92 | 638.04      | 220.16 | 219.35      | 5.12  | 220.16 | -80.8     | 5.34   | 0.81   | 490.2 | 144 |
+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+
| ff     | 646.21 | 645.15      | 321.64 | 319.81      | 1.83  | 321.64 | -371.0    | 6.18   | 0.73   | 643.5 | 141 |
+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+
| sf     | 588.53 | 591.47      | 222.93 | 223.08      | 2.94  | 222.93 | -84.3     | 5.66   | 0.70   | 601.8 | 148 |
+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+
| fs     | 541.29 | 545.06      | 257.87 | 260.07      | 3.77  | 257.87 | -96.5     | 5.49   | 0.74   | 524.3 | 137 |
+--------+--------+-------------+--------+-------------+-------+--------+-----------+--------+--------+-------+-----+

Both transistor reads were correct at every corner (transistor_bits = 2). The
locked row model_agreement (at most 10 mV) and the project row
model_hold_margin (at least 80 mV at ff) are met.

The terms of the prediction at ff are given in the next table, in mV.

+------------------------------+----------+----------+
| Term                         | Stored 1 | Stored 0 |
+==============================+==========+==========+
| Written level                | 1765.94  | -66.56   |
+------------------------------+----------+----------+
| wwl step                     | -262.78  | -442.43  |
+------------------------------+----------+----------+
| wbl step                     | -20.27   | 52.12    |
+------------------------------+----------+----------+
| Droop over 10 us             | 2.66     | 285.78   |
+------------------------------+----------+----------+
| Read-wordline step           | -258.68  | -57.50   |
+------------------------------+----------+----------+
| Sense timing                 | -0.06    | 0.01     |
+------------------------------+----------+----------+
| Swing of rbl at sae          | 933.82   | -34.03   |
+------------------------------+----------+----------+
| Swing of ref at sae          | 287.61   | 287.61   |
+------------------------------+----------+----------+
| Offset (nominal)             | 0        | 0        |
+------------------------------+----------+----------+
| Aging (fresh)                | 0        | 0        |
+------------------------------+----------+----------+
| Margin                       | 646.21   | 321.64   |
+------------------------------+----------+----------+

The SN levels that the transistors reach before the read after 10 us agree
with the model's within 4 mV at every corner. Most of the hold's effect is the
stored 0, which sits 0.44 to 0.57 V below vss once wwl has fallen and rises
by 83 to 286 mV in 10 us through its forward-biased junction. That rise does
not move a stored 0's rbl, whose read device stays off. The stored 1 moves by
less than 3 mV, and its margin error comes mostly from the read itself: the
two runs reach the same read with different step histories, and at ss the
stored-1 margins differ by 5.1 mV for SN levels that agree within 0.2 mV.

4. Retention curve
------------------

The make target retention-curve runs the model bench at ff with holds of
10 us, 50 us, 1 ms and 10 ms (sweeps/retention.toml, bench retention_curve)
and writes the table to build/sweeps/retention-curve/retention-curve.csv. It
was last run on commit 82ad2ef, after its CI run, with the following command.

.. code-block:: text

   make retention-curve
   signoff sim sweeps/retention.toml retention_curve --corner ff -j 1 \
       --out build/sweeps/retention-curve

The table is reproduced below (margins in mV, extracted core, ff).

+---------+----------+----------+-------------+-------------+-------+
| Hold    | Model 1  | Model 0  | Transistors | Transistors | Bits  |
|         |          |          | 1           | 0           | read  |
+=========+==========+==========+=============+=============+=======+
| 10 us   | 648.43   | 356.53   | 648.10      | 357.17      | 2     |
+---------+----------+----------+-------------+-------------+-------+
| 50 us   | 648.58   | 356.09   | 648.01      | 357.11      | 2     |
+---------+----------+----------+-------------+-------------+-------+
| 1 ms    | 634.18   | 353.57   | 627.05      | 354.27      | 2     |
+---------+----------+----------+-------------+-------------+-------+
| 10 ms   | 379.81   | 349.02   | 401.88      | 324.33      | 2     |
+---------+----------+----------+-------------+-------------+-------+

Both values read correctly after every hold. The model stays within 7.1 mV
of the transistors up to 1 ms. At 10 ms it leaves the stored-1 margin 22 mV
low and the stored-0 margin 25 mV high. On commit f472392, where the same
split was 18 and 26 mV, the data nodes at 10 ms agreed within 0.4 mV and the
sae delay change within 2 ps, while the replica cells had drooped by 76 mV
and the swing ratio of a data line (section 1) overstated their current
after that droop, so the model put ref at sae 16 mV too low. The 10 ms nodes
were not read again on commit 82ad2ef. These figures are recorded only and
gate nothing. The curve took 358.0 s of ngspice CPU and 197.7 s of wall
time.

5. Bit-error estimate
---------------------

The estimate is the probability that any of the 256 bits reads wrong after
the specification's 10 us hold at ten years, at the corner of the run. For
one bit of value v

.. code-block:: text

   P_v     = integral phi(z) Phi( -(m_v(exp(sigma_ln z)) - |aging|) / sigma_g ) dz
   sigma_g = sqrt( sigma_os^2 + (B' sigma_Vth,read)^2 + (B' sigma_kTC)^2 )
   sigma_ln = |d ln I / dV_g| sigma_Vth,write
   P_array = 1 - (1 - max(P_1, P_0))^256

where m_v(k) is the model's margin with the node's leakage scaled by k (a
node reaches at time t with k I the level that it reaches at k t with I) and
B' the slope of the rbl table at the predicted SN at sae. The integral runs
over z from -12 to 40 on a uniform grid in log space.

The estimate rests on the following assumptions:

* The write device's off current is log-normal, and only its threshold
  spreads. sigma_ln takes the larger gate slope at the held level and after
  the hold, so the junction share of the current, which does not move with
  the threshold, lowers it. At fs and ss the stored 1 leaks mainly through
  its junction and sigma_ln is close to zero.
* The read device's threshold spread acts as an equal and opposite change
  of its SN at sae, and the kT/C noise as a change of the SN.
* The sense offset, the read device and the kT/C noise are Gaussian and
  independent, and every bit of the array holds its worse value.
* The aging drift takes its larger magnitude and always reduces the margin.
* The replica cells, the reference and the sense timing do not spread.

The estimate lies between 1e-371 (ff) and 1e-81 (ss) at the five corners
(section 3). It is far below any count that a test could check, and it moves
by several decades with the margins' last millivolts (tt gave 1e-151 with
trtol=1). Values below 1e-308, as at ff, print correctly in the bench's
output, and signoff reads them as 0.

6. Planted fault
----------------

The fault tests/faults/wwl_driver_rail.patch draws the source of each row's
wwl pull-up in kls_decoder on vdd instead of vwl, so a written 1 is passed
about a threshold below vdd. It is listed as a [[fault]] on the project row
model_hold_margin. The model takes its parameters from the patched netlist,
so the fault shows in its figures. The next table compares the clean bench
with the patched copy, both from the CI run of commit 82ad2ef (the fault
check runs the bench on a copy with the patch applied).

+---------------------------+--------------+---------------+
| Figure at ff              | Clean        | Fault planted |
+===========================+==============+===============+
| Model margin, stored 1    | 648.4 mV     | -360.6 mV     |
+---------------------------+--------------+---------------+
| Transistors, stored 1     | 648.1 mV     | -361.3 mV     |
+---------------------------+--------------+---------------+
| Model margin, stored 0    | 356.5 mV     | 355.9 mV      |
+---------------------------+--------------+---------------+
| margin_hold_mv            | 356.5 mV     | -360.6 mV     |
+---------------------------+--------------+---------------+
| margin_error_mv           | 0.64 mV      | 3.97 mV       |
+---------------------------+--------------+---------------+
| bit_error_10y             | 3.3e-377     | 1             |
+---------------------------+--------------+---------------+
| Bits read by transistors  | 2 of 2       | 1 of 2        |
+---------------------------+--------------+---------------+

The model and the transistors agree within 4.0 mV with the fault planted,
so the model follows the faulty circuit. Both come from the same deck up to
the read, so this agreement says little about the model itself (review
finding R3-2, in signoff/pending).

7. Run time
-----------

The bench runs two ngspice processes at a time. Its ngspice CPU time,
summed over the runs by the bench itself, is given in the next table for the
runs of section 3, with about 1.3 s of Python besides. Other work shared the
machine, and the same decks have taken up to 25 % more.

+--------+-------------+--------------+-------------------+-------------+--------+
| Corner | ngspice (s) | Column runs  | Operating point   | Sense runs  | Wall   |
|        |             | (s)          | (s)               | (s)         | (s)    |
+========+=============+==============+===================+=============+========+
| tt     | 160.5       | 80.5         | 22.8              | 56.6        | 98     |
+--------+-------------+--------------+-------------------+-------------+--------+
| ss     | 142.3       | 76.4         | 8.5               | 56.8        | 82     |
+--------+-------------+--------------+-------------------+-------------+--------+
| ff     | 139.5       | 76.0         | 8.4               | 54.5        | 82     |
+--------+-------------+--------------+-------------------+-------------+--------+
| sf     | 146.6       | 80.2         | 9.0               | 56.7        | 85     |
+--------+-------------+--------------+-------------------+-------------+--------+
| fs     | 135.9       | 73.7         | 8.3               | 53.6        | 79     |
+--------+-------------+--------------+-------------------+-------------+--------+

The two column runs take half of the time and the twelve offset
bisections with the two stress runs most of the rest. At tt the first
operating-point attempt (gmin 1e-8) fell back to a transient operating
point and the second (1e-10) converged, so that run cost 23 s instead of 8 s.
