.. =============================================================================
.. sense.rst    sense path of the macro
.. =============================================================================

Sense path
==========

1. Design
---------

Each column has one kls_sense, a StrongARM latch with isolated inputs, an SR
output latch and a dout buffer. One kls_saegen serves all 16 columns and
times the sense-enable pulse (sae) from the replica trip and from the
completion of every column.

While sae is low the two input switches (pFETs, gate on sae) connect rbl and
ref to two private nodes, the gates of the input pair, and the latch is held
in reset. As sae rises the switches open first, so that each sample is held
on its own node, and two inverter stages later the tail turns on. The kick of
the input pair lands on the private nodes and not on ref, which carries 16
such inputs. A stored 1 discharges rbl, so dout is 1 when rbl is below ref.
The latch outputs rest high and one of them falls on a decision. Inverters
with a raised threshold detect the fall, set the SR latch and raise done.
done is sae AND a decision, so it is low whenever sae is low.

The private nodes float while the tail falls, and each input device then
draws its channel charge from its own gate, in proportion to that gate's
overdrive. Both gates fall by about 0.9 V, close to threshold, and their
difference shrinks to about a third of the sampled one before the latch
decides. The fall also brings the pair to a gm/ID of 12 to 14 at tt for the
integration, which keeps the latch devices' share of the offset small. The
offset of section 3 is measured at the lines, so it includes the shrinkage.
The kick row (section 6) measures the shrinkage over the first 100 ps after
sae, and the attempt to cancel it is described there.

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

Only a read sets the SR output latch, so without a reset dout would hold an
arbitrary value from power-up until the first read. A pFET (xmpclr,
2.0/0.15 um) from vdd to qb, gated by rst_n, clears the latch while rst_n is
low, and dout is then 0. It must overpower the keeper nFET (xmnk2,
0.42/0.15 um) that holds qb low while dout is 1. The smallest width that
cleared the latch was 1.2 um at sf and 1.1 um at tt and ss, while 1.0 um
already cleared it at ff and fs. The 2.0 um device is about 1.7 times the
width needed at the worst corner. With rst_n high the device is off, and it adds only its
drain capacitance to qb. The StrongARM latch, the input switches and the
decision detect carry no load from it. In reset no path conducts once the
latch has flipped, because the keeper nFET turns off with q.

A reset asserted during a read contends with the set device on qb until sae
falls, and dout is 0 once sae is low. kls_macro drives rst_n of the 16
columns from its own rst_n port through two inverters (net rst_n_sense).
That net carries 36 fF of gates and an estimated 12 fF of wire, and the
port sees 1.6 fF more than kls_ctrl alone (charge drawn over a full swing in
a design run at tt).

The next table gives the time from rst_n (50 %) to dout (50 %) with dout
held at 1, and the delay from sae to dout with and without the device. All
come from design runs of kls_sense alone, not from a signoff bench. sae came
through two kit inverters, rbl and ref through 5 kOhm onto 30 fF with
80 mV of input at a common mode of vdd - 0.15 V, and dout drove 20 fF. The
same deck was run on the cell without the device.

+--------+------------+---------------------------+---------------------------+
| Corner | Clear (ps) | dout rise, without / with | dout fall, without / with |
|        |            | (ps)                      | (ps)                      |
+========+============+===========================+===========================+
| tt     | 136        | 382 / 384                 | 386 / 391                 |
+--------+------------+---------------------------+---------------------------+
| ss     | 205        | 650 / 653                 | 589 / 597                 |
+--------+------------+---------------------------+---------------------------+
| ff     | 107        | 281 / 283                 | 298 / 301                 |
+--------+------------+---------------------------+---------------------------+
| sf     | 176        | 464 / 467                 | 461 / 468                 |
+--------+------------+---------------------------+---------------------------+
| fs     | 158        | 570 / 572                 | 526 / 532                 |
+--------+------------+---------------------------+---------------------------+

The device costs 2 to 3 ps on the rise of dout and 3 to 8 ps on its fall.

The project row powerup_dout holds the reset in the whole macro. The
power-up bench ramps vdd and vwl in both orders with rst_n low and prints
the highest dout under reset (powerup.dout_reset_max_v, at most 0.2 V). It
is taken from the end of the vdd ramp until rst_n rises, and again from
1 ns after rst_n falls in the idle cycle that follows the read of 0xA5C3,
which leaves eight dout bits high. In simulation the output latches power
up with dout low even without the clear, so only the second window sees a
missing clear. The results are listed in the next table, from ``signoff sim
signoff/kaplinestore.toml powerup --corner tt -j 1`` and ``--corner ff`` at
commit 0bfbb1d (extracted core).

+-----------------------------+------------------------+------------------------+
| Cell                        | dout_reset_max_v, tt   | dout_reset_max_v, ff   |
+=============================+========================+========================+
| kls_sense                   | 0.12 mV                | 0.25 mV                |
+-----------------------------+------------------------+------------------------+
| kls_sense without xmpclr    | 1.80 V (missed)        | not run                |
+-----------------------------+------------------------+------------------------+

The run without xmpclr was made on a copy of the project with that line
removed. Every run read back all 32 bits (powerup_read).

The clear leaves the decision path as it was. On the same commit the column
bench at tt (``--samples 0``, extracted core) gave margin_one_mv 598.5,
margin_zero_mv 296.6, sampled_margin_mv 186.8 and kick_mv 58.9, against
598.5, 296.6, 187.1 and 58.9 in the CI run of commit 2de940c (section 6). The
nominal offset at tt (offset bench, ``--samples 0``) was 0.029 mV with and
without xmpclr. The macro bench at tt (``signoff sim
signoff/kaplinestore.toml macro --corner tt -j 1``, extracted core) read
512 bits correctly with an access time of 1.256 ns and margins of 517.3 and
308.9 mV, as in the CI run of commit 2de940c (1.26 ns, 517 and 309 mV).

2. Sizes and operating points
-----------------------------

The input pair, the latch and the tail were sized by gm/ID, with the aging
offset shift as the figure to minimise and the offset sigma and the speed as
bounds. The method follows the operating-point view of degradation and the
aging-aware sensitivity of the doctoral thesis on aging-aware design methods
for analog circuits based on gm/ID (University of Bremen), sections 4.4 and
5.2, and of Taddiken et al., "Analysis of aging effects - From transistor to
system level" (Microelectronics Reliability, 2016), section 2. Each candidate
was run through the aging bench at tt, which gives every device's offset
sensitivity and guard shift. Those runs took the sae load of the columns that
are not simulated as 70 fF and ref as 142 fF, below the later estimates of
section 4. The offset sigma was estimated from those
sensitivities and the kit's mismatch coefficients, and the speed was taken at
ss for 80 mV of input. The candidates are listed in the next table. All had
1.0/0.15 um latch pFETs, a 4.0/0.15 um tail (except where noted) and 0.42 um
input switches.

+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| Input pair W/L (um)     | Latch nFET W/L (um) | Aging shift, tt (mV) | Offset sigma estimate (mV) | sae to dout, ss (ns) | Input capacitance (fF) |
+=========================+=====================+======================+============================+======================+========================+
| 8.0/0.25                | 1.0/0.15            | 0.52                 | 8.3                        | 0.63                 | 8.3                    |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 8.0/0.25                | 2.0/0.3             | 0.56                 | 4.8                        | 0.72                 | 8.3                    |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 8.0/0.25                | 3.0/0.3             | 0.58                 | 4.6                        | 0.76                 | not run                |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 8.0/0.25, tail 2.0/0.15 | 2.0/0.3             | 0.56                 | 4.7                        | not run              | not run                |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 4.0/0.5                 | 2.0/0.3             | 0.45                 | 4.3                        | 1.08                 | 6.4                    |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 6.67/0.3                | 2.0/0.3             | 0.54                 | not run                    | not run              | not run                |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 10.0/0.2                | 2.0/0.3             | 0.58                 | not run                    | not run              | not run                |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 13.3/0.15               | 2.0/0.3             | 0.47                 | 5.7                        | 0.71                 | 10.1                   |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+
| 13.3/0.15               | 3.0/0.3             | 0.50                 | not run                    | not run              | not run                |
+-------------------------+---------------------+----------------------+----------------------------+----------------------+------------------------+

The speed column gives the slower of the two dout edges. Two mechanisms set
the aging shift with one value held. The latch stays enabled after its
decision until the last column is done, and for that time the latch nFET on
the low side is stressed at nearly full \|Vgs\|. Its shift reaches the input
through its sensitivity of 0.25 to 0.36. The input pair is stressed only
while its gates, pulled down by the kick of their own channels when the tail
turns on, stay above threshold. With a held value one gate sits about 100 mV
below the other, so at longer L, where the threshold is lower, one device of
the pair is stressed and the other is not. At the minimum L the higher
threshold keeps both gates close to it and the share of the pair falls. This
outweighs the higher sensitivity of the latch nFETs, which comes from the
larger drain capacitance of the wide pair. The 4.0/0.5 um pair ages a little
less again but misses the speed at ss.

The 13.4/0.15 um pair with 2.0/0.3 um latch nFETs was chosen. It costs about
2 fF of input capacitance against the 8.0/0.25 um pair. The input switches
were then widened to 0.84 um (section 5). The sizes of the chosen design are
listed in the next table. gm/ID is the kit model's gm over ID in the aging
bench at tt during a stored-1 read, 50 ps after the tail turns on
(integration) and as the first latch output falls through vdd/2
(regeneration). The sensitivity is the change of input offset for a 1 mV
rise of the device's \|Vth\|, in magnitude.

+----------------+--------------+-----------+-------------------------+-----------------+
| Device         | Instances    | W/L (um)  | gm/ID, tt (1/V)         | Sensitivity, tt |
+================+==============+===========+=========================+=================+
| Input pair     | xmn1, xmn2   | 13.4/0.15 | 12 to 14 at integration | 0.95            |
+----------------+--------------+-----------+-------------------------+-----------------+
| Tail           | xmn0         | 4.0/0.15  | 0.7 at integration      | 0               |
+----------------+--------------+-----------+-------------------------+-----------------+
| Latch nFETs    | xmn3, xmn4   | 2.0/0.3   | 5 to 10 at regeneration | 0.36            |
+----------------+--------------+-----------+-------------------------+-----------------+
| Latch pFETs    | xmp3, xmp4   | 1.0/0.15  | 8 to 14 at regeneration | 0.02            |
+----------------+--------------+-----------+-------------------------+-----------------+
| Reset pFETs    | xmr1 to xmr4 | 0.84/0.15 | off                     | 0.01            |
+----------------+--------------+-----------+-------------------------+-----------------+
| Input switches | xmpi1, xmpi2 | 0.84/0.15 | off                     | 0.03            |
+----------------+--------------+-----------+-------------------------+-----------------+
| Output clear   | xmpclr       | 2.0/0.15  | off                     | 0               |
+----------------+--------------+-----------+-------------------------+-----------------+

The output clear row comes from ``signoff sim signoff/kaplinestore.toml
aging --corner tt -j 1`` at commit 0bfbb1d, which gave offset_shift_mv
0.79 mV with the clear never stressed (duty 0) and its sensitivity exactly 0.

``python/kls/gmid.py`` prints the gm/ID table of the kit's 1.8 V devices at
any L and corner, for example ``python3 python/kls/gmid.py n 0.15 --gmid 10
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

The results are listed in the next table. They were run with
``signoff sim signoff/kaplinestore.toml offset --corner tt,ss`` on the
schematic with 30 fixed-seed mismatch samples. The mean of the 30 samples is
-2.5 mV at tt and -2.3 mV at ss. The CI run of ``signoff run`` on 2026-12-25
gave a sigma of 4.61, 4.45, 5.06, 4.65 and 4.49 mV at tt, ss, ff, sf and fs.

+--------+---------+------------+--------------+
| Corner | Samples | Sigma (mV) | Range (mV)   |
+========+=========+============+==============+
| tt     | 30      | 4.61       | -13.5 to 8.2 |
+--------+---------+------------+--------------+
| ss     | 30      | 4.45       | -12.5 to 8.3 |
+--------+---------+------------+--------------+

The offset sigma estimated from the sensitivities of the aging bench at tt
is 5.6 mV. The input pair gives 4.6 mV of it and the latch nFETs 3.2 mV.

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

The results are listed in the next table. They were run with ``signoff sim``
at tt, ss and ff on the project configuration, with the bench's cells
extended to kls_sense, kls_saegen and sky130_fd_sc_hd__inv_2. The CI run of
``signoff run`` on 2026-12-25 gave offset_shift_mv of 0.63, 0.60, 0.56, 0.70
and 0.48 mV at tt, ss, ff, sf and fs.

+--------+--------------------------+--------------------------+---------------------------+---------------------------+-----------------+
| Corner | sae pulse, stored 1 (ns) | sae pulse, stored 0 (ns) | Shift, stored 1 held (mV) | Shift, stored 0 held (mV) | offset_shift_mv |
+========+==========================+==========================+===========================+===========================+=================+
| tt     | 0.872                    | 0.826                    | -0.4837                   | 0.6352                    | 0.6352          |
+--------+--------------------------+--------------------------+---------------------------+---------------------------+-----------------+
| ss     | 1.390                    | 1.233                    | -0.4619                   | 0.6081                    | 0.6081          |
+--------+--------------------------+--------------------------+---------------------------+---------------------------+-----------------+
| ff     | 0.661                    | 0.642                    | -0.5295                   | 0.5575                    | 0.5575          |
+--------+--------------------------+--------------------------+---------------------------+---------------------------+-----------------+

With a stored 1 held, the largest terms are the latch nFET xmn4 (about
-0.28 mV) and the input device on the ref side (about -0.2 mV). With a stored
0 held they are xmn3 and the input device on the rbl side, with the opposite
sign. The reset pFETs carry the largest guard shifts (8 to 9 mV, duty above
0.9), but equally on both sides, and their sensitivities cancel.

5. Timing and loads
-------------------

The next table gives the delay from sae (50 %) to dout (50 %) into 20 fF for
80 mV of input at a common mode of vdd - 0.15 V, and the capacitance that one
input presents to its line while sae is low. Both come from design runs of
kls_sense alone (sae through two kit inverters, inputs through 5 kOhm onto
30 fF, input capacitance from the charge drawn over a 0.45 V fall of the
line), not from a signoff bench. The macro bench gives the access time.

+--------+----------------+----------------+----------------+------------------------+
| Corner | dout rise (ns) | dout fall (ns) | sae to en (ns) | Input capacitance (fF) |
+========+================+================+================+========================+
| tt     | 0.37           | 0.41           | 0.07           | 11.4                   |
+--------+----------------+----------------+----------------+------------------------+
| ss     | 0.61           | 0.66           | 0.11           | 11.5                   |
+--------+----------------+----------------+----------------+------------------------+
| ff     | 0.28           | 0.31           | 0.06           | 11.2                   |
+--------+----------------+----------------+----------------+------------------------+
| sf     | 0.45           | 0.49           | 0.09           | 11.4                   |
+--------+----------------+----------------+----------------+------------------------+
| fs     | 0.54           | 0.59           | 0.09           | 11.6                   |
+--------+----------------+----------------+----------------+------------------------+

The output latch clear of section 1.1 adds 2 to 8 ps to the dout delays.
One kls_sense presents 7.2 fF on sae. The input capacitance is mostly the
gate overlap of the 13.4 um input device behind the switch, so ref carries
about 180 fF of sense inputs.

While sae is low each private node follows its line through the switch. A
stored-1 rbl falls at up to 1.5 V/ns, and the pFET switch conducts less as
its line falls, so the private node lags it. As sae rises the 16 switch gates
kick ref up more than one switch kicks rbl. Both reduce the stored-1
difference that the latch receives. In design runs with budget waveforms,
0.42 um switches lost 75 mV of stored-1 difference at tt and 108 mV at ss,
and with 1.68 um switches the kick on ref grew as much as the lag fell, so
0.84 um was kept.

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

The results are listed in the next table, all on the extracted core, from
the CI run of commit 2de940c (``bash .ci/run``, nominal run and 10
fixed-seed mismatch samples at every corner). The last column is the
smallest margin_mv of the samples (the margin_mismatch row).

+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+
| Corner | margin_one_mv | margin_zero_mv | sampled_margin_mv | kick_mv | kick_decision_mv | line_kick_mv | Smallest margin_mv, 10 samples |
+========+===============+================+===================+=========+==================+==============+================================+
| tt     | 598.5         | 296.6          | 187.1             | 58.9    | 311.1            | 34.1         | 290.8                          |
+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+
| ss     | 555.1         | 217.1          | 193.5             | 5.1     | 311.5            | 15.9         | 210.0                          |
+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+
| ff     | 566.8         | 327.6          | 116.7             | 183.1   | 302.6            | 37.8         | 321.9                          |
+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+
| sf     | 528.3         | 224.9          | 191.9             | 2.5     | 272.3            | 20.6         | 218.7                          |
+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+
| fs     | 494.3         | 255.4          | 215.7             | 7.8     | 285.9            | 25.2         | 250.9                          |
+--------+---------------+----------------+-------------------+---------+------------------+--------------+--------------------------------+

The kick row is missed at tt (58.9 mV) and ff (183.1 mV). At ss, sf and fs
the tail turns on near the end of the 100 ps window, so the row sees only
the start of the fall, and over the mismatch samples kick_mv spreads from
54 to 109 mV at tt and from 7 to 44 mV at sf for the same reason. Up to the
decision the difference shrinks by 272 to 312 mV at every corner
(kick_decision_mv), so the latch decides on about a third of the sampled
difference. The sampled-margin row (at least 80 mV at every corner) is met
with 117 mV at ff. It is taken 100 ps after sae and does not see the whole
shrinkage either.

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

* The kick row is missed (signoff/pending). Section 6.1 gives the attempt.
* At ss the sae pulse is about 1.4 ns, a duty of 0.14 against the budget of
  0.1. The aging figure includes it.
