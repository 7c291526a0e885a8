.. =============================================================================
.. datasheet.rst    kaplinestore datasheet
.. =============================================================================

kaplinestore datasheet
======================

1. Description
--------------

kaplinestore is a 16-word by 16-bit gain-cell eDRAM macro for SKY130
(sky130A). It stores pixel lines for the on-chip filter of a high-frame-rate
image sensor and is read or written once in every 10 ns cycle at 100 MHz. A
read takes one clock-high phase, from the rising edge to the latched data,
and the data stays on dout until the next read. No refresh is needed within
a line time, because a stored bit keeps its read margin for far longer than
one line (section 9).

The macro contains the array and its read path as transistors (kls_core,
drawn in Magic from the PDK's device generators), the decoder with its
level-shifted write-wordline drivers, 16 StrongARM sense amplifiers, 16
write drivers, the sense-enable generator and the input registers
(kls_ctrl, synthesised to sky130_fd_sc_hd cells).

2. Bit cell
-----------

Each bit is a two-transistor cell with a storage capacitor (2T1C). A
thick-oxide nfet_g5v0d10v5 writes the storage node from the write bitline
when its write wordline is raised to vwl. The storage node is the gate of a
thin-oxide nfet_01v8 read device, whose source is the active-low read
wordline and whose drain is the read bitline. A MIM capacitor
(cap_mim_m3_1) on the storage node holds the charge against the off current
of the write device and the coupling of both wordlines. A stored 1
discharges its read bitline when the row is read, and a stored 0 leaves it
at vdd. A replica column of the same cells, written with a 1 in every write
cycle, gives the reference bitline, which falls at about a third of the rate
of a stored 1, and the timing of the sense enable.

3. Ports
--------

The ports are listed in the next table. The behavioural model
(``rtl/kls_macro.sv``) has the same signal ports and leaves out the
supplies.

========== ========= ===================================================
Port       Direction Description
========== ========= ===================================================
clk        input     Clock, 100 MHz. The rising edge starts a cycle
rst_n      input     Asynchronous reset, active low. Holds the macro idle.
                     Assert it in idle or read cycles: in a write cycle it
                     can leave the addressed word unknown (section 4.1)
csb        input     Chip select, active low
web        input     Write enable, active low
addr[3:0]  input     Word address
din[15:0]  input     Write data, registered in write cycles only
dout[15:0] output    Read data, held from one read to the next
vdd        supply    Core supply
vwl        supply    Write-wordline rail
vss        ground
========== ========= ===================================================

4. Operation and timing
-----------------------

csb, web, addr and din are registered at the rising edge of clk. The
clock-high half of the cycle is the access phase, and the clock-low half
restores the bitlines. In a read the selected read wordline falls once the
registered address has settled, the read bitlines and the reference move
apart, the replica timing line raises sae, every sense amplifier isolates its
inputs and decides, and its output latch drives dout. rel rises with sae and
releases the wordline. In a write the selected write wordline rises to vwl
and falls shortly after the clock falls (decoder section 4). The following
diagram shows a write followed by a read.

.. code-block:: text

                 write cycle                 read cycle
             |<------ 10 ns ------>|<------ 10 ns ------>|
   clk     __/~~~~~~~~~~\__________/~~~~~~~~~~\__________/~~
   csb     ~~\_____________________________________________/~
   web     ~~\_____________________/~~~~~~~~~~~~~~~~~~~~~~~~~
   addr    ==X==== word A =========X==== word B ============
   din     ==X==== data ===========X========================
   wwl A   _____/~~~~~~~~~\_____________________________________
   rwl_b B ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______/~~~~~~~~~~~~~~~~
   sae     _________________________________/\___________________
   dout    ================== old data ======X== word B ========

Read access is timed from the falling read wordline to the latched dout, as
the specification defines it. From the rising clk, dout settles within 4.3
ns at ss: 1.950 ns to the falling rwl_b (decoder bench) and 2.330 ns from
there to dout (macro bench, extracted core), in the CI run of commit
82ad2ef. The behavioural model takes the same 4.3 ns (logic section 9).

4.1 Input timing
~~~~~~~~~~~~~~~~

The inputs are registered by the routed kls_ctrl. The next table gives the
times that the user must meet at the macro's pins against the rising edge of
clk. The flow checks them at its slow and fast Liberty corners with a 5%
derate.

============================== ================== ==================
Input                          Setup before edge  Hold after edge
============================== ================== ==================
csb, web and addr[3:0]         1.0 ns             0.7 ns
din[15:0], write edges only    1.0 ns             0.7 ns
rst_n release                  1.0 ns (recovery)  1.5 ns (removal)
============================== ================== ==================

rst_n clears the write data at once, so a reset asserted in a write cycle,
in either phase, can leave the addressed word unknown. Assert it in idle or
read cycles.

4.2 Internal timing
~~~~~~~~~~~~~~~~~~~

The decoder starts its row enables from ready, which kls_ctrl raises after
its command and address flops on the same clock net. The next table gives
the routed block's times from the clk port, in ns, at the flow's slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with the 5%
derate, from the flow run of ``make logic`` on commit 806c7d5. The fall of
ready is counted from the falling edge of clk.

========================================== ====== ====== ======
Time                                       slow   fast   Budget
========================================== ====== ====== ======
Latest of rd, wr, rep and addr_q           0.991  0.322  1.0
Earliest rise of ready                     1.161  0.411
Latest rise of ready                       1.331  0.469  1.35
Latest fall of ready                       1.198  0.389  1.35
Latest din_q                               1.543  0.502  1.6
Ready lead (earliest ready less latest     0.170  0.089  0
command or address)
========================================== ====== ====== ======

The decoder's margins against these times are given per corner in the
decoder section (section 4, CI run of commit 82ad2ef). The least is at ff,
where the complement literal settles 0.145 ns and any literal 0.101 ns
before the read or write enable, and about 0.08 ns of the complement margin
remains once ready is taken as early as the flow allows.

5. Operating conditions
-----------------------

The macro is specified over the conditions in the next table. Every row of
section 6 is judged at the five corners of the following table.

======= ======= ====== ====== ============ ==========================
Corner  Process vdd V  vwl V  Temperature  Parasitics
======= ======= ====== ====== ============ ==========================
tt      tt      1.80   3.3    27 C         typical
ss      ss      1.62   3.0    0 C          high resistance and cap
ff      ff      1.98   3.6    85 C         low resistance and cap
sf      sf      1.62   3.0    85 C         typical
fs      fs      1.62   3.6    0 C          typical
======= ======= ====== ====== ============ ==========================

The clock runs at 100 MHz with a 50% duty cycle. vdd and vwl may come up in
either order while rst_n is held low.

6. Characteristics
------------------

The next table gives every row of the sign-off configuration at the five
corners, with its limit and the least margin over the corners (negative
where the row is missed). The source column says whether a figure comes
from the model, from schematics or from a run with the extracted core. The
table is generated by ``doc/datasheet.py`` from the run named in its first
line. Rows judged at one corner only show that corner, and the logic and
flow rows, which no corner bears on, are listed at tt.

.. include:: datasheet_rows.rst

The column and core benches take their figures at ngspice's truncation
tolerance trtol 1, within 3 mV of a 5 ps run. The macro bench runs at trtol
5 with a 1 ns largest step. Against a trtol 1 run its access at tt reads
about 0.02 ns long and its margins up to 14 mV high, half the error of the
default tolerance (design failures, item 28). The model prints a ten-year
bit error of 8.7e-695 at tt and 3.3e-377 at ff, below the smallest number
that sign-off reads, so the table shows 0 there. The method behind that
figure is under review (signoff/pending, R3-4).

7. Area
-------

The drawn core (array, precharge and replica column) measures 105.0 by
91.3 um, 9587 um2. kls_ctrl, placed and routed through the PDK's stock
OpenROAD flow, takes 1118.6 um2 of cell area, 1061.0 um2 in its 55 logic
cells and the rest in 46 tap cells (``make logic``, commit 806c7d5). The decoder, the sense
amplifiers, the write drivers and the sense-enable generator are not drawn
yet.

8. Power
--------

The power bench runs the macro at tt (1.8 V, 3.3 V, 27 C) with reads and
writes alternating at 100 MHz and averages both supply currents over 16
cycles. kls_ctrl is its routed netlist with every kit cell taken from the
kit's layout extracted by Magic and one capacitor on each routed net. It gave
0.961 mW (vdd 0.835 mW, vwl 0.126 mW) in the CI run of commit 82ad2ef,
against the limit of 1 mW. A write and a read take 19.2 pJ together. The
power section of the documents gives the energy of each block in a read and
in a write beside what its loads need.

9. Curves
---------

Every curve below is drawn by ``doc/datasheet.py`` from the run named in
its title.

.. figure:: datasheet_read.png

   A read at tt from the macro bench (extracted core): the selected rwl_b,
   the reference, a stored-1 and a stored-0 read bitline, sae and dout.

.. figure:: datasheet_retention.png

   Smaller read margin against hold time at ff, from the model (lines) and
   from transistor runs with the extracted core (points).

.. figure:: datasheet_offset.png

   Sense amplifier offset over the fixed-seed mismatch samples of the
   offset bench (schematic), at each corner.

.. figure:: datasheet_aging.png

   Offset shift of each sense device after the ten-year guard, with a 1 or
   a 0 held (model built on the aging bench's transient and perturbation
   runs at tt).

.. figure:: kls_core_layout.png

   The drawn core (``layout/kls_core.tcl``), as Magic writes it.

10. Limits not met
------------------

The following rows of section 6 are missed in the run named there, and
each stands in signoff/pending with its cause and recorded attempts.

========================= ========== ========== ================================
Row                       Limit      Figure     Where
========================= ========== ========== ================================
kick                      20 mV      39.65 mV   ff (met at tt, ss, sf and fs)
thin_device_voltage       1.95 V     2.076 V    ff, where vdd is 1.98 V; the
                                                row judges the decoder's own
                                                devices only
wwl_delay (project row)   1.2 ns     1.819 ns   ss; 1.397 ns at sf, 1.364 ns at
                                                fs (met at tt and ff)
========================= ========== ========== ================================

thin_device_voltage judges the decoder's own devices. A read device that
stores a 0 sees vdd plus the depth of sn_low_v from gate to drain, and the
inner stack devices of kls_saegen's completion gates are pushed past the
rails when done falls, so both exceed 1.95 V at every corner, tt included.

A stored 0 also sits 0.44 to 0.55 V below vss after a write at every corner
(column bench, sn_low_v), where the review aimed at -0.3 V, and this too
stands in signoff/pending. The sampled margin, which the kick reduces, is
250.0 mV at ff and 210.7 mV at ss, its least, against its limit of 80 mV.
The stretch rows are met: 50 us retention (250 mV at ff) and 3 ns access
(2.33 ns at ss).
