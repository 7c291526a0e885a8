===================================
kls_core: drawn array and periphery
===================================

1. Design
=========

kls_core is drawn in Magic by one Tcl script, layout/kls_core.tcl, which
places devices made by the kit's own generators (the procedures of sky130A.tcl,
reached through magic::gencell_makecell) and wires them with painted
rectangles. ``make layout`` runs the script and writes build/layout/kls_core.gds.
The core contains the 16 x 16 array, the replica column, the read-bitline
precharge row, the replica write-bitline driver, the detector, the pre_b
buffer and the two MIMs on ref and rblt.

One bitcell is drawn once and stepped at a pitch of 5.6 um by 3.6 um. Every
cell has the same orientation, so a cell sees the same neighbours wherever it
sits. The write device lies along the top of the cell with the write wordline
over its gate contact, and the read device is turned by 90 degrees below it,
so its source joins the read wordline and its drain is taken up to the read
bitline. The MIM sits above both devices. Its top plate is vss on metal4 and
its metal3 bottom plate is the storage node, which is reached by via2 between
the MIM and the kit's own bottom-plate contact. Each cell also holds a
substrate tap on its middle shield.

The devices of the cell are listed in the following table. The schematic
(cells/kls_bitcell.sp) gives the same sizes and lists the MIM's top plate
first.

====================== ======================== ============ ==========================
Device                 Kit device               W / L (um)   Terminals
====================== ======================== ============ ==========================
Write device           nfet_g5v0d10v5           0.5 / 4      wbl, wwl, sn
Read device            nfet_01v8                1.0 / 0.5    rbl, sn, rwl_b
Storage MIM            cap_mim_m3_1             2 x 2        vss (top), sn (bottom)
====================== ======================== ============ ==========================

The MIM is held within the cell's own footprint with the kit's MIM spacing.
A bottom plate is 1.4 um from the MIM of the cell above or below, against the
1.34 um that Magic's rules set between a MIM and unrelated metal3, and 1.94 um
from the MIM beside it. The thick-oxide marker of a row's write devices merges
into one strip along the row and ends 0.58 um from the nearest read device.

The layers of the cell carry the following nets.

========= ============================================================
Layer     Use
========= ============================================================
metal1    rwl_b along the bottom of the cell, wwl along the top, local wiring
metal2    vss shield, wbl, vss shield, rbl, left to right in every column
metal3    MIM bottom plate (storage node)
metal4    MIM top plates, one vss strap a column
========= ============================================================

2. Array plan
=============

The 16 data columns are followed by the reference column (ref) and the timing
column (rblt), drawn with the same cell at the same pitch. Rows 0 to 3 of
these two columns are the written replica cells on wwlr, wblr and rwlr_b.
Rows 4 to 15 are the unwritten cells, whose write wordline and write bitline
are tied to vss and whose read wordline is tied to vdd, so they add only the
junction load of a data bitline. Every row line is cut by a 0.2 um gap
between column 15 and the reference column, and the replica segments run on
to vertical metal2 lines for wwlr, rwlr_b, vdd and vss right of the array.

The precharge row lies under the array, one pFET a data bitline on a shared
pre_b line and vdd rail. Below it sit the replica write-bitline driver, the
detector, the pre_b buffer and the precharge devices of ref and rblt, in one
row of pFETs over one row of nFETs. Each net of this logic has a metal1 track
in the channel between the two rows, reached by metal2 stubs, and nets whose
stubs do not overlap share a track (4 tracks in all). The script checks that
no two stubs of different nets come closer than the metal2 spacing. The ref
and rblt MIMs hang below the logic under their own lines, and their top plates
share a metal4 bar to vss.

The drawn core is shown below (``make layout-png`` draws the picture from the
GDS with layout/plot.py).

.. image:: kls_core_layout.png
   :width: 600

3. Shield
=========

A vss line on metal2 runs between every wbl and rbl, and a second one on the
other side of each rbl separates it from the next column's wbl. A closing
shield follows the last replica column. The shields end on vss buses above and
below the array and take the substrate tap of every cell. In the extracted
netlist each data rbl couples 8.4 aF to its own wbl and 11.9 aF to all write
bitlines together, against the 1 to 2.5 fF that an unshielded 50 um run would
give. wblr couples 1.3 fF to ref and 1.9 fF to rblt, and it moves only in
write cycles.

4. Ports
========

Every port of kls_core is labelled on metal in the top cell, as listed in the
following table. The core has one ground, vss.

=================== ======= =========================================
Port                Layer   Place
=================== ======= =========================================
rwl_b0 to rwl_b15   metal1  Left end of each row
wwl0 to wwl15       metal1  Left end of each row
wbl0 to wbl15       metal2  Top end of each column
rbl0 to rbl15, ref  metal2  Below the precharge row
rwlr_b, wwlr        metal2  Lines right of the replica column
clk, trip, wrep     metal1  Left end of their channel tracks
vdd                 metal1  Precharge rail, left end
vss                 metal1  Lower vss bus, left end
=================== ======= =========================================

The storage node of one written cell of each replica line is labelled
xreplica_xref0_sn and xreplica_xtim0_sn. The four written cells of a line are
interchangeable, so the match names none of their nets, and the labels give
the testbenches a node to probe. In the extracted netlist an inner net keeps
its schematic path with underscores (for example xarray_xc0_1_sn), so
v(xcore.xarray.xc0_1.sn) in a deck reaches it, while a post script that reads
the raw file must ask for v(xcore.xarray_xc0_1_sn).

5. Results
==========

``signoff run signoff/kls_core.toml`` ended SIGNOFF PASS. The kit's KLayout
deck and Magic's full rules found no error, the layout matched the schematic
uniquely, and the planted fault below was caught. The area and the extracted
figures are given in the following table.

============================= ================ ============================================
Figure                        Value            Source
============================= ================ ============================================
kls_core.area_um2             9587             Bounding box, 105.0 x 91.3 um
Array with replica column     100.8 x 57.6 um  18 columns by 16 rows at the cell pitch
kls_core.wiring_fF            2099             Sum of the extracted wire capacitances
rbl, each data line           19.0 fF          Wire capacitance, 8 fF of it to the 16 storage nodes
ref                           39.9 fF          Wire capacitance, without the 11 x 11 um MIM
rblt                          27.6 fF          Wire capacitance, without the 2 x 2 um MIM
wbl, each line                16.0 fF          Wire capacitance
wwl, each row                 40.5 fF          Wire capacitance
Storage node                  3.5 fF           Wire capacitance, 0.33 fF of it to wwl and 0.51 fF to rbl
============================= ================ ============================================

The wire capacitances were summed per net from build/extracted/kls_core.spice,
written by ``signoff extract signoff/kls_core.toml kls_core``.

The core testbench (benches/core.sp) drives the extracted core alone. Kit
inverters give the clock and the read wordlines (sky130_fd_sc_hd__nand2_8,
released by kls_saegen), a pair of thick inverters from vwl gives wwl0, wwl1
and wwlr with edges taken from the decoder at tt, a kit inverter gives wrep,
kls_wdrv drives the write bitlines, and all 16 kls_sense cells load rbl and
ref. It writes 0xAAAA into row 0 and
0x5555 into row 1 and reads both, so every column reads a 1 and a 0. The
margins at sense enable are given in the following table, from the same run.

============================== ====== ====== ====== ====== ======
Figure (extracted)             tt     ss     ff     sf     fs
============================== ====== ====== ====== ====== ======
core.margin_mv                 274.0  227.5  286.6  222.8  231.9
Stored 1 margin (mV)           412.2  334.2  433.5  347.2  360.1
Stored 0 margin (mV)           274.0  227.5  286.6  222.8  231.9
Stored 1 before the read (V)   1.326  1.104  1.488  1.120  1.239
Replica 1 before the read (V)  1.365  1.145  1.522  1.162  1.256
============================== ====== ====== ====== ====== ======

The row core_margin (at least 80 mV) holds at all five corners.

6. Planted fault
================

tests/faults/storage_via.patch leaves out the via2 under the storage node of
the bitcell, so every MIM bottom plate floats. The fault rebuilds the layout
with ``make layout``, and lvs reports 655 layout nets against 367 schematic
nets, which fails the check.
