.. =============================================================================
.. decoder.rst    row decoder and wordline drivers
.. =============================================================================

=============================================
kls_decoder: row decoder and wordline drivers
=============================================

1. Design
=========

kls_decoder turns the registered address into one read wordline (rwl_b, active
low, vdd domain) in read cycles and one write wordline (wwl, 0 to vwl) in write
cycles. It also drives the replica read wordline rwlr_b, the replica write
wordline wwlr and the replica empty window wrep. It is the only block in which
clk, rd, wr, rep, ready and rel are combined into wordline timing.

The row enables wait for the address that the decoder actually receives.
kls_ctrl raises ready one gate after its command and address flops switch, on
the same clock net and with the same flop type, so ready is a replica of the
address path. The read enable ren is clk, ready, rd and not rel, and the write
enable wen is clk, ready and wr. wen follows ready by two gates and ren by
four, so each rises after the last address literal has settled at every
corner (section 4), and both fall at once when clk falls. In idle and reset
cycles ready stays low and no enable moves.

ready comes from an XOR2 of the routed kls_ctrl, whose series pull-up gives a
slow edge (0.60 ns from 10 to 90 % at ss under the decoder's load, decoder bench
in the CI run of commit 82ad2ef, read from its waveforms). The
decoder therefore puts only small pFETs on ready, and the write enable takes
it on a low-threshold nFET (nfet_01v8_lvt) at the bottom of its NAND3, which
conducts early in the edge.

Each flop output of kls_ctrl drives one small inverter, whose output is the
complement literal and drives a second inverter for the true literal. rd, wr
and rep are buffered in the same way. The flops therefore carry a single
gate, and the inner nodes of the predecoder stacks, which kick a high input
upwards when they charge, act on inverters with 3 um pull-ups instead of on
the flops.

Eight predecoder gates (two 2-to-4 predecoders) each hold a read NAND and a
write NAND on one shared literal stack. The read NAND takes ren and the write
NAND wen, each at the top of the stack next to its output. The read outputs
are the read lines: pan in the a group, and pbn with its buffered copy pb in
the b group. The write outputs are buffered onto the write lines wa and wb,
which only the level shifters take. Read lines therefore move only in reads
and write lines only in writes. Two small nFETs, gated by the complement of
ready, hold the two inner nodes of each stack at 0 V between cycles, so two
literals falling together cannot leave them below ground under an output at
vdd.

The read select of a row passes pb to its rsel node through a pFET that pan
opens, and holds rsel low through nFETs gated by pan and pbn. No node of the
select is left floating. rsel drives the RWL driver.

A read ends at the predecoders. Each a-group read NAND has a release nFET
gated by rel_b (rel inverted) above ren, and a pFET gated by rel_b from pan to
vdd. When rel rises, rel_b cuts the selected stack and raises pan at once, so
the pass pFETs of its rows close and rsel falls through the pan-gated nFET.
The selected rwl_b rises four gates after rel (rel_b, pan, rsel, rwl_b)
instead of six through ren. ren still falls three gates after rel and holds
the rows off until clk falls, when kls_saegen lowers rel again, so rel_b can
never reopen a stack while ren is high. The inner node between the release
nFET and ren is pulled up through a small nFET gated by ren_b while ren is
low, so it is never left at 0 V under a falling gate.

The write path of a row is a level shifter whose thin pair takes wa and wb
under a thick cascode held at vdd, so the vwl side cannot pull the thin
devices above vdd. The cascode pulls down drv_b, the gate of the WWL driver,
against a small keeper only. After a write, drv_b is reset by a pFET that is
switched on only while the row's own wwl is high and the row reset rst is
high. rst is high while clk is low, except in read cycles, and it rises only
two gates after wen has fallen, by which time the write lines are down. The
reset therefore breaks the level shifter before it makes the drv_b pull-up
(section 4). The pull-down of the WWL driver is 1.5 um, so wwl falls in about
1 ns.

The read replica is a row select at about half a row's widths, for its
eight cells, on its own line pair, prn and pr, driven by a copy of the
b-group read NAND with the release devices of an a-group gate. prn and pr
each carry 10 fF of wire, and the release nFET of the replica gate is 8 um,
so rwlr_b falls within about 10 ps of the selected rwl_b (section 4), the
replica and data cells take their read step together, and rwlr_b is
released with the data row. The write replica row is the subject of section 2.

2. Replica rewrite
==================

The replica cells set the read reference, so their stored 1 must be no older
than the data it is compared with. kls_ctrl raises rep, registered at the
rising edge and timed like wr, in exactly those write cycles that must
rewrite the replica: the first write after a reset, and the first write
after 256 cycles without a rewrite. The decoder rewrites the replica in every
write cycle with rep high and in no other cycle, whatever the address.

The replica is therefore never more than 256 cycles (2.56 us at 100 MHz)
older than the word being written, and at any time it is at most 256 cycles
older than any stored word. A word written earlier than the last rewrite is
older than the replica. The bound holds for every access pattern, including
one that never writes a given word, and it is well inside the specification's
10 us hold.

rep drives one small inverter, and a second one gives rep_i. sel is wen and
rep_i, from a NAND2 with wen next to its output and a 4 um inverter, so it
rises only in writes with rep, two gates after wen, like a write line. Its
inner node is held at 0 V while ready is low, which covers the edge at which
rep_i falls after a rewrite. sel drives the write replica row, which is the
write path of a row at half its widths for the replica cells, with one 2.5
um thin device under its cascode in place of the pair.

In a rewrite the cells are emptied and then written with a 1, so the replica
1 is always written from 0 like the weakest data 1. wrep is low for one
window after sel rises, which empties the cells, and the replica row is reset
one window after the data rows through rstr. Each window is one node with a
MIM capacitor, discharged by a 0.42/1 um nFET and read by a small inverter,
so the two windows track over the corners. The reset window is charged only
while rep is high, so its capacitor takes no charge in the other writes.
Without rep, rstr follows rst, which resets the replica row with the data
rows and, in idle and reset cycles, clears one left high at power-up. The
replica 1 is written 0.01 to 0.09 ns longer than a data 1 (replica_skew_ns,
section 6).

3. Ports
========

The ports are listed in the following table in subcircuit order.

======================== ========= ====== ===========================================
Port                     Direction Domain Function
======================== ========= ====== ===========================================
clk                      input     vdd    Clock, each rising edge starts a cycle
rd, wr                   input     vdd    Registered read and write requests
rep                      input     vdd    Replica rewrite request, high with wr
ready                    input     vdd    Address and command valid, from kls_ctrl
rel                      input     vdd    Read release from kls_saegen
addr_q0 to addr_q3       input     vdd    Registered address, addr_q0 least significant
rwl_b0 to rwl_b15        output    vdd    Read wordlines, low for the selected row
wwl0 to wwl15            output    vwl    Write wordlines, high for the selected row
rwlr_b                   output    vdd    Replica read wordline
wwlr                     output    vwl    Replica write wordline
wrep                     output    vdd    Replica empty window, low while the replica is emptied
vdd, vwl, vss            supply           Core rail, write-wordline rail, ground
======================== ========= ====== ===========================================

4. Timing
=========

In a read cycle the selected rwl_b and rwlr_b fall together once ren has
risen, and rise again when rel rises or clk falls. In a write cycle the
selected wwl rises once wen has risen and falls after clk falls, when the row
reset rst has reached the row. wwlr rises with the selected wwl of a write
with rep and falls one window after it. In idle cycles no wordline moves.

The enables are timed from ready, which kls_ctrl raises on the same clock net
as its address flops. The following table gives the margins from the decoder
testbench with the routed kls_ctrl (section 6), all taken between crossings
of vdd/2 in the four cycles that move every address bit and given as the
least over them. The complement margin runs from the last complement literal
to the cycle's enable (ren or wen), the literal margin from the last literal
of either polarity, since the true literals are one inverter later, and ready
after the address from the last true literal to ready itself. A late literal
could raise a wrong line only about 100 ps after the enable, through the
predecoder gate.

================================ ====== ====== ====== ====== ======
Margin (ns)                      tt     ss     ff     sf     fs
================================ ====== ====== ====== ====== ======
Complement literal to enable     0.235  0.429  0.145  0.320  0.270
Any literal to enable            0.175  0.340  0.101  0.243  0.203
Last true literal to ready       0.069  0.153  0.033  0.120  0.050
================================ ====== ====== ====== ====== ======

ready crosses after the last true literal at every corner, by 33 to 153 ps;
with the kit's plain cell netlists the two crossed within 50 ps of each
other (commit 34428ba). The margins come from the enable's own gates after
ready, and they are largest at ss, where each gate is slowest. In the same
runs at ff ready rises 0.157 to 0.180 ns after the last addr_q (read from
the waveforms), and the flow bench allows as little as 0.089 ns
(ready_lead_ns at its fast corner), so the complement margin at ff keeps
about 0.08 ns beyond that spread.

At the end of a write the write lines fall before the reset pFET of the
selected row turns on. The gap from the later of the row's level-shifter
inputs falling through 0.4 V to its reset pFET gate falling through vwl - 1 V
is 0.231 ns at tt, 0.473 ns at ss, 0.121 ns at ff, 0.278 ns at sf and
0.358 ns at fs (reset_gap_ns, same runs). rwlr_b falls between 7 ps before
(ff) and 11 ps after (ss) the selected rwl_b (replica_read_skew_ns).

5. Key sizes
============

The sizes that set the block's figures are given in the following table.
Widths and lengths are in micrometres. Thick devices are nfet_g5v0d10v5 and
pfet_g5v0d10v5 with their n-wells at vwl.

============================ ================== =============================================
Device                       W / L              Reason
============================ ================== =============================================
Literal inverters            p 3, n 1 / 0.15    Hold a high literal against stack kicks, fall slowly
ready pFETs                  0.5 and 1 / 0.15   Light load on the slow ready edge
wen NAND, ready nFET (lvt)   4 / 0.15           Conducts early in the ready edge
Predecoder NAND, enable      4 / 0.15           Last input to arrive, nearest the output
Literal stack                a 3, b 4 / 0.15    Shared by the read and write NANDs
Inner-node keepers           1 / 0.15           Hold both stack nodes at 0 V while ready is low
rel_b inverter               p 2, n 4 / 0.15    Ten release gates and 60 um of wire
Release nFET and pFET        4 / 0.15           Cut the a-group stack and raise pan at rel
Replica release nFET         8 / 0.15           Keeps rwlr_b within about 10 ps of rwl_b
pan pull-up (ren)            1 / 0.15           Holds the pan line high once ren has fallen
Row select pass pFET         6 / 0.15           Charges the RWL driver gate from pb
RWL driver pull-down         28 / 0.15          16 read devices held within 40 mV of vss
Replica RWL pull-down        20 / 0.15          rwlr_b below a data rwl_b for eight cells
WWL cascode (thick)          28 / 0.5           Pulls the driver gate down in about 100 ps at ss
WWL thin pair                10 / 0.15          Low resistance under the cascode
wa and wb line drivers       p 16, n 4 / 0.15   Four pairs and 60 um of wire, quick fall
WWL keeper (thick)           0.42 / 1           Holds drv_b of unselected rows, weak against the pair
WWL reset pFET (thick)       4 / 0.5            Resets drv_b while rst and wwl are high
WWL driver pull-up (thick)   24 / 0.5           16 write gates and 60 um of wire past vdd + 1 V
WWL driver pull-down (thick) 1.5 / 0.5          Slower wwl fall, less crowbar in the reset
Replica windows              0.42 / 1           54 and 39 fF MIMs, about 1.3 ns at tt
============================ ================== =============================================

6. Results
==========

The following table gives the decoder testbench figures at each corner. Every
figure comes from the schematic netlist with estimated wire loads, in the
CI run of commit 82ad2ef. The testbench drives kls_ctrl as routed
(cells/kls_ctrl.sp, its kit cells extracted) from kit inverters, loads rd,
wr, rep, ready and each addr_q with 5 fF of wire, loads every row with 16
cells whose read devices sink about 65 uA each (gate at 1.2 V, drain at vdd)
and the replica rows with 20 cells, and loads wrep with the input inverter
of kls_replica and 15 fF of wire. A chain of six kit delay cells and a flop
stands in for kls_saegen and raises rel 0.9 ns (ff) to 1.9 ns (ss) after
rwlr_b falls. The cycles are an idle cycle, writes to rows 5, 10, 5 and 0
and reads of rows 10 and 5. kls_ctrl raises rep in the first write, the
first after the reset, so the replica is rewritten there, and the later
writes, that of row 0 among them, must leave wwlr low.

=============== ====== ====== ====== ====== ====== ==========================================
Figure          tt     ss     ff     sf     fs     Definition
=============== ====== ====== ====== ====== ====== ==========================================
wwl_delay_ns    1.11   1.82   0.82   1.40   1.36   clk rising to wwl past vdd + 1 V
rwl_delay_ns    1.18   1.95   0.86   1.47   1.46   clk rising to rwl_b below vdd/2
rwl_rise_mv     29.0   28.3   34.8   36.4   26.7   selected rwl_b above 0 V while sinking
release_ns      0.34   0.50   0.26   0.41   0.40   rel rising to rwl_b above vdd/2
glitch_mv       3.3    2.8    7.1    4.7    2.7    largest excursion of an unselected wordline
wwl_fall_ns     1.57   2.16   1.33   1.88   1.84   clk falling to wwl below vwl/2
replica_skew_ns 0.07   0.01   0.09   0.01   0.09   replica 1 write time against a data 1
wwlr_held_mv    0.7    444    0.9    46.6   3.6    highest wwlr from the first read to the end
thin_max_v      1.880  1.712  2.076  1.693  1.701  largest voltage across a thin device
=============== ====== ====== ====== ====== ====== ==========================================

The write wordline must pass vdd + 1 V within 1.2 ns of clk. It does so at
tt and ff, and takes 1.82 ns at ss, 1.40 ns at sf and 1.36 ns at fs. At ss
ready passes vdd/2 1.22 ns after clk and wen 1.41 ns, and the write NAND,
line driver, level shifter and WWL driver take 0.41 ns after wen. With the
kit's plain cell netlists ready came about 0.4 ns earlier and the row read
1.375 ns at ss (design failures, item 91). Eight attempts on that netlist
are recorded in items 85 and 86, and the row stays in signoff/pending. At
ss wwlr is still at 0.44 V 0.3 ns before the next rising edge, since the
replica row is reset one window after the data rows and its 0.75 um
pull-down is slow. It is below 1 mV 1.2 ns after that edge, 0.8 ns before
rwlr_b falls (read from the same run's waveforms). The writes of rows 10, 5
and 0, which have no rep, leave wwlr below 1 mV at every corner.

The column testbench drives the decoder from kit inverters, with rd, wr, rep
and addr_q0 changing 0.3 ns after each edge and ready rising 0.15 ns after
them and falling 0.45 ns after clk falls, as kls_ctrl's ready does. rep is
high in both writes, to rows 0 and 1, so the replica is rewritten in the
write just before the reads, and the rows are read back through the
extracted core, 16 sense amplifiers and kls_saegen. The following table gives
its figures that the decoder sets, from the nominal runs of the CI run of
commit 82ad2ef (extracted core). The release times and the lowest rbl were
read from the same runs' waveforms in the read of row 0.

==================== ====== ====== ====== ====== ====== ===========================================
Figure               tt     ss     ff     sf     fs     Definition
==================== ====== ====== ====== ====== ====== ===========================================
replica_offset_mv    9.41   8.22   16.40  12.08  6.13   replica storage node against a data 1
margin_one_mv        599.3  571.5  584.4  541.3  500.6  stored-1 read-bitline difference at sae
margin_zero_mv       319.0  249.2  341.7  251.0  277.5  stored-0 read-bitline difference at sae
sn_low_v             -0.524 -0.442 -0.525 -0.464 -0.545 lowest stored 0 after a write
sae to release (ps)  272    399    216    334    328    sae to rwl_b0 rising, both at vdd/2
isolation lead (ps)  99     172    66     121    141    sae at 90 % of vdd to rwl_b0 at 10 %
lowest rbl (V)       0.58   0.59   0.69   0.62   0.59   lowest read bitline from sae until rwl_b0
                                                        reaches vdd/2
==================== ====== ====== ====== ====== ====== ===========================================

Each sense amplifier opens its input switches, which sae gates, as sae rises,
so every input is isolated before sae reaches 90 % of vdd. The selected row
starts to rise 66 to 172 ps later, so no column loses its sample to the
release.

The macro bench's access times and margins over the corners are given in
the sense section (section 5).

A stored 0 falls below -0.3 V at every corner. It follows the falling wwl at
about 0.13 V per volt whatever the fall rate, so the 1.5 um pull-down of the
WWL driver, which slows the fall to about 1 ns, raised it only from -0.59 to
-0.52 V at ff, and a slower fall left wwlr high into the next read at ss
(design failures, item 57).

7. Power
========

The decoder's energy in a read and in a write, on each rail and beside what
its loads need, is given in the breakdown table of the power section. Four
choices keep it there. The replica row is rewritten only under rep,
once after reset and then once every 256 cycles, so an ordinary write
switches one wwl. The replica reset window is charged only under rep. The
rows are released at the predecoders, so rel_b switches ten release gates
rather than 16 row NANDs. The replica read select, for eight cells, is a
row select at about half its widths with a 20 um RWL pull-down, and the
read-enable devices of the predecoders are small, since a read has time to
spare.

8. Thin-oxide stress
====================

Every thin-oxide device (nfet_01v8, nfet_01v8_lvt and pfet_01v8) of the
decoder is held to the kit's rating for the 1.8 V FETs, 1.95 V between any
two terminals (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS
FET and 1.8V PMOS FET, Operating Voltages where SPICE models are valid: V_DS
0 to 1.95 V, V_GS 0 to 1.95 V, V_BS +0.3 to -1.95 V). The decoder testbench
keeps every node, and benches/decoder_post.py takes the largest difference
between any two terminals of each of the decoder's own 378 thin devices over
the whole run (thin_max_v) and how far it exceeds the corner's vdd
(thin_over_vdd_mv). The devices of kls_ctrl and of the testbench are not
counted, but a decoder device whose gate is a kls_ctrl output is. The project
row thin_over_vdd holds the second figure to 100 mV at every corner.

The following table gives the largest voltage across any thin device in the
runs of section 6, with the device and the terminal pair.

====== ============ ================ ====== ====================================
Corner thin_max_v   thin_over_vdd_mv Pair   Device
====== ============ ================ ====== ====================================
tt     1.880 V      79.7             ds     xpdr.xn10, replica pr driver
ss     1.712 V      91.7             ds     xpdr.xn10, replica pr driver
ff     2.076 V      96.1             ds     xpl6, replica reset window inverter
sf     1.693 V      73.1             ds     xrw3.xn7, level-shifter thin pair
fs     1.701 V      81.0             ds     xpdr.xn10, replica pr driver
====== ============ ================ ====== ====================================

At ff the core supply is 1.98 V, above the rating, so every device across
vdd reads at least 1.98 V there and thin_device_voltage cannot be met at that
corner. The overshoot above vdd is what the design controls. The row selects
have no stacked node, the stacks of the predecoders and of sel have their
inner nodes held at 0 V while ready is low, the release node of each read
NAND is held up while ren is low, the flop outputs and rd, wr and rep reach
the stacks through inverters, and the few gates whose inputs switch in one
event carry 5 fF MIMs on their inner or output nodes (design failures, items
51, 55, 80 and 82). What remains is the feedthrough of fast input edges into
lightly loaded gate outputs.

9. Schematic
============

The schematic is cells/kls_decoder.sp, with estimated wire loads on the
predecoder, write, enable, release and reset lines. The write path of one row
is shown below. The read path is the row select and the RWL driver.

::

                       vwl            vwl                 vwl
                        |              |                   |
    NAND(rst, wwl) ---o| reset  wwl --o| keeper    drv_b --o| 24 / 0.5
                        |              |                   |
    drv_b --------------+--------------+-------------------+------ wwl
                        |                                  |
               vdd ----| cascode 28 / 0.5          drv_b --| 1.5 / 0.5
                        |                                  |
                       cas                                vss
                        |
                wa ----| 10 / 0.15
                        |
                wb ----| 10 / 0.15
                        |
                       vss
