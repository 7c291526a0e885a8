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

Each row contains a read row gate (a three-input NAND of its two predecoder
lines and ren), a predriver and the RWL driver. ren is rd and not rel, and it
also waits until wwlr has fallen, so that the replica cells have taken their
wordline step before any read starts. rel rising, or clk falling, ends the
read.

The write path of a row is a level shifter built from the row's two predecoder
lines. Two thin devices gated by the lines sit under a thick cascode whose gate
is tied to vdd, so the vwl side cannot pull the thin devices above vdd. The cascode pulls
down drv_b, the gate of the WWL driver, against a small keeper only. The
bottom of the thin pair is a foot shared by all rows, which is pulled to vss in
write cycles and held at vdd otherwise. After a write, drv_b is reset by a
large pfet that is switched on only while the row's own wwl is high and the
row reset rst (a level-shifted copy of clk low) is asserted, so the reset
never fights a row that is being selected and the shared rst line stays light.

The two replica rows are copies of a row. The read replica is addressed by a
copy of a predecoder gate on a line loaded like a predecoder line, and follows
wle and ren, so rwlr_b falls with the selected rwl_b. The write replica is
addressed by wrep, the replica write request from the core, and reset by rstr
while clk is high or wrep is low. wwlr is therefore high through every
precharge phase, falls after each rising edge, and falls on its own after
10 to 13 ns when the clock stays low.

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
wrep                     input     vdd    Replica write request from kls_replica
vdd, vwl, vss            supply           Core rail, write-wordline rail, ground
======================== ========= ====== ===========================================

3. Timing
=========

In a read cycle the selected rwl_b and rwlr_b fall together once wle has risen
and wwlr has fallen, and rise again when rel rises or clk falls. In a write
cycle the selected wwl rises once wle has risen and falls after clk falls,
when the row reset has passed through the clock level shifter. wwlr rises in
every clock-low phase and falls after every rising edge, or when wrep falls. In idle cycles no
wordline moves.

The following table gives the internal timing, taken from the decoder
testbench with extra probes on the schematic at each corner. The wle margin is
measured between 50 % points, and the predecoder gate adds about 100 ps before
a late literal could raise a wrong line.

=========================================== ============ ============
Quantity                                    Least        Most
=========================================== ============ ============
wle after the last address literal          29 ps (sf)   82 ps (fs)
wwlr below vdd/2 before rwlr_b falls        0.22 ns (ff) 0.45 ns (ss)
wwl below vwl/2 after clk falls             1.40 ns (ff) 1.85 ns (ss)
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
Predecoder line driver       p 12, n 3 / 0.15   Four rows and 60 um of wire
Delay chain                  10 x (0.84, 0.42)  Puts wle after the last literal at every corner
RWL driver pull-down         32 / 0.15          16 read devices held within 30 mV of vss at ff
WWL cascode (thick)          40 / 0.5           Pulls the 90 fF driver gate down in about 180 ps at ss
WWL thin pair                10 / 0.15          Low resistance under the cascode
WWL keeper (thick)           0.42 / 1           Holds drv_b of unselected rows, weak against the pair
WWL reset pfet (thick)       10 / 0.5           wwlr falls within 0.85 ns of clk at ss
WWL driver pull-up (thick)   36 / 0.5           16 write gates and 60 um of wire past vdd + 1 V in 150 ps
Shared foot pull-down        24 / 0.15          Carries the foot current of the written row
============================ ================== =============================================

5. Results
==========

The following table gives the decoder testbench figures at each corner. Every
figure comes from the schematic netlist with estimated wire loads, in the CI
run of ``signoff run signoff/kaplinestore.toml`` on 2026-12-25. wrep is
driven from clk by a kit inverter, as kls_replica gives it at 100 MHz. The
testbench drives addr_q, rd and wr from sky130_fd_sc_hd__dfrtp_1 flops with
5 fF of wire each, loads every row with 16 cells whose read devices sink
about 65 uA each (gate at 1.2 V, drain at vdd), and loads the replica rows with
20 cells.

=============== ====== ====== ====== ====== ====== =================================
Figure          tt     ss     ff     sf     fs     Definition
=============== ====== ====== ====== ====== ====== =================================
wwl_delay_ns    0.80   1.19   0.64   0.97   0.99   clk rising to wwl past vdd + 1 V
rwl_delay_ns    1.01   1.33   0.89   1.23   1.13   clk rising to rwl_b below vdd/2
rwl_rise_mv     24.6   24.3   29.1   30.1   23.0   selected rwl_b above 0 V while sinking
release_ns      0.37   0.54   0.30   0.45   0.44   rel rising to rwl_b above vdd/2
glitch_mv       2.0    1.2    3.8    2.5    1.4    largest excursion of an unselected wordline
wwlr_fall_ns    0.72   0.89   0.67   0.87   0.77   clk rising to wwlr below vdd/2
=============== ====== ====== ====== ====== ====== =================================

The write wordline must pass vdd + 1 V within 1.2 ns of clk. At ss it does so
with 12 ps to spare, and the figure rises by about 50 ps for every further
5 fF on each flop output, so the control block must sit beside the decoder.

6. Power
========

With the decoder on its own supplies in the same testbench at tt, one cycle
costs 10.1 pJ in a write (8.0 pJ from vwl), 8.9 pJ in a read (5.3 pJ from vwl)
and 7.6 pJ in an idle cycle (5.3 pJ from vwl). The write replica, which
rewrites 20 cells in every cycle, accounts for about 3.9 pJ of the vwl share.
The figures are from the schematic and were not run at other corners.

7. Schematic
============

The schematic is cells/kls_decoder.sp, with estimated wire loads on the
predecoder, enable, foot and reset lines. The write path of one row is shown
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
                pb ----| 10 / 0.15
                        |
                       foot (shared, vss in write cycles, vdd otherwise)
