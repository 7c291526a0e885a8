.. =============================================================================
.. sense.rst    sense path of the macro
.. =============================================================================

Sense path
==========

1. Design
---------

Each column has one kls_sense, a StrongARM latch with isolated inputs, an
output latch of two NOR2 gates and a dout buffer. One kls_saegen serves all
16 columns and times the sense-enable pulse (sae) from the replica trip and
from the completion of every column.

While sae is low the two input switches (pFETs, gate on sae) connect rbl and
ref to two private nodes, the gates of the input pair, and the latch is held
in reset. As sae rises the switches open first, so that each sample is held
on its own node, and two inverter stages later the tail turns on. The kick of
the input pair lands on the private nodes and not on ref, which carries 16
such inputs. A stored 1 discharges rbl, so dout is 1 when rbl is below ref.
The latch outputs rest high and one of them falls on a decision. Inverters
with a raised threshold detect the fall, set the output latch and raise
done. done is sae AND a decision, so it is low whenever sae is low. Each set
input also cuts the pull-up of its own NOR2, so the latch flips without a
fight against a keeper. The enable chain (saeb 0.84/0.15 and 0.42/0.3 um,
en 1.26/0.64 um), the done pull-ups and the reset pFETs of prbl and pref are
sized to the loads that they drive. The long saeb nFET puts the tail about
110 ps after sae at tt (column bench, nominal, sense branch, commit a5eb355),
because an earlier tail lands more of the collapse of the private nodes
within the kick row's window (section 6).

The private nodes float while the tail falls, and each input device then
draws its channel charge from its own gate, in proportion to that gate's
overdrive. At tt the gates fall by 0.5 to 1.1 V to between 0.6 and 0.8 V,
near threshold, and their difference shrinks to about a third of the
sampled one before the latch decides. The fall also brings the pair to a
gm/ID of 10 to 20 at tt for the integration, which keeps the latch devices'
share of the offset small. The
offset of section 3 is measured at the lines, so it includes the shrinkage.
The kick row (section 6) measures the shrinkage over the first 100 ps after
sae, and the attempt to cancel it is described there. A 1.0 um MIM capacitor
(about 2.6 fF) on each private node slows the shrinkage, which took the kick
at tt from 20.9 to 11.9 mV. Larger capacitors cut it further but raise the
offset of section 3, and the 1.5 um squares first taken brought it to 7.98
mV at ff (design failures, items 47 and 89).

kls_saegen raises sae on trip while clk is high. Once all 16 done are high it
sets a finish latch, which ends sae. The finish latch is cleared only by the
falling clock, so sae cannot rise again when the sense amplifiers reset and
done falls, and sae is never high while clk is low. rel, which releases the
read rows in the decoder, is the OR of sae and the finish latch. It is taken
from the internal node that drives the sae buffer, so it rises with sae, and
the read bitlines stop falling once every column has sampled. It stays high
until clk falls. Both cells are built from the kit's 1.8 V devices, with no
standard cell.

The ports of both cells are listed in the next table.

+------------+-------------------------+-----------+------------------------------------------+
| Cell       | Port                    | Direction | Function                                 |
+============+=========================+===========+==========================================+
| kls_sense  | rbl                     | input     | Read bitline of the column               |
+------------+-------------------------+-----------+------------------------------------------+
| kls_sense  | ref                     | input     | Reference bitline, shared by 16 columns  |
+------------+-------------------------+-----------+------------------------------------------+
| kls_sense  | sae                     | input     | Sense enable, active high                |
+------------+-------------------------+-----------+------------------------------------------+
| kls_sense  | rst_n                   | input     | Reset, active low. Clears the output     |
|            |                         |           | latch                                    |
+------------+-------------------------+-----------+------------------------------------------+
| kls_sense  | dout                    | output    | 1 when rbl < ref, held until next read,  |
|            |                         |           | 0 while rst_n is low                     |
+------------+-------------------------+-----------+------------------------------------------+
| kls_sense  | done                    | output    | High once the latch has decided in this  |
|            |                         |           | evaluation, low while sae is low         |
+------------+-------------------------+-----------+------------------------------------------+
| kls_saegen | clk                     | input     | Macro clock                              |
+------------+-------------------------+-----------+------------------------------------------+
| kls_saegen | trip                    | input     | Replica timing-bitline detector          |
+------------+-------------------------+-----------+------------------------------------------+
| kls_saegen | done0 to done15         | input     | done of each column                      |
+------------+-------------------------+-----------+------------------------------------------+
| kls_saegen | sae                     | output    | Sense enable to the 16 columns           |
+------------+-------------------------+-----------+------------------------------------------+
| kls_saegen | rel                     | output    | Wordline release, high from sae until    |
|            |                         |           | clk falls                                |
+------------+-------------------------+-----------+------------------------------------------+

1.1 Output latch reset
~~~~~~~~~~~~~~~~~~~~~~

Only a read sets the output latch, so without a reset dout would hold an
arbitrary value from power-up until the first read. A pFET (xmpclr,
1.0/0.15 um) from vdd to qb, gated by rst_n, clears the latch while rst_n is
low, and dout is then 0. rst_n also cuts the keeper nFET (xmnk2) under qb
through a series nFET (xmnr5), so the clear meets no fight, and in reset no
path conducts once the latch has flipped. With rst_n high the clear is off
and adds only its drain capacitance to qb. The StrongARM latch, the input
switches and the decision detect carry no load from it.

A reset asserted during a read contends with the set device on qb until sae
falls, and dout is 0 once sae is low. kls_macro drives rst_n of the 16
columns from its own rst_n port through two inverters (net rst_n_sense),
whose 1.68 um pull-down drives 26 fF of gates and an estimated 12 fF of
wire. The port sees 1.6 fF more than kls_ctrl alone.

The project row powerup_dout holds the reset in the whole macro. The
power-up bench ramps vdd and vwl in both orders with rst_n low and prints
the highest dout under reset (powerup.dout_reset_max_v, at most 0.2 V). It
is taken from the end of the vdd ramp until rst_n rises, and again from
1 ns after rst_n falls in the idle cycle that follows the read of 0xA5C3,
which leaves eight dout bits high. The second window is the harder one.
rst_n carries the reset pins and wire of the routed kls_ctrl, and the clear
reaches dout about 1 ns after the edge of the bench's source at ss. The CI
run of commit 82ad2ef gave 0.12 mV (tt), 89.0 mV (ss), 0.19 mV (ff), 14.1 mV
(sf) and 2.0 mV (fs), the highest at ss, sf and fs in the second window.

2. Sizes and operating points
-----------------------------

The input pair, the latch, the tail and the input switches are sized by
gm/ID, with the aging offset shift as the figure to minimise and the offset
sigma, the sampled margin and the read energy as bounds. The method follows
the operating-point view of degradation and the aging-aware sensitivity of
the doctoral thesis on aging-aware design methods for analog circuits based
on gm/ID (University of Bremen), sections 4.4 and 5.2, and of Taddiken et
al., "Analysis of aging effects - From transistor to system level"
(Microelectronics Reliability, 2016), section 2.

2.1 Candidates
~~~~~~~~~~~~~~

The candidates are listed in the next table. A is the former design. Every
candidate has 1.0/0.15 um latch pFETs, and its tail and input switches are
0.15 um long. Each was run in a copy of the project from commit 1343109 on,
which carries the early release of section 1, and whose circuits differ from
that commit only in the candidate's sizes of kls_sense.

========= =================== ============== ================ ===================
Candidate Input pair W/L (um) Tail W (um)    Switch W (um)    Latch nFET W/L (um)
========= =================== ============== ================ ===================
A         13.4/0.15           4.0            0.84             2.0/0.3
B         6.0/0.25            2.0            0.84             2.0/0.3
C         8.0/0.2             2.4            0.84             2.0/0.3
D         4.0/0.4             2.0            0.84             2.0/0.3
E         4.0/0.25            1.5            0.84             2.0/0.3
F         6.0/0.25            2.0            0.42             2.0/0.3
G         6.0/0.25            3.0            0.84             2.0/0.3
H         5.0/0.3             2.0            0.84             2.0/0.3
I         6.0/0.25            2.0            0.84             1.4/0.4
========= =================== ============== ================ ===================

Each candidate was run through the present aging bench at tt and ss
(``signoff sim signoff/kaplinestore.toml aging --corner tt -j 1`` and
``--corner ss``), which takes the column's own line waveforms at its corner
and prints every device's sensitivity, guard shift and gm/ID. It was run
through the offset bench at tt and ss with 30 fixed-seed samples (``offset
--corner tt,ss -j 2``), through the power bench at tt (``power --corner tt
-j 1``) and through the column bench at ff (``column --corner ff --samples
0 -j 1``). All runs used the extracted core. The read energy is the change
of the power bench against A, times the 20 ns of bench time for each read.
The bench runs 16 cycles, 8 of them reads, and the sense path draws its
energy only in reads. gm/ID is the kit model's in the aging bench at tt
during a stored-1 read, 50 ps after the tail turns on, for the rbl-side and
the ref-side input device. The delay from sae to dout at ss is the slower
edge of a design run of kls_sense alone (section 5). The results are listed
in the next table.

========= ============= ============= ============= ============= ======== ======== ========= =========
Candidate gm/ID, tt     Offset sigma  Aging shift   sae pulse     Power,   Read     Sampled   sae to
          rbl / ref     tt / ss (mV)  tt / ss (mV)  tt / ss (ns)  tt (mW)  energy   margin,   dout, ss
                                                                           (pJ)     ff (mV)   (ps)
========= ============= ============= ============= ============= ======== ======== ========= =========
A         16.6 / 11.9   4.60 / 4.45   0.79 / 0.70   0.93 / 1.47   1.234    0        94.6      627
B         20.1 / 9.8    4.34 / 4.20   0.69 / 0.88   1.01 / 1.57   1.190    -0.89    134.1     644
C         19.0 / 11.1   4.57 / 4.40   0.68 / 0.92   0.97 / 1.51   1.199    -0.70    117.7     622
D         19.1 / 8.4    3.99 / 3.86   0.72 / 1.02   1.19 / 1.84   1.179    -1.11    129.2     769
E         20.0 / 9.0    5.32 / 5.16   0.71 / 0.94   1.04 / 1.62   1.173    -1.22    142.3     650
F         19.8 / 10.4   4.33 / 4.27   0.67 / 1.00   1.08 / 1.75   1.182    -1.05    122.8     735
G         19.6 / 9.9    4.36 / 4.22   0.68 / 0.89   1.00 / 1.56   1.196    -0.77    122.9     622
H         19.5 / 9.0    4.24 / 4.10   0.68 / 0.95   1.06 / 1.65   1.182    -1.05    131.8     679
I         20.0 / 9.9    4.46 / 4.26   0.69 / 0.89   1.01 / 1.57   1.183    -1.02    132.0     648
========= ============= ============= ============= ============= ======== ======== ========= =========

The shift with one value held comes from three groups of devices in every
candidate. The input device whose private node stays above threshold after
the kick is stressed for the whole sae pulse, which is the rbl-side device
with a 0 held and the ref-side device with a 1 held. It enters at a
sensitivity of 0.94 to 0.95. The latch nFET on the side that falls is
stressed at nearly the full supply for the same time and enters at 0.2 to
0.36. The input switches are stressed while sae is low, at the level of
their line, and their shifts of 0.18 to 0.28 mV each nearly cancel. At the
minimum length the kick takes both input gates close to threshold, so in A
the pair's share is smallest (0.31 mV at ss with a 0 held) and the latch
nFETs carry the largest share (0.39 mV). At 0.2 um and longer the kicked
gate on the higher side stays above threshold for the whole pulse, and the
pair's share grows to 0.5 to 0.85 mV while the latch share falls with its
sensitivity. The shift therefore grows with the sae pulse, which sets the
stressed duty, and with L.

A ages least at its worse corner (0.79 mV at tt) but spends the most
energy. Every other candidate saves 0.7 to 1.2 pJ a read. Of those, B ages
least at its worse corner (0.88 mV at ss). G and I give 0.89 mV, which lies
within the bench's resolution of B (about 0.01 mV, from the bisection grid
of 2.4 uV times the guard shifts), and B has the lower offset sigma of the
three. C, E, F, H and D age 0.92 to 1.02 mV at ss. D and E save 0.2 to
0.3 pJ a read more than B, but D stretches the sae pulse at ss to 1.84 ns,
a duty of 0.18, and its sae-to-dout delay by 0.13 ns, and E keeps the least
margin to the offset limit (5.32 mV at tt). Smaller switches (F) lengthen
the pulse and lose sampled margin, and a wider tail (G) shortens the pulse
by 10 ps only.

B was chosen. Against A it saves 0.89 pJ a read on the power bench and
raises the sampled margin at ff from 94.6 to 134.1 mV, because its private
nodes carry less gate and take less channel charge when the tail turns on.
In the breakdown testbench of the power document at tt, run on copies with
the ready port of kls_ctrl added (section 7), a read costs the 16 kls_sense
5.34 pJ in B against 6.27 pJ in A, kls_saegen 0.94 pJ in both, and the
core's restore of the lines 2.27 pJ against 2.31 pJ.

On commit e12241e, which carries both changes, the power bench at tt
(``signoff sim signoff/kaplinestore.toml power --corner tt -j 1``) gives
1.1896 mW. The same command gave 1.2657 mW on commit 104892e, before the
early release, and 1.2341 mW on commit 1343109 with the release alone.

The sizes of the chosen design are listed in the next table. gm/ID is taken
during a stored-1 read at integration, as in the results table, and as the
first latch output falls through vdd/2 (regeneration), from the aging run at
tt of section 4. A pair of values gives the device on the rbl side first,
and off marks a device that carries less than 1 nA. The sensitivity is the
change of input offset for a 1 mV rise of the device's \|Vth\|, in
magnitude, from the same run, and the largest of a group.

============== ============ =========== ============== =============== ===========
Device         Instances    W/L (um)    gm/ID,         gm/ID,          Sensitivity
                                        integration    regeneration
============== ============ =========== ============== =============== ===========
Input pair     xmn1, xmn2   6.0/0.25    20.1 / 9.8     21.4 / 13.7     0.95
Tail           xmn0         2.0/0.15    0.7            0.6             0
Latch nFETs    xmn3, xmn4   2.0/0.3     off / 27.5     off / 7.5       0.27
Latch pFETs    xmp3, xmp4   1.0/0.15    off            8.4 / 14.2      0.025
Reset pFETs    xmr1, xmr2   0.84/0.15   off            off             0.009
Reset pFETs    xmr3, xmr4   0.42/0.15   off            off             0.009
Input switches xmpi1, xmpi2 0.84/0.15   off            off             0.034
Output clear   xmpclr       1.0/0.15    off            off             0
============== ============ =========== ============== =============== ===========

``python/kls/gmid.py`` prints the gm/ID table of the kit's 1.8 V devices at
any L and corner, for example ``python3 python/kls/gmid.py n 0.25 --gmid 10
15 20``.

3. Offset
---------

The offset bench (``benches/offset.sp``) finds the input offset of one
kls_sense by bisection inside one ngspice run. ref is held at vdd - 0.15 V,
rbl at ref plus the trial input, both through 2 kOhm onto 30 fF. sae comes
through two kit inverters from 100 ps edges and dout is loaded with 20 fF.
Each trial is a priming read that sets dout high, then the read under test.
The bisection starts from a bracket of -60 mV to +60 mV, whose two ends must
give opposite decisions, and halves it 11 times. Without that bracket the
bench prints no figure. The offset is rbl minus ref at the decision change,
so a positive offset needs rbl above ref to read a 0.

The results are listed in the next table, from the CI run of commit
82ad2ef (schematic, 30 fixed-seed mismatch samples at each corner), with the
1.0 um private-node capacitors of section 1.

======== ======= ========== =========== ===============
Corner   Samples Sigma (mV) Mean (mV)   Range (mV)
======== ======= ========== =========== ===============
tt       30      6.48       1.82        -12.86 to 13.21
ss       30      6.04       1.68        -13.04 to 11.92
ff       30      6.90       1.96        -12.74 to 14.21
sf       30      6.42       1.82        -12.69 to 12.98
fs       30      5.83       1.63        -12.45 to 11.40
======== ======= ========== =========== ===============

The limit of the specification is 8 mV, so the worst corner (ff) keeps
1.10 mV of margin. Without the capacitors the same pair gave 4.34, 4.20,
4.62, 4.31 and 4.20 mV (``signoff sim signoff/kaplinestore.toml offset
--corner tt,ss,ff,sf,fs -j 2`` on commit e12241e), and with 1.5 um
capacitors 7.98 mV at ff (design failures, item 89). The former 13.4/0.15
um pair gave 4.61, 4.45, 5.06, 4.65 and 4.49 mV without capacitors (CI run
of commit ce8aa9f). The pair of
0.25 um length gives less offset for its area than the minimum length.
With the small_input_pair fault (input pair 1.0 um wide) the CI run of
commit 82ad2ef gave 17.41 to 20.55 mV over the five corners, so the fault
fails the row.

4. Aging
--------

SKY130 has no aging models, so every device takes the guard shift of the
specification: 10 mV of \|Vth\| at ten years under full stress (\|Vgs\| of
1.98 V at 85 C), scaled by its stressed duty and by its mean stressed
\|Vgs\| over 1.98 V. A device counts as stressed while its channel is
inverted, that is while its gate lies more than the model's \|Vth\| beyond the
lower (nFET) or higher (pFET) of its channel terminals. This follows the
role of BTI in the comparator studies of the DATE 2013 paper on
time-dependent stochastic transistor aging (section II) and of the journal
paper on NBTI and HCI with process variation in a comparator (sections II
and III).

The aging bench (``benches/aging.py``, a command bench) first runs the column
at the same corner inside the same command: the core, its decoder, kls_saegen
and 16 kls_sense, with row 0 written once (1 in even columns, 0 in odd ones)
and then read in every cycle. The last read gives the waveforms of a stored-1
rbl, a stored-0 rbl, ref and trip. The bench then runs a stress transient of
four 100 MHz cycles of kls_saegen with two kls_sense, once with a stored 1
and once with a stored 0 read in every cycle, and takes each device's duty
and \|Vgs\| from the last cycle. Each cycle repeats the column's waveforms,
with rbl and ref driven through 100 Ohm onto 30 fF and 190 fF and trip
through 500 Ohm. The second kls_sense reads the other value and ends the sae
pulse together with the first, and sae carries 100 fF for the 14 columns
that are not simulated. The bench then raises each device's \|Vth\| by 5 mV
in turn, with a source in series with its gate in a renamed copy of the cell,
and finds the change of offset by bisection. The nominal run and every
shifted run share one bisection grid of 40 mV halved 14 times, so a device
with no effect gives exactly zero. Each shifted cell is first read at the two
ends of the nominal's last step. Where it decides there as the nominal did,
every trial of its bisection would decide as the nominal's did, since the
decision is monotonic in the input, so its sensitivity is zero and the
bisection is not run. The bench prints the
devices found in this way. The offset shift for each held value is the sum of
sensitivity times guard shift, and the figure is the larger magnitude of the
two.

The results are listed in the next table, from the CI run of commit 82ad2ef
(extracted core).

======== ============== ============== ============== ============== ===============
Corner   sae pulse,     sae pulse,     Shift, 1 held  Shift, 0 held  offset_shift_mv
         stored 1 (ns)  stored 0 (ns)  (mV)           (mV)
======== ============== ============== ============== ============== ===============
tt       0.890          0.890          -0.6338        0.5592         0.6338
ss       1.285          1.283          -0.8902        0.5853         0.8902
ff       0.703          0.704          -0.5512        0.5022         0.5512
sf       1.082          1.082          -0.7444        0.5543         0.7444
fs       1.134          1.140          -0.7854        0.4783         0.7854
======== ============== ============== ============== ============== ===============

The worst corner is ss, with 0.89 mV against the limit of the specification
of 3 mV. The shift follows the sae pulse, which sets the stressed duty of the
pair and the latch. With a 1 held the ref-side input device xmn2 gives the
largest term (-0.62 mV at ss, duty 0.15 at 0.87 V) and the latch nFET xmn4
the next (-0.35 mV). With a 0 held they are the rbl-side input device xmn1
(0.76 mV at ss, duty 0.16) and xmn3 (0.36 mV), less 0.56 mV from xmn2,
which is stressed for part of the pulse with either value held. The input
switches carry 6 to 8 mV of guard shift each, at their line's level for
most of the cycle, but enter at a sensitivity of 0.03, and their terms of
0.19 to 0.24 mV nearly cancel. The reset pFETs carry the largest guard
shifts (8 mV, duty near 0.9) equally on both sides, and their sensitivities
of 0.01 or less cancel.

5. Timing and loads
-------------------

The next table gives the delay from sae (50 %) to dout (50 %) into 20 fF for
80 mV of input at a common mode of vdd - 0.15 V, and the capacitance that one
input presents to its line while sae is low. Both come from design runs of
kls_sense alone, not from a signoff bench. sae came through two kit
inverters from 100 ps edges, rbl and ref through 5 kOhm onto 30 fF, and the
input capacitance is the charge drawn through rbl over a 0.45 V fall of its
line from vdd - 0.07 V. The deck was kept outside the project and run
through ``signoff sim`` at each corner on a copy of commit 1343109 with the
sizes of section 2. The enable chain, the done pull-ups and the output latch
have changed since (commits a5eb355 and 806c7d5), and these runs were not
repeated on them; the macro access below is from the present cells.

======== ============== ============== ========================
Corner   dout rise (ps) dout fall (ps) Input capacitance (fF)
======== ============== ============== ========================
tt       400            415            17.0
ss       644            626            18.4
ff       300            320            12.8
sf       507            511            19.2
fs       562            549            17.9
======== ============== ============== ========================

The former 13.4/0.15 um pair gave 379 and 395 ps at tt and 627 and 607 ps
at ss on the same deck, with 29.2 fF of input capacitance at tt. The
capacitance is mostly the gate of the input device behind the switch, so
ref carries about 270 fF of sense inputs at tt instead of about 470 fF.
One kls_sense presents about 5.5 fF on sae (charge drawn on a sae ramp in a
scratch run at tt on commit a5eb355).

While sae is low each private node follows its line through the switch. A
stored-1 rbl falls at up to 1.5 V/ns, and the pFET switch conducts less as
its line falls, so the private node lags it. As sae rises the 16 switch gates
kick ref up more than one switch kicks rbl. Both reduce the stored-1
difference that the latch receives. With the 6.0/0.25 um pair, 0.42 um
switches (candidate F of section 2) gave 11 mV less sampled margin at ff and
a sae pulse 0.18 ns longer at ss than 0.84 um switches, so 0.84 um was kept.

The macro bench gives the access time. In the CI run of commit 82ad2ef
(extracted core) it read 512 of 512 bits at every corner, with access times
of 1.239 ns (tt), 2.330 ns (ss), 0.920 ns (ff), 1.675 ns (sf) and 1.556 ns
(fs), and at tt margins of 577.1 mV (stored 1) and 325.8 mV (stored 0).
When the pair was chosen, the macro at tt (``signoff sim
signoff/kaplinestore.toml macro --corner tt -j 1``) gave 1.350 ns on commit
e12241e against 1.222 ns on commit 1343109 with the former pair, so the
smaller pair adds about 0.13 ns of access at tt.

The read rows are released at sampling. rel rises with sae, and in the
column bench at tt (CI run of commit 82ad2ef, read from the nominal run's
waveforms) the selected rwl_b rises 272 ps after sae (both at 50 %). The
stored-1 rbl stops at 0.58 V and ref at 1.22 V. When rel followed the
completion (commit 1343109) the row rose 1.24 ns after sae, and the
stored-1 rbl fell to 0.37 V and ref to 0.76 V. Most of the 272 ps is the
decoder's path from rel to the row driver (design failures, item 70).

6. Column figures
-----------------

The column bench (``benches/column.sp``) runs the drawn core as extracted,
with its decoder, the write drivers, kls_saegen and 16 kls_sense. Through
the write path row 0 is written with 0xAAAA and row 1 with 0x5555, and then
row 0 and row 1 are read, so every column reads both values.

Rows 2 to 15 start at 1.3 V in every column (an initial condition on their
storage nodes), above the highest held 1 of the five corners (1.23 V at ff).
Unselected cells that hold a 1 conduct from rwl_b = vdd once rbl falls below
their sn - Vth and slow a stored-1 read, and a higher level makes them
conduct earlier. A stored 1 is therefore read among fourteen unselected 1s
and the opposite value in the other written row. That row is kept opposite
because its write drives each wbl to the opposite level and couples the
held 1 down. In scratch runs at tt of a five-cycle version of the bench, a
write of 0s into row 1 after row 0 lowered the held 1 by 45 mV and the
smallest stored-1 difference from 647 to 519 mV, while fifteen unselected 1s
against fifteen 0s cost 1.6 mV. During a stored-0 read rbl and every
unselected rwl_b stay near vdd, so no unselected cell conducts, whatever it
holds. In the same runs margin_zero_mv was 306.18 mV on 1s and 306.12 mV on
0s, so a stored 0 is read on the same background.

The bench prints the figures in the next table. Every figure is the worst
over the 16 columns and both reads.

+------------------+------------------------------------------------------------------+
| Figure           | Meaning                                                          |
+==================+==================================================================+
| margin_one_mv    | ref - rbl at sae (50 %), stored 1                                |
+------------------+------------------------------------------------------------------+
| margin_zero_mv   | rbl - ref at sae (50 %), stored 0                                |
+------------------+------------------------------------------------------------------+
| sampled_margin_mv| Difference held on the private nodes 100 ps after sae, either    |
|                  | value                                                            |
+------------------+------------------------------------------------------------------+
| kick_mv          | Largest change of the private-node difference from sae until the |
|                  | latch outputs differ by vdd/10, at most 100 ps                   |
+------------------+------------------------------------------------------------------+
| kick_decision_mv | The same change with the limit raised to 1 ns, so up to the      |
|                  | decision in every column                                         |
+------------------+------------------------------------------------------------------+
| line_kick_mv     | Change of ref - rbl over the 100 ps after sae, less its change   |
|                  | over the 100 ps before                                           |
+------------------+------------------------------------------------------------------+

The results are listed in the next table, from the nominal runs of the CI
run of commit 82ad2ef (extracted core), with the 1.0 um private-node
capacitors of section 1.

======== ============= ============== ================= ======= ================ ============
Corner   margin_one_mv margin_zero_mv sampled_margin_mv kick_mv kick_decision_mv line_kick_mv
======== ============= ============== ================= ======= ================ ============
tt       599.3         319.0          265.2             11.2    265.4            45.6
ss       571.5         249.2          210.7             5.7     237.7            15.0
ff       584.4         341.7          250.0             39.7    270.5            48.7
sf       541.3         251.0          212.3             7.0     230.1            23.8
fs       500.6         277.5          235.2             9.5     252.6            29.8
======== ============= ============== ================= ======= ================ ============

The sampled-margin row (at least 80 mV) is met with 210.7 mV at ss, its
least, and 250.0 mV at ff. The 6.0/0.25 um pair loads each private node
with less gate than the former 13.4 um pair and takes less channel charge
from it when the tail turns on. The kick row is met at tt, ss, sf and fs
(11.2 mV at tt) and missed at ff (39.7 mV). With the late tail of section
1, the 100 ps window sees only the start of the fall of the private nodes
at most corners, but at ff the tail turns on within the window and the row
sees more of it. Up to the decision the difference shrinks by 230 to 271 mV,
depending on the corner (kick_decision_mv, the largest change over both
values). The
replica_high_vdd run at ss with vdd 1.98 V gave margin_mv 236.1 mV in the
same CI run. With the late_isolation fault applied (switch gates on en) the
same CI run gave kick_mv 42.8, 19.6, 53.3, 25.1 and 32.7 mV at tt, ss, ff,
sf and fs.

6.1 Cancelling the kick
~~~~~~~~~~~~~~~~~~~~~~~

A cancellation was built and withdrawn. A dummy copy of each input device
(13.4/0.15 um) sat on its private node with its channel on en, so that it
was inverted while en was low and returned its channel charge to the gate as
en rose. A 6 fF MIM capacitor (1.6 x 1.6 um) ran from each drain of the pair
to the opposite gate, and en got a 10/5 um driver. A five-cycle version of
the column bench gave kick_mv of 1.1, 1.0, 12.4 and 1.5 mV at tt, ss, ff and sf (nominal runs,
20.6 to 23.6 mV over the mismatch samples at ff), and up to the decision the
difference stayed within 16 mV of its sampled value at tt and ff. The offset
bench then failed (``signoff sim signoff/kaplinestore.toml offset --corner
tt`` and ``--corner ff``). Of 30 samples, 6 at tt and 14 at ff gave no
decision change within 60 mV, and the rest spread from -56 to +55 mV. With
the gates held near vdd - 0.15 V the pair integrates with about 1 V of
overdrive, so the latch devices' mismatch reaches the input with little
reduction. The dummies also loaded each private node with about 17 fF while
it tracked, which lowered margin_zero_mv by about 90 mV at tt. A charge
balance shows that a cancellation of the difference term alone, keeping the
fall of the common mode, needs a linear capacitor of about 25 fF from each
private node to a falling node, which would load ref with another 400 fF.
The design failures list the steps.

7. Open items
-------------

* The kick row is missed at ff (signoff/pending). Section 6.1 gives the
  attempt to cancel it, and the private-node capacitors of section 1 hold
  it at the other corners.
* At ss the sae pulse is 1.57 ns, a duty of 0.16 against the budget of 0.1.
  The aging figure includes it.
* The rows are now released at the predecoders, four gates after rel
  (decoder section 4), and rwl_b0 rises 241 to 450 ps after sae in the
  column bench on commit 34428ba.
