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
``logic/synth.tcl``, which maps to the typical library, keeps the low-power
(lpflow) and probe cells out and drives any constant from a conb_1 tie cell.
A second Yosys run, ``logic/spice.tcl``, then writes the subcircuit with
Yosys's own write_spice. It reads every ``.subckt`` line of the PDK's
sky130_fd_sc_hd.spice and makes each kit cell a black box whose ports follow
that line, with directions from the typical Liberty view, so write_spice gives
the pins of every instance in the kit's own order. VGND and VNB are tied to
vss and VPWR and VPB to vdd, and the bus ports are split into one port a bit
(addr0 to addr3), so the port order is the one that kls_macro.sp uses.

The SPICE step stops with an error on a cell that the kit lacks, a pin that
the cell does not have, an input pin left open, a net that nothing drives, a
pin or port tied to a constant, two ports joined into one net, a truncated
netlist or a missing PDK file. An unused output, such as the spare pin of a
tie cell, is left open on its own net (open_0 and up). ``make rebuild``
writes the netlist again under ``build/logic/``, and the sign-off
configuration fails if it differs from the committed one. The netlist holds
no date or path, so two builds give identical files. Instance names are
write_spice's own (X0 and up), and internal nets keep their names from the
synthesised Verilog.

The netlist written this way was compared with the one that the earlier
Python writer gave from the same synthesised Verilog. netgen (``netgen -batch
lvs``, kit cells as black boxes) reported that the circuits match uniquely,
every instance has its pins on nets of the same names, and the ``.subckt``
line lists the same 49 ports in the same order.

4. Place and route
------------------

``benches/flow.py`` takes ``rtl/kls_ctrl.sv`` through the stock
OpenROAD-flow-scripts flow of the PDK (``$FLOW_HOME``, platform sky130hd) to
a routed and extracted layout. The flow synthesises the RTL on its own, so
the routed netlist contains buffers and hold cells that the SPICE netlist of
section 3 does not. The run is the command bench flow of
``signoff/kaplinestore.toml``, which runs once because the flow times its own
corners. Every result, log and report goes under the bench's run folder
(``orfs/`` below ``$SIGNOFF_DIR``), and nothing is written to the flow's own
tree or the repository.

The settings are in ``flow/config.mk`` and ``flow/constraint.sdc`` and are
listed in the next table.

+------------------------+-----------------------------------------------------+
| Setting                | Value                                               |
+========================+=====================================================+
| Corners                | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,       |
|                        | 1.95 V) Liberty views of sky130_fd_sc_hd            |
+------------------------+-----------------------------------------------------+
| Clock                  | clk, 10 ns, propagated after the tree is built      |
+------------------------+-----------------------------------------------------+
| Derate                 | 0.95 early and 1.05 late, on cells and nets         |
+------------------------+-----------------------------------------------------+
| Input delay            | 5.0 ns max and 0 ns min, from the mean clock        |
|                        | arrival at the registers                            |
+------------------------+-----------------------------------------------------+
| Output delay           | 8.0 ns max and 0 ns min, into 15 fF                 |
+------------------------+-----------------------------------------------------+
| Input drive            | sky130_fd_sc_hd__inv_2 (clk inv_8)                  |
+------------------------+-----------------------------------------------------+
| Die and core           | 70 x 70 um die, core from (5.52, 5.44) to           |
|                        | (64.4, 64.6) um, placement density 0.45             |
+------------------------+-----------------------------------------------------+
| Timing repair          | hold margin 0.1 ns, repair after the clock tree in  |
|                        | ``flow/post_cts.tcl``                               |
+------------------------+-----------------------------------------------------+
| Threads                | 2 (NUM_CORES)                                       |
+------------------------+-----------------------------------------------------+

The two Liberty views are the slowest and the fastest of the PDK that bracket
the core supply (1.62 to 1.98 V) and the temperature range (0 to 85 C). The
input delay follows the benches, which set every input half a period before
its edge and toggle din at a read edge. The output delay leaves 2 ns after
the edge, because the decoder and the write drivers use 3 ns of the 5 ns
clock-high phase at ss.

The flow's own repair after clock tree synthesis is skipped. In its place,
``flow/post_cts.tcl`` marks the tree as built, reads the SDC again (from
KLS_CTRL_SDC, since the flow drops SDC_FILE before this step) so that the
port delays count from the mean clock arrival, repairs setup and hold, and
places the cells again. conb_1 gets one site of padding on each side before
every legalisation (``flow/padding.tcl``), because the cell beside some
others breaks the npc.2 rule, although the present netlist has no conb_1.

After the final report, ``flow/slack.tcl`` writes the worst setup and hold
slack of each corner, on parasitics that OpenRCX extracted from the routed
layout, to ``6_kls_slack.rpt``. The bench prints the smaller of the two
corners for each check. Its violations are the detailed router's DRC count
plus the nets that break the antenna rule (``5_2_route.json``). It also
checks that the final SDC still holds both derates, and it exits non-zero
when the flow fails or a report, a corner or a number is missing.

The results are given in the next table. They come from ``signoff sim
signoff/kaplinestore.toml flow --corner tt --out build/simflow`` on commit
64db3d2 (no corner applies, and tt only names the run).

+-------------------------------+----------+----------+------------+
| Figure                        | slow     | fast     | Limit      |
+===============================+==========+==========+============+
| Worst setup slack (ns)        | 0.623    | 1.550    | at least 0 |
+-------------------------------+----------+----------+------------+
| Worst hold slack (ns)         | 0.326    | 0.109    | at least 0 |
+-------------------------------+----------+----------+------------+
| Routing violations            | 0                   | 0          |
+-------------------------------+---------------------+------------+

The routed block contains 138 instances with 1355.0 um2 of cell area, which
is 40 % of the core. Of these, 22 are dfrtp_1 flops, 18 are logic gates, 46
are tap cells, 4 are clock buffers and inverters and 48 are repair buffers,
of which 45 are clkdlybuf4s15_1 hold cells on the input paths, because the
min input delay is 0 ns. The worst setup path is an output path at the slow
corner, and the worst hold path an input path at the fast corner.

The run took 40.1 s of wall time and 47.2 s of CPU time (user and system) on
this machine, with at most two threads (``/usr/bin/time -v`` around the
command above).

5. Behavioural model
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

6. Logic bench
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
