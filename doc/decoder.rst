=============================================
kls_decoder: row decoder and wordline drivers
=============================================

1. Design
=========

kls_decoder turns the registered address into one read wordline (rwl_b, active
low, vdd domain) in read cycles and one write wordline (wwl, 0 to vwl) in write
cycles. It also drives the replica read wordline rwlr_b and the replica write
wordline wwlr. It is the only block in which clk, rd, wr and rel are combined
into wordline timing.

The address flops drive the decoder directly. Each flop output is a true
literal and feeds one small inverter that makes its complement, so no literal
is more than one gate from its flop. Eight predecoder gates (two 2-to-4
predecoders) combine two literals with the wordline enable wle in a
three-input NAND and drive a predecoder line across the sixteen rows. wle is
clk delayed by a ten-stage inverter chain and gated with clk, so it rises
after the last literal has settled at every corner (section 3) and falls as
soon as clk falls. Every predecoder line is therefore low while the address changes,
and rises only for the addressed pair, which makes every row select glitch-free
by construction.

A small nFET holds the node under the wle device of each predecoder gate at
0 V while wle is low. Without it, two literals falling together leave their
channel charge on that node and pull it below ground while y_b stays at vdd
(design failures, item 21). The inner nodes of the read row gates carry a
15 fF capacitor each for the same reason.

Each row contains a read row gate (a three-input NAND of its two predecoder
lines and ren), a predriver and the RWL driver. ren is rd and not rel, and it
also waits until wwlr has fallen, so that the replica cells have taken their
wordline step before any read starts. rel rising, or clk falling, ends the
read.

The write path of a row is a level shifter driven by the row's pa line and
by a write line pw. Each pb predecoder has a second NAND on the same literal
stack, gated by the write enable wlew in place of wle, and its own line
driver, so its pw line follows the pb line in write cycles and stays at 0 V
in read and idle cycles. wlew is wle and wr, built as a NOR of wle_b and
wr_b. wr_b settles one small gate after the wr flop, like the address
complements, so the write request has its level before wle_b falls, as an
address literal has before wle rises (design failures, item 35). Two thin
devices gated by pa and pw
sit under a thick cascode whose gate is tied to vdd, so the vwl side cannot
pull the thin devices above vdd. The cascode pulls down drv_b, the gate of
the WWL driver, against a small keeper only. After a write, drv_b is reset by
a pfet that is switched on only while the row's own wwl is high and the row
reset rst (high while clk is low, except in read cycles) is asserted, so the
reset never fights a row that is being selected and the shared rst line
stays light.

The two replica rows are copies of a row. The read replica is addressed by a
copy of a predecoder gate on a line (pr) loaded like a predecoder line, and
follows wle and ren, so rwlr_b falls with the selected rwl_b. The write
replica row, at half the widths of a row for its eight cells, hangs on the
same line and on its write line sel, which follows wlew, so wwlr rises with
the selected wwl of every write cycle and never moves in a read.

The replica cells are emptied and then written with a 1 in every write
cycle, so the replica 1 is always written from 0 like the weakest data 1.
Two equal windows set the timing. wrep is low for one window after the
replica row is selected, which empties the cells, and the replica row is
reset one window after the data rows, so the replica 1 is written for as long
as the data 1. Each window is one node with a MIM capacitor, discharged by a
0.42/1 um nFET and read by a small inverter, so the two windows track over
the corners. The end window's capacitor is 4.4 um square against 5 um,
because the replica reset also passes rstr.

2. Ports
========

The ports are listed in the following table in subcircuit order.

======================== ========= ====== ===========================================
Port                     Direction Domain Function
======================== ========= ====== ===========================================
clk                      input     vdd    Clock; the cycle starts on the rising edge
rd, wr                   input     vdd    Registered read and write requests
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

In a read cycle the selected rwl_b and rwlr_b fall together once wle has risen
and wwlr has fallen, and rise again when rel rises or clk falls. In a write
cycle the selected wwl rises once wle has risen and falls after clk falls,
when the row reset rst has reached the row. wwlr rises with the selected wwl
of a write cycle and falls one window after it. In idle cycles no wordline
moves. The pw lines and sel rise only with wlew. In the first read after a
write, where wr falls, wlew stays below 0.07 V at ff in the column bench
(5 ps step, commit 75ab520).

The following table gives the internal timing, taken from the decoder
testbench with extra probes on the schematic at each corner, before the
changes of design failures, items 21, 22 and 29. The fall of wwl after clk is
given in section 5. The wle margin is
measured between 50 % points, and the predecoder gate adds about 100 ps before
a late literal could raise a wrong line.

=========================================== ============ ============
Quantity                                    Least        Most
=========================================== ============ ============
wle after the last address literal          29 ps (sf)   82 ps (fs)
wwlr below vdd/2 before rwlr_b falls        0.22 ns (ff) 0.45 ns (ss)
=========================================== ============ ============

4. Key sizes
============

The sizes that set the block's figures are given in the following table.
Widths and lengths are in micrometres. Thick devices are nfet_g5v0d10v5 and
pfet_g5v0d10v5 with their n-wells at vwl.

============================ ================== =============================================
Device                       W / L              Reason
============================ ================== =============================================
Address complement inverter  n 1.5, p 1 / 0.15  Light flop load, falls early on a slow rising flop edge
Predecoder NAND, wle input   4 / 0.15           Last input to arrive, nearest the output
Write NAND, wlew input       4 / 0.15           Shares the literal stack of its pb gate
Write stack, lower literal   3 / 0.15           Both NANDs discharge through it in a write
Predecoder line driver       p 12, n 3 / 0.15   Four rows and 60 um of wire
Inner-node keeper            1 / 0.15           Holds the node under wle at 0 V while wle is low
Delay chain                  10 x (0.84, 0.42)  Puts wle after the last literal; last stage 1.8, 0.9
wle_b gate                   n 4.5, p 2 / 0.15  Drives wle, nine keepers and the wlew gate; clk pull-up 3
wlew gate (NOR)              p 16, 20 / 0.15    Rises with wle; 2.3 um MIM on the inner node
RWL driver pull-down         32 / 0.15          16 read devices held within 30 mV of vss at ff
WWL cascode (thick)          28 / 0.5           Pulls the 90 fF driver gate down in about 180 ps at ss
WWL thin pair                10 / 0.15          Low resistance under the cascode
pw line driver               p 16, n 2 / 0.15   Four pairs and 60 um of wire
WWL keeper (thick)           0.42 / 1           Holds drv_b of unselected rows, weak against the pair
WWL reset pfet (thick)       4 / 0.5            Resets drv_b while rst and wwl are high
WWL driver pull-up (thick)   24 / 0.5           16 write gates and 60 um of wire past vdd + 1 V in 150 ps
Replica windows              0.42 / 1           50 and 39 fF MIMs, about 1.2 ns at tt
============================ ================== =============================================

5. Results
==========

The following table gives the decoder testbench figures at each corner. Every
figure comes from the schematic netlist with estimated wire loads, in the
run of ``signoff sim signoff/kaplinestore.toml decoder --corner
tt,ss,ff,sf,fs -j 1`` on commit 75ab520. wrep, which the decoder drives, is
loaded with the input inverter of kls_replica and 15 fF of wire. The testbench drives addr_q, rd
and wr from sky130_fd_sc_hd__dfrtp_1 flops with 5 fF of wire each, loads
every row with 16 cells whose read devices sink about 65 uA each (gate at
1.2 V, drain at vdd), and loads the replica rows with 20 cells.

=============== ====== ====== ====== ====== ====== ==========================================
Figure          tt     ss     ff     sf     fs     Definition
=============== ====== ====== ====== ====== ====== ==========================================
wwl_delay_ns    0.81   1.17   0.65   0.98   0.98   clk rising to wwl past vdd + 1 V
rwl_delay_ns    0.75   1.13   0.58   0.90   0.93   clk rising to rwl_b below vdd/2
rwl_rise_mv     24.9   24.4   28.9   30.3   22.9   selected rwl_b above 0 V while sinking
release_ns      0.37   0.54   0.30   0.45   0.44   rel rising to rwl_b above vdd/2
glitch_mv       2.2    1.6    3.4    2.5    1.8    largest excursion of an unselected wordline
wwl_fall_ns     0.95   1.22   0.85   1.15   1.10   clk falling to wwl below vwl/2
replica_skew_ns 0.10   0.21   0.06   0.16   0.09   replica 1 write time against a data 1
thin_max_v      1.93   1.83   2.13   1.81   1.78   largest voltage across a thin device
=============== ====== ====== ====== ====== ====== ==========================================

The table was run with a 20 ps step limit at the default trtol. The
testbench now runs at trtol 1 with a 100 ps limit. At tt and ff this brings
the four row figures (wwl_delay_ns, rwl_rise_mv, glitch_mv and thin_max_v)
closer to a run at trtol 1 and 10 ps, and moves no figure by more than
10 ps, 0.36 mV or, for thin_max_v, 4.4 mV (design failures, item 39).

The replica 1 is written 0.06 to 0.21 ns shorter than a data 1. This holds
the replica storage node within 27 mV of a data 1 at every corner in the
column bench (design failures, items 22 and 29).

The write wordline must pass vdd + 1 V within 1.2 ns of clk. At ss it does so
with 27 ps to spare, and the figure rises by about 50 ps for every further
5 fF on each flop output, so the control block must sit beside the decoder.

6. Power
========

The decoder takes 0.55 mW of the macro's power at tt, 0.33 mW from vdd and
0.21 mW from vwl, in the breakdown run made before the write enable wlew
replaced wen. The block-by-block breakdown and the decoder's own split are
given in the power section of this datasheet. With wlew the power bench at
tt rose from 1.177 to 1.180 mW (design failures, item 35).

7. Thin-oxide stress
====================

Every thin-oxide device (nfet_01v8 and pfet_01v8) of the decoder is held to
the kit's rating for the 1.8 V FETs, 1.95 V between any two terminals
(SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V
PMOS FET, Operating Voltages where SPICE models are valid: V_DS 0 to
1.95 V, V_GS 0 to 1.95 V, V_BS +0.3 to -1.95 V). The decoder testbench keeps
every node and benches/decoder_post.py takes the largest difference between
any two terminals of each device over the whole run (thin_max_v), and how far
it exceeds the corner's vdd (thin_over_vdd_mv).

The following table gives the largest voltage across any thin device in the
decoder testbench runs of section 5, with the device and the terminal pair.

====== ============ ================ ====== ============================
Corner thin_max_v   thin_over_vdd_mv Pair   Device
====== ============ ================ ====== ============================
tt     1.933 V      133              ds     xnc5, wle delay chain
ss     1.832 V      212              ds     xpd2.xn1, predecoder wle
ff     2.133 V      153              ds     xrow10.xn1, read row gate
sf     1.810 V      190              ds     xpd6.xn1, predecoder wle
fs     1.781 V      161              ds     xnc5, wle delay chain
====== ============ ================ ====== ============================

At ff the core supply is 1.98 V, above the rating, so every device across
vdd reads at least 1.98 V there and the row cannot be met at that corner.
Fast edges add 153 mV more on the read row gates and on the testbench's kit
flop outputs. At the other corners the margin is set by the NAND stacks,
whose inner nodes are held or loaded as described in section 1, and by
overshoot in the wle delay chain (design failures, item 21). The inner node
of the wlew pull-up stack carries a 2.3 um MIM, because it is cut off at vdd
when wle_b rises after a read (design failures, item 35).

8. Schematic
============

The schematic is cells/kls_decoder.sp, with estimated wire loads on the
predecoder, write, enable and reset lines. The write path of one row is shown
below. The read path is a three-input NAND, an inverter and the RWL driver.

::

                       vwl            vwl                 vwl
                        |              |                   |
    NAND(rst, wwl) ---o| reset  wwl --o| keeper    drv_b --o| 36 / 0.5
                        |              |                   |
    drv_b --------------+--------------+-------------------+------ wwl
                        |                                  |
               vdd ----| cascode 40 / 0.5          drv_b --| 6 / 0.5
                        |                                  |
                       cas                                vss
                        |
                pa ----| 10 / 0.15
                        |
                pw ----| 10 / 0.15
                        |
                       vss
