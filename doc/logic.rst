.. =============================================================================
.. logic.rst    control logic of the macro
.. =============================================================================

Control logic
=============

1. Design
---------

kls_ctrl holds the input registers of the macro. It is written in
SystemVerilog (``rtl/kls_ctrl.sv``), synthesised in Yosys to sky130_fd_sc_hd
cells at the typical library (tt, 25 C, 1.80 V) and written out as the SPICE
subcircuit ``cells/kls_ctrl.sp``, which the benches simulate at transistor
level with the rest of the macro. Every register is a dfrtp flop clocked on
the rising edge of clk.

The command and address are registered at every rising edge, whatever the
command. The write data is registered only when the edge samples a write, so
din_q and the write bitlines stay still through read and idle cycles. The
registers are listed in the next table.

+-------------+-------+----------------------+-------------------+-------+
| Register    | Width | Loaded from          | Loaded at         | Reset |
+=============+=======+======================+===================+=======+
| rd          | 1     | csb low and web high | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| wr          | 1     | csb low and web low  | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| addr_q[3:0] | 4     | addr[3:0]            | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| din_q[15:0] | 16    | din[15:0]            | write edges only  | 0     |
+-------------+-------+----------------------+-------------------+-------+

An edge with csb high is an idle cycle (rd and wr low). rd and wr are never
high together.

2. Reset
--------

rst_n is asserted low asynchronously and clears every register at once,
without a clock edge. It also reaches the output latches of the 16 sense
amplifiers, which clear dout to 0 (sense path, section 1.1). While it is low
the macro is idle, so no wordline moves and sae stays low. Its release must meet the recovery time of the flops
before a rising edge, and the first edge after the release loads the first
command.

3. Netlist
----------

The synthesised netlist contains the cells in the next table. No fill, tap or
decap cell is placed, and no constant driver is left, so the netlist carries
no tie cell.

+------------------------------+-------+--------------------------------+
| Cell                         | Count | Use                            |
+==============================+=======+================================+
| sky130_fd_sc_hd__dfrtp_1     | 22    | Registers                      |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__mux2_1      | 16    | Write-data hold                |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__nor2_1      | 1     | Write decode                   |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__nor2b_1     | 1     | Read decode                    |
+------------------------------+-------+--------------------------------+
| Total                        | 40    | 818 transistors, 740.7 um2     |
+------------------------------+-------+--------------------------------+

Note that the write decode drives the 16 multiplexer selects (about 56 fF)
from one nor2_1, so csb and web need a longer setup time than addr.

``make logic`` rebuilds the netlist from the RTL. It runs Yosys with
``logic/synth.tcl``, which maps to the typical library and keeps the
low-power (lpflow) and probe cells out, and then
``logic/verilog_to_spice.py``, which orders the pins of every instance by
the cell's own ``.subckt`` line in the PDK's sky130_fd_sc_hd.spice and ties
VGND and VNB to vss and VPWR and VPB to vdd. The writer stops with an error
on an unknown cell, a missing or extra pin, a net that reaches only one pin,
a constant that no tie cell can drive, or a missing PDK folder.
``make check-logic`` rebuilds the netlist under ``build/logic/`` and fails if
it differs from the committed one. The netlist holds no date or path, so two
builds give identical files.

4. Behavioural model
--------------------

``rtl/kls_macro.sv`` is a behavioural model of the whole macro for
integrators, and it simulates in Icarus (``iverilog -g2012``). It contains
kls_ctrl as it is synthesised, the write bitlines wbl[15:0] driven from
din_q, and the array as a 16 x 16 register file. The supplies vdd, vwl and
vss are left out of this view, so its ports are the signal ports in the next
table.

+------------+-----------+-------------------------------------------------+
| Port       | Direction | Description                                     |
+============+===========+=================================================+
| clk        | input     | Clock, the rising edge starts a cycle           |
+------------+-----------+-------------------------------------------------+
| rst_n      | input     | Reset, asserted low asynchronously              |
+------------+-----------+-------------------------------------------------+
| csb        | input     | Chip select, active low                         |
+------------+-----------+-------------------------------------------------+
| web        | input     | Write enable, active low                        |
+------------+-----------+-------------------------------------------------+
| addr[3:0]  | input     | Word address                                    |
+------------+-----------+-------------------------------------------------+
| din[15:0]  | input     | Write data, registered in write cycles only     |
+------------+-----------+-------------------------------------------------+
| dout[15:0] | output    | Read data, held from one read to the next, 0    |
|            |           | under reset                                     |
+------------+-----------+-------------------------------------------------+

A write cycle stores wbl in the addressed word at the falling clock edge,
which stands for the fall of the selected wwl shortly after it. A read cycle
sets dout ACCESS_DELAY after its rising edge, when the sense amplifiers
decide, and dout then holds until the next read. Writes and idle cycles
leave dout unchanged, so a word written in one cycle can be read in the
next. The model has one parameter, given in the next table.

+--------------+---------+------------------------------------------------+
| Parameter    | Default | Meaning                                        |
+==============+=========+================================================+
| ACCESS_DELAY | 3.7 ns  | Rising clk to dout. Must be shorter than the   |
|              |         | high phase of clk                              |
+--------------+---------+------------------------------------------------+

The default is the slow corner's clk to rwl_b (1.13 ns, decoder bench,
schematic) plus its rwl_b to dout (2.51 ns, macro bench, extracted core),
both from the CI run of commit 2de940c. A read whose access outlasts the
high phase of clk is ended by the falling edge in the transistor macro, so
the model then sets dout to x. An unknown rd, wr, rst_n or address makes the
affected words or dout unknown in the same way.

rst_n low clears dout to 0 at once, as the output latch clear of kls_sense
does in the circuit, and dout stays 0 until the first read after the
release. An unknown rst_n may or may not clear the latches, so the model
then keeps the bits that are already 0 and makes the others x. Retention,
margins and supply levels are not modelled.

kls_ctrl has no timescale of its own, so ``rtl/kls_macro.sv`` is read ahead
of ``rtl/kls_ctrl.sv`` on the compiler's command line and lends it its
1 ns / 1 ps.

5. Logic bench
--------------

The command bench ``benches/logic.py`` (bench logic) compiles and runs two
testbenches with iverilog and vvp in its run folder and prints
``failures = N`` and ``unknown_outputs = N``. It exits non-zero, so that
the run is void, when either tool is missing, a compile reports an error or
an ignored construct, vvp fails or runs past 600 s, or a log does not end
with its count and figure. The bench sets no corner, because nothing in
Icarus depends on process, supply or temperature.

``benches/kls_macro_tb.sv`` is self-checking. Inputs are applied 1 ns into
the low phase of a 10 ns clock, and outside write cycles din is inverted
1 ns after the rising edge and again at the falling edge. After every cycle
it checks rd, wr, addr_q and wbl, and either the word read against a
scoreboard or that dout has held. Two monitors fail the bench when wbl moves
other than at a write edge or under reset, and when dout moves other than
ACCESS_DELAY after a read edge or to 0 under reset. Under reset it also
checks that dout is 0 and that no word of the array changes while csb, web,
addr and din are driven at random. The sequences are listed in the next table, in the order in which
they run.

+----------------------------------------------+--------+------------------------------------------+
| Sequence                                     | Cycles | Content                                  |
+==============================================+========+==========================================+
| Reset from 0.1 ns, then release              | 13     | Random inputs under reset, then a read   |
+----------------------------------------------+--------+------------------------------------------+
| Every address                                | 32     | A distinct word in each address, read    |
|                                              |        | back ascending                           |
+----------------------------------------------+--------+------------------------------------------+
| Checkerboard and inverse                     | 64     | Rows alternate 0xaaaa and 0x5555, read   |
|                                              |        | back descending                          |
+----------------------------------------------+--------+------------------------------------------+
| Walking ones                                 | 544    | Each bit of each word written and read   |
|                                              |        | alone, then one bit a word               |
+----------------------------------------------+--------+------------------------------------------+
| Back-to-back write and read of one word      | 96     | Write, read, two writes and two reads of |
|                                              |        | each word                                |
+----------------------------------------------+--------+------------------------------------------+
| Idle cycles                                  | 46     | csb high with both web levels at every   |
|                                              |        | address, between reads of one word       |
+----------------------------------------------+--------+------------------------------------------+
| Reset in a run, then every word read         | 29     | Random inputs under reset, contents kept |
+----------------------------------------------+--------+------------------------------------------+
| Random                                       | 4000   | A quarter idle, half reads and a quarter |
|                                              |        | writes, random address and data          |
+----------------------------------------------+--------+------------------------------------------+

The random inputs come from ``$random`` with the fixed seed 20261225, and
the counts are fixed, so every run is the same 4824 cycles.

``benches/kls_reset_tb.sv`` holds rst_n low from 0.1 ns (x before it) for
five clock periods in four copies of the model, whose other inputs are
driven as listed in the next table.

+--------------------+------------------------------------------------+
| Case               | Inputs under reset                             |
+====================+================================================+
| inputs x           | csb, web, addr and din x, clk running          |
+--------------------+------------------------------------------------+
| inputs z           | csb, web, addr and din z, clk running          |
+--------------------+------------------------------------------------+
| inputs random      | csb, web, addr and din random every 1.3 ns     |
+--------------------+------------------------------------------------+
| inputs and clock x | clk, csb, web, addr and din x                  |
+--------------------+------------------------------------------------+

It samples dout and the outputs of kls_ctrl (rd, wr, addr_q and din_q), 38
bits a case, at the last falling edge under reset and again 1 ns after rst_n
rises, before the next edge. A bit unknown at either sample counts once.

The results in the next table come from ``signoff sim
signoff/kaplinestore.toml logic --corner tt`` at commit a8979f9.

+-------------+-----------------+-------+--------+-----------------------------------------+
| Row         | Figure          | Limit | Result | Note                                    |
+=============+=================+=======+========+=========================================+
| logic_bench | failures        | 0     | 0      | 4824 cycles, 2425 reads, 28188 checks   |
+-------------+-----------------+-------+--------+-----------------------------------------+
| logic_reset | unknown_outputs | 0     | 0      | 152 bits checked                        |
+-------------+-----------------+-------+--------+-----------------------------------------+

Before the output latch clear (commit 6dbcb0a) the reset test counted 64
unknown bits, the 16 dout bits in each case (design failures, item 26). The
model of that commit, run against the present testbenches, gives 48
failures, the first of them dout x under reset. The planted fault
din_every_cycle drops the write-cycle enable of din_q. On a patched copy
the same command gave 6783 failures, the first of them a move of wbl in the
read that follows the first reset.
