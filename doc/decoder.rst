=============================================
kls_decoder: row decoder and wordline drivers
=============================================

1. Design
=========

kls_decoder turns the registered address into one read wordline (rwl_b, active
low, vdd domain) in read cycles and one write wordline (wwl, 0 to vwl) in write
cycles. It also drives the replica read wordline rwlr_b, the replica write
wordline wwlr and the replica empty window wrep. It is the only block in which
clk, rd, wr, ready and rel are combined into wordline timing.

The row enables wait for the address that the decoder actually receives.
kls_ctrl raises ready one gate after its command and address flops switch, on
the same clock tree and with the same flop type, so ready is a replica of the
address path. The read enable ren is clk, ready, rd and not rel, and the write
enable wen is clk, ready and wr. wen follows ready by two gates and ren by
four, so each rises after the last address literal has settled at every
corner (section 3), and both fall at once when clk falls. In idle and reset
cycles ready stays low and no enable moves.

Each flop output of kls_ctrl drives one small inverter, whose output is the
complement literal and drives a second inverter for the true literal. rd and
wr are buffered in the same way. The flops therefore carry a single gate, and
the inner nodes of the predecoder stacks, which kick a high input upwards when
they charge, act on inverters with 3 um pull-ups instead of on the flops.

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
select is left floating, so the overshoot that the stacked read row gates of
the earlier design showed at ff cannot arise there. rsel drives the
RWL driver. rel rising, or clk falling, ends the read through ren.

The write path of a row is a level shifter whose thin pair takes wa and wb
under a thick cascode held at vdd, so the vwl side cannot pull the thin
devices above vdd. The cascode pulls down drv_b, the gate of the WWL driver,
against a small keeper only. After a write, drv_b is reset by a pFET that is
switched on only while the row's own wwl is high and the row reset rst is
high. rst is high while clk is low, except in read cycles, and it rises only
two gates after wen has fallen, by which time the write lines are down. The
reset therefore breaks the level shifter before it makes the drv_b pull-up
(section 3). The pull-down of the WWL driver is 1.5 um, so wwl falls in about
1 ns.

The read replica is a row select on its own line pair, prn and pr, driven by a
copy of the b-group read NAND. Each line carries 15 fF of wire, so rwlr_b
falls just after the selected rwl_b and the replica and data cells take
their read step together. The
write replica row, at half the widths of a row for its eight cells, has two
single thin devices of half the pair's width in parallel under its cascode.
One takes wb0, so the replica cells are rewritten in every write to rows 0 to
3, through a copy of that row's write path. The other takes stw, which rises
in the first write after a reset. A latch stale is set while rst_n is low and
cleared one window after the replica row has been selected. The replica 1
therefore ages at most as long as the data 1s of a line that is written word
by word, and the replica is written in the first write after power-up before
any read needs it. An application that writes none of words 0 to 3 for
longer than the retention hold leaves the replica older than its data, and
its reference then rises as the replica droops.

In a replica rewrite the cells are emptied and then written with a 1, so the
replica 1 is always written from 0 like the weakest data 1. wrep is low for
one window after sel (wb0 or stw) rises, which empties the cells, and the
replica row is reset one window after the data rows through rstr. Each window
is one node with a MIM capacitor, discharged by a 0.42/1 um nFET and read by a
small inverter, so the two windows track over the corners.

2. Ports
========

The ports are listed in the following table in subcircuit order.

======================== ========= ====== ===========================================
Port                     Direction Domain Function
======================== ========= ====== ===========================================
clk                      input     vdd    Clock, each rising edge starts a cycle
rst_n                    input     vdd    Reset, active low, requests a replica rewrite
rd, wr                   input     vdd    Registered read and write requests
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

3. Timing
=========

In a read cycle the selected rwl_b and rwlr_b fall together once ren has
risen, and rise again when rel rises or clk falls. In a write cycle the
selected wwl rises once wen has risen and falls after clk falls, when the row
reset rst has reached the row. wwlr rises with the selected wwl of a write
that rewrites the replica and falls one window after it. In idle cycles no
wordline moves.

The enables are timed from ready, which kls_ctrl raises on the same clock
tree as its address flops. The following table gives the margins from the
decoder testbench with the routed kls_ctrl (section 5), all taken between
crossings of vdd/2 in the four cycles that move every address bit and given
as the least over them. The complement margin runs from the last complement
literal to the cycle's enable (ren or wen), the literal margin from the last
literal of either polarity, since the true literals are one inverter later,
and ready after the address from the last true literal to ready itself. A
late literal could raise a wrong line only about 100 ps after the enable,
through the predecoder gate.

================================ ====== ====== ====== ====== ======
Margin (ns)                      tt     ss     ff     sf     fs
================================ ====== ====== ====== ====== ======
Complement literal to enable     0.231  0.412  0.146  0.343  0.245
Any literal to enable            0.157  0.293  0.097  0.251  0.155
Last true literal to ready       0.020  0.057  0.006  0.081  -0.030
================================ ====== ====== ====== ====== ======

The last row shows that ready and the literals cross within 80 ps of each
other at every corner, as the replica of the address path intends. The
margins come from the enable's own gates after ready, and they are largest
at ss, where each gate is slowest. ready_lead_ns, the spread between the
outputs of the routed block as its flow bench reports it, was not available
to this design and is not included.

At the end of a write the write lines fall before the reset pFET of the
selected row turns on. The gap from the later of the row's level-shifter
inputs falling through 0.4 V to its reset pFET gate falling through vwl - 1 V
is 0.216 ns at tt, 0.443 ns at ss, 0.107 ns at ff, 0.259 ns at sf and
0.341 ns at fs (reset_gap_ns, same runs). rwlr_b falls 6 to 11 ps after the
selected rwl_b at every corner (replica_read_skew_ns).

4. Key sizes
============

The sizes that set the block's figures are given in the following table.
Widths and lengths are in micrometres. Thick devices are nfet_g5v0d10v5 and
pfet_g5v0d10v5 with their n-wells at vwl.

============================ ================== =============================================
Device                       W / L              Reason
============================ ================== =============================================
Literal inverters            p 3, n 0.5 / 0.15  Hold a high literal against stack kicks, fall slowly 
Predecoder NAND, enable      4 / 0.15           Last input to arrive, nearest the output
Literal stack                a 3, b 4 / 0.15    Shared by the read and write NANDs
Inner-node keepers           1 / 0.15           Hold both stack nodes at 0 V while ready is low
pan pull-up (ren)            6 / 0.15           Returns the pan line within the release
Row select pass pFET         6 / 0.15           Charges the RWL driver gate from pb
RWL driver pull-down         32 / 0.15          16 read devices held within 30 mV of vss at ff
WWL cascode (thick)          28 / 0.5           Pulls the driver gate down in about 100 ps at ss
WWL thin pair                10 / 0.15          Low resistance under the cascode
wa and wb line drivers       p 16, n 4 / 0.15   Four pairs and 60 um of wire, quick fall          
WWL keeper (thick)           0.42 / 1           Holds drv_b of unselected rows, weak against the pair
WWL reset pFET (thick)       4 / 0.5            Resets drv_b while rst and wwl are high
WWL driver pull-up (thick)   24 / 0.5           16 write gates and 60 um of wire past vdd + 1 V
WWL driver pull-down (thick) 1.5 / 0.5          Slower wwl fall, less crowbar in the reset
Replica windows              0.42 / 1           50 and 39 fF MIMs, about 1.4 ns at tt
============================ ================== =============================================

5. Results
==========

The following table gives the decoder testbench figures at each corner. Every
figure comes from the schematic netlist with estimated wire loads, in the
run of ``signoff sim signoff/kaplinestore.toml decoder --corner
tt,ss,ff,sf,fs -j 2`` on commit 8001dbe. The testbench drives kls_ctrl as
routed (cells/kls_ctrl.sp, with its clock tree) from kit inverters, loads
rd, wr, ready and each addr_q with 5 fF of wire, loads every row with 16
cells whose read devices sink about 65 uA each (gate at 1.2 V, drain at vdd)
and the replica rows with 20 cells, and loads wrep with the input inverter of
kls_replica and 15 fF of wire. A chain of six kit delay cells and a flop
stands in for kls_saegen and raises rel 0.9 ns (ff) to 1.9 ns (ss) after
rwlr_b falls. The cycles are an idle cycle, writes to rows 5, 10, 5 and 0 and reads of rows
10 and 5, and the write of row 5 after the reset and the write of row 0
rewrite the replica.

=============== ====== ====== ====== ====== ====== ==========================================
Figure          tt     ss     ff     sf     fs     Definition
=============== ====== ====== ====== ====== ====== ==========================================
wwl_delay_ns    1.15   1.79   0.89   1.44   1.38   clk rising to wwl past vdd + 1 V
rwl_delay_ns    1.17   1.85   0.88   1.45   1.42   clk rising to rwl_b below vdd/2
rwl_rise_mv     26.3   25.6   30.8   33.2   23.8   selected rwl_b above 0 V while sinking
release_ns      0.52   0.75   0.41   0.61   0.62   rel rising to rwl_b above vdd/2
glitch_mv       3.4    2.9    7.1    4.7    2.7    largest excursion of an unselected wordline
wwl_fall_ns     1.57   2.15   1.33   1.88   1.83   clk falling to wwl below vwl/2
replica_skew_ns 0.03   0.14   0.02   0.09   0.03   replica 1 write time against a data 1
thin_max_v      1.894  1.715  2.076  1.705  1.710  largest voltage across a thin device
=============== ====== ====== ====== ====== ====== ==========================================

The write wordline must pass vdd + 1 V within 1.2 ns of clk. It does so at
tt and ff only. At ss, sf and fs it misses, because the routed kls_ctrl puts
addr_q0 0.79 ns after clk at ss and the enable must wait for it, and the row
stays in signoff/pending with the attempts of design failures, item 56. At
ss wwlr is still at 0.33 V when the next cycle starts, since the replica row
is reset one window after the data rows and its 0.75 um pull-down is slow,
and it is below 1 mV before rwlr_b falls 1.9 ns later.

The replica 1 is written 0.02 to 0.14 ns shorter than a data 1.

The column testbench drives the decoder from kit inverters, with rd, wr and
addr_q0 changing 0.3 ns after each edge and ready rising 0.15 ns after them
and falling 0.45 ns after clk falls, as kls_ctrl's ready does. It writes rows
0 and 1, both of which rewrite the replica, and reads them back through the
extracted core and 16 sense amplifiers. The following table gives its
figures that the decoder sets, from ``signoff sim signoff/kaplinestore.toml
column --corner tt,ss,ff,sf,fs --samples 0 -j 2`` on commit 8001dbe
(extracted core, nominal).

================= ====== ====== ====== ====== ====== ===========================================
Figure            tt     ss     ff     sf     fs     Definition
================= ====== ====== ====== ====== ====== ===========================================
replica_offset_mv 4.70   17.13  4.07   19.33  2.21   replica storage node against a data 1
margin_one_mv     579.3  560.7  574.3  528.8  489.4  stored-1 read-bitline difference at sae
margin_zero_mv    300.4  239.1  321.0  236.7  263.3  stored-0 read-bitline difference at sae
sn_low_v          -0.531 -0.450 -0.525 -0.467 -0.554 lowest stored 0 after a write
================= ====== ====== ====== ====== ====== ===========================================

A stored 0 falls below -0.3 V at every corner. It follows the falling wwl at
about 0.13 V per volt whatever the fall rate, so the 1.5 um pull-down of the
WWL driver, which slows the fall to about 1 ns, raised it only from -0.59 to
-0.52 V at ff, and a slower fall left wwlr high into the next read at ss
(design failures, item 57).

6. Power
========

The power bench gives 1.096 mW at tt (vdd 0.953 mW, vwl 0.143 mW) on commit
8001dbe (``signoff sim signoff/kaplinestore.toml power --corner tt -j 1``,
extracted core), against the specification's 1 mW. A copy of that run with
one zero-volt source for each block and rail, as in the breakdown testbench,
splits it as given in the next table. The breakdown testbench itself no
longer runs, because its kls_ctrl instance has no ready.

=========== ======== ======== ========================================
Block       vdd (mW) vwl (mW) Earlier breakdown (power document)
=========== ======== ======== ========================================
kls_ctrl    0.173             0.085, synthesis netlist
kls_decoder 0.253    0.143    0.333 and 0.214
kls_core    0.114             0.130
kls_wdrv    0.059             0.058
kls_sense   0.310             0.309
kls_saegen  0.045             0.046
=========== ======== ======== ========================================

The decoder takes 0.396 mW in all, 0.151 mW less than before. In the power
bench's alternating cycles no enable, predecoder line or replica line moves
in a cycle that does not need it. The enable chain and its wle_b are gone,
ready moves the enables in read and write cycles only, and the read lines
carry only the row selects, since the level shifters hang on the write lines
wa and wb. The replica lines prn and pr move in reads only, with 15 fF of
wire each, and the read enable no longer drives 17 row gates. The routed
kls_ctrl, with its clock tree and input delay cells, takes 0.088 mW more than
the synthesis netlist of the earlier breakdown, so the macro gains only
part of the decoder's saving.

Two changes were also measured alone, each on a copy of the run above with
one edit to the decoder. Rewriting the replica in every write, as before,
gives 1.179 mW (vwl 0.191 mW), so writing it only in writes to rows 0 to 3
and after a reset saves 0.083 mW at tt, 0.048 mW of it from vwl. The power
bench's measured writes go to rows 2 to 9, so a quarter of them rewrite the
replica, as in a line written word by word. Taking busy from wen_b itself, without
the two gates that let the write lines fall first, gives 1.095 mW with the
same vwl power, since the small rst pull-ups and the capacitor on rst_a
already hold the reset back until the lines are down at tt.
A weaker WWL driver pull-down (1.5 against 6 um, design failures, item 57)
moved the bench from 1.087 to 1.079 mW before the changes of items 51 and 55,
which added 0.017 mW of inverters, keepers and capacitors.

The parent commit 104892e, with the earlier decoder and the same routed
kls_ctrl, gives 1.266 mW on the same command (vdd 1.053 mW, vwl 0.213 mW),
whose enable is timed by a delay chain from clk and not from ready. Against it the decoder's changes
save 0.170 mW, and the macro misses the specification's 1 mW by 0.096 mW,
with the sense amplifiers and kls_ctrl as the largest remaining blocks.

7. Thin-oxide stress
====================

Every thin-oxide device (nfet_01v8 and pfet_01v8) of the decoder is held to
the kit's rating for the 1.8 V FETs, 1.95 V between any two terminals
(SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V
PMOS FET, Operating Voltages where SPICE models are valid: V_DS 0 to
1.95 V, V_GS 0 to 1.95 V, V_BS +0.3 to -1.95 V). The decoder testbench keeps
every node, and benches/decoder_post.py takes the largest difference between
any two terminals of each of the decoder's own 372 thin devices over the
whole run (thin_max_v) and how far it exceeds the corner's vdd
(thin_over_vdd_mv). The devices of kls_ctrl and of the testbench are not
counted, but a decoder device whose gate is a kls_ctrl output is. The
project row thin_over_vdd holds the second figure to 100 mV at every corner.

The following table gives the largest voltage across any thin device in the
runs of section 5, with the device and the terminal pair.

====== ============ ================ ====== ====================================
Corner thin_max_v   thin_over_vdd_mv Pair   Device
====== ============ ================ ====== ====================================
tt     1.894 V      94.1             dg     xpw7, replica request gate
ss     1.715 V      94.5             dg     xpr3, read enable NAND3
ff     2.076 V      95.6             db     xnw6, replica request gate
sf     1.705 V      85.2             dg     xpr3, read enable NAND3
fs     1.710 V      89.7             gs     xnk3, enable stack keeper
====== ============ ================ ====== ====================================

At ff the core supply is 1.98 V, above the rating, so every device across
vdd reads at least 1.98 V there and thin_device_voltage cannot be met at that
corner. The overshoot above vdd is what the design controls. The earlier
design reached 133 to 212 mV, mostly on its stacked read row gates and its
enable chain. The row selects have no stacked node, the stacks of the
predecoders have both inner nodes held at 0 V while ready is low, the flop
outputs and rd and wr reach the stacks through inverters, and the few gates
whose inputs switch in one event carry 5 fF MIMs on their inner or output
nodes (design failures, items 51 and 55). What remains is the feedthrough of
fast input edges into lightly loaded gate outputs.

8. Schematic
============

The schematic is cells/kls_decoder.sp, with estimated wire loads on the
predecoder, write, enable and reset lines. The write path of one row is shown
below. The read path is the row select and the RWL driver.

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
